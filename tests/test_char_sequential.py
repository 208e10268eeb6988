# ------------------------------------------------------------------------------
# test_char_sequential.py : C-element and flip-flop characterisation
# ------------------------------------------------------------------------------

import shutil
import subprocess

import numpy as np
import pytest
from click.testing import CliRunner

from bulqa import catalog, cli
from bulqa.char import benches, characterise, constraints, corners, logic, search, sequence, sequential, spice
from bulqa.char.characterise import CellData
from bulqa.views import liberty, verilog
from conftest import ROOT, fake_ngspice

TYPICAL = corners.TYPICAL
MULLER = catalog.get("MULLERC2_X1")
FLOP_CELL = catalog.get("DFF_X1")
FLOP = logic.flop(FLOP_CELL)
SETTLED_NS = 0.3


def schematic(name):
    return benches.read_netlist(ROOT / "cells" / f"{name}.spice", name)


# A pipe-mode ngspice that answers each step's closing echo, and each run
# with the lines that RUN prints (shell, with $count the run's number).
PIPE = """count=0
while IFS= read -r line; do
  case "$line" in
    'echo @end '*) echo "${line#echo }" ;;
    'echo "@run '*) count=$((count + 1)); RUN ;;
    quit) exit 0 ;;
  esac
done"""


def pipe_ngspice(folder, run):
    return fake_ngspice(folder, PIPE.replace("RUN", run))


# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------

def test_statetable_rows():
    table = logic.statetable(MULLER)
    assert table.rows() == [("L L", "-", "L"), ("L H", "-", "N"), ("H L", "-", "N"), ("H H", "-", "H")]


def test_held_states_of_the_c_element_and_the_flop():
    states = [logic.when(state) for state in logic.held_states(MULLER)]
    assert states == ["!A&!B&!Y", "!A&B&!Y", "!A&B&Y", "A&!B&!Y", "A&!B&Y", "A&B&Y"]
    assert len(logic.held_states(FLOP_CELL)) == 8


def test_unknown_sequential_cell_refused():
    with pytest.raises(logic.LogicError, match="no flip-flop description"):
        logic.kind(catalog.get("QUATROFF_X1"))


# GQFF_X1 nodes MA MB MC MD SA SB SC SD in each held state D, CLK, Q. The
# master follows D while CLK is low and holds Q while it is high.
GQFF_HELD = {
    (0, 0, 0): "1010 1010",
    (1, 0, 0): "0101 1010",
    (0, 1, 0): "1010 1010",
    (1, 1, 0): "1010 1010",
    (0, 0, 1): "1010 0101",
    (1, 0, 1): "0101 0101",
    (0, 1, 1): "0101 0101",
    (1, 1, 1): "0101 0101",
}


def test_gqff_guesses_every_node_in_both_stored_values():
    cell = catalog.get("GQFF_X1")
    vdd = TYPICAL.vdd
    assert sorted(sequential._guess_nodes(cell)) == sorted(f"xdut.{node}" for node in catalog.QUATRO_NODES)
    states = logic.held_states(cell)
    assert sorted((state["D"], state["CLK"], state["Q"]) for state in states) == sorted(GQFF_HELD)
    for state in states:
        levels = GQFF_HELD[(state["D"], state["CLK"], state["Q"])].replace(" ", "")
        expected = {f"xdut.{node}": int(level) * vdd for node, level in zip(catalog.QUATRO_NODES, levels)}
        assert sequential._guesses(cell, state, vdd) == expected, logic.when(state)


def test_gqff_static_deck_sets_every_node():
    deck = sequential.static_deck(schematic("GQFF_X1"), catalog.get("GQFF_X1"), TYPICAL, benches.KIT_GRID)
    nodeset = next(line for line in deck.splitlines() if line.startswith(".nodeset"))
    assert sorted(nodeset.split()[1:]) == sorted(
        f"v(xdut.{node.lower()})={{ns_xdut_{node}}}" for node in catalog.QUATRO_NODES)
    assert deck.splitlines().count("op") == len(GQFF_HELD)


@pytest.mark.parametrize("master, slave, message", [
    ((("MB", "MX"), ("MA", "MC")), (("SB", "SD"), ("SA", "SC")), "storage nodes MX are not in the catalog"),
    ((("MB", "MD"), ()), (("SB", "SD"), ("SA", "SC")), "nodes of both polarities"),
    ((("MB", "MD"), ("MA", "MC")), (("SB", "MD"), ("SA", "SC")), "listed twice"),
])
def test_flop_with_bad_nodes_refused(monkeypatch, master, slave, message):
    monkeypatch.setitem(logic.FLOPS, "GQFF_X1", logic.Flop("D", "CLK", "Q", master, slave))
    with pytest.raises(logic.LogicError, match=message):
        logic.flop(catalog.get("GQFF_X1"))


# ------------------------------------------------------------------------------
# Clock-to-Q against a plain transient written here
# ------------------------------------------------------------------------------

PLAIN = """* DFF_X1 clock to Q, plain transient
.lib {models} mos_tt
.temp 25
.include {netlist}
x1 d clk q vdd 0 DFF_X1
vsupply vdd 0 1.2
vclk clk 0 pwl(0 0 1n 0 1.05n 1.2 4n 1.2 4.05n 0 10n 0 {rise_end}n 1.2 20n 1.2 20.05n 0 30n 0 {fall_end}n 1.2)
vd d 0 pwl(0 0 7n 0 7.05n 1.2 24n 1.2 24.05n 0)
cq q 0 {load}p
.control
set noaskquit
tran 0.5p 45n 0 2.5p
meas tran up trig v(clk) val=0.6 td=9n rise=1 targ v(q) val=0.6 td=9n rise=1
meas tran down trig v(clk) val=0.6 td=29n rise=1 targ v(q) val=0.6 td=29n fall=1
meas tran up_slew trig v(q) val=0.24 td=9n rise=1 targ v(q) val=0.96 td=9n rise=1
meas tran down_slew trig v(q) val=0.96 td=29n fall=1 targ v(q) val=0.24 td=29n fall=1
echo "@plain up=$&up down=$&down up_slew=$&up_slew down_slew=$&down_slew"
quit
.endc
.end
"""


# The engine's transients let the truncation-error test set the step
# (bulqa.char.spice.SOLVER); the plain one steps at 2.5 ps at most. The light
# load gives the fastest Q edge of the table's middle row, where a coarse step
# errs most on the slew.
@pytest.mark.parametrize("load", [0.0648, 0.001])
def test_clock_to_q_against_a_plain_transient(tmp_path, load):
    slew = 0.3294
    grid = benches.Grid(slews=(slew,), loads=(load,))
    netlist = schematic("DFF_X1")
    deck = sequential.flop_table_deck(netlist, FLOP_CELL, TYPICAL, grid)
    output = spice.run(deck, tmp_path / "engine", "DFF_X1")
    tables = sequential.flop_table_results(output, FLOP, TYPICAL, grid, "DFF_X1").tables

    ramp = slew / benches.RAMP_SHARE
    models = spice.header(TYPICAL, "")[1].split()[1]
    plain = PLAIN.format(models=models, netlist=netlist.path, load=load,
                         rise_end=f"{10 + ramp:.6g}", fall_end=f"{30 + ramp:.6g}")
    names = ("up", "down", "up_slew", "down_slew")
    check = spice.records(spice.run(plain, tmp_path / "plain", "plain"), "plain", names, "plain")[()]
    assert tables["cell_rise"][0, 0] == pytest.approx(check["up"] * 1e9, rel=0.01)
    assert tables["cell_fall"][0, 0] == pytest.approx(check["down"] * 1e9, rel=0.01)
    assert tables["rise_transition"][0, 0] == pytest.approx(check["up_slew"] * 1e9, rel=0.01)
    assert tables["fall_transition"][0, 0] == pytest.approx(check["down_slew"] * 1e9, rel=0.01)


# ------------------------------------------------------------------------------
# Pass rule and search
# ------------------------------------------------------------------------------

def boundary(edge, settled=SETTLED_NS, ratio=search.PASS_RATIO):
    """A cell whose Q is right from edge - 0.02 ns on, and just meets the rule at edge."""
    def trial(value):
        if value < edge - 0.02:
            return search.Try(value, False, None, settled)
        return search.Try(value, True, settled * ratio * (1 + (edge - value)), settled)
    return trial


def test_pass_rule_at_and_just_past_its_edge():
    assert search.Try(0.1, True, SETTLED_NS * 1.10, SETTLED_NS).passed
    assert not search.Try(0.1, True, SETTLED_NS * 1.1001, SETTLED_NS).passed
    assert not search.Try(0.1, False, SETTLED_NS, SETTLED_NS).passed


def test_search_lands_on_the_edge():
    value, tries = search.search(boundary(0.0873), 0.0, 0.1)
    assert len(tries) <= search.RUNS
    assert 0.0873 <= value < 0.0873 + 0.01
    assert all(t.passed == (t.value >= 0.0873) for t in tries)


def test_search_without_a_pass_in_its_bracket_fails():
    with pytest.raises(search.SearchError, match="no passing point"):
        search.search(boundary(5.0), 0.0, 0.02)


def test_search_without_a_fail_fails():
    with pytest.raises(search.SearchError, match="no failing point"):
        search.search(boundary(-5.0), 0.0, 0.02)


def test_a_pass_at_the_floor_ends_the_search():
    value, tries = search.search(boundary(0.1), 0.5, 0.1, floor=0.5)
    assert (value, len(tries)) == (0.5, 1)


def tries(*pairs):
    return [search.Try(value, passed, SETTLED_NS if passed else None, SETTLED_NS) for value, passed in pairs]


@pytest.mark.parametrize("reverse", [False, True])
def test_least_passing_value_either_order(reverse):
    found = tries((0.3, True), (0.12, True), (0.05, False), (0.1, False), (0.2, True))
    assert search.decide(found[::-1] if reverse else found) == 0.12


def test_fail_above_a_pass_is_not_monotonic():
    with pytest.raises(search.SearchError, match="not monotonic"):
        search.decide(tries((0.1, True), (0.2, False), (0.05, False)))


@pytest.mark.parametrize("reverse", [False, True])
def test_greatest_width_either_order(reverse):
    tables = [np.array([[0.1, 0.6, 4.2]]), np.array([[0.12, 0.5, 4.2]])]
    found = constraints.greatest(tables[::-1] if reverse else tables)
    assert found.tolist() == [[0.12, 0.6, 4.2]]


@pytest.mark.parametrize("reverse", [False, True])
def test_seed_from_the_nearest_point_either_order(reverse):
    slews = (0.0186, 0.3294, 2.5074)
    found = {(1, 1): 0.09, (1, 0): 0.18}
    if reverse:
        found = dict(reversed(list(found.items())))
    start, step = constraints.seed((0, 1), found, slews, {})
    assert (start, step) == (0.09, pytest.approx(constraints.STEP_SHARE * 0.3108))


def test_seed_beyond_the_middle_and_of_a_corner():
    slews = (0.0186, 0.3294, 2.5074)
    found = {(1, 1): 0.09, (0, 1): 0.0, (1, 0): 0.18}
    shift = constraints.EXTRAPOLATION * (0.09 / 0.3108) * 2.178
    start, step = constraints.seed((2, 1), found, slews, {})
    assert start == pytest.approx(0.09 + shift)
    assert step == pytest.approx(constraints.STEP_SHARE * shift)
    start, step = constraints.seed((0, 0), found, slews, {})
    assert start == pytest.approx(0.18 + 0.0 - 0.09)
    assert step == pytest.approx(constraints.STEP_SHARE * 0.18)


@pytest.mark.parametrize("names", [("first", "second"), ("second", "first")])
def test_first_failure_in_job_order_is_raised(tmp_path, monkeypatch, names):
    monkeypatch.setattr(characterise, "run_one", lambda job: characterise.CharError(job.kind))
    jobs = [characterise.Job(MULLER, TYPICAL, name, tmp_path, "", None) for name in names]
    with pytest.raises(characterise.CharError, match=f"^{names[0]}$"):
        characterise.run_jobs(jobs, workers=1)


# ------------------------------------------------------------------------------
# Missing and garbled output
# ------------------------------------------------------------------------------

def test_missing_table_point_fails():
    grid = benches.Grid(slews=(0.0966,), loads=(0.001, 0.3))
    sequence_ = sequential.flop_table_sequence(FLOP)
    line = "@point 0 0 " + " ".join(f"{name}=1e-10" for name in sequence.record_names(sequence_))
    with pytest.raises(spice.SimulationError, match="no record, or one too many, of points"):
        sequential.flop_table_results(line + "\n", FLOP, TYPICAL, grid, "DFF_X1")


def test_garbled_table_point_fails():
    grid = benches.Grid(slews=(0.0966,), loads=(0.001,))
    names = sequence.record_names(sequential.flop_table_sequence(FLOP))
    line = "@point 0 0 " + " ".join(f"{name}=" for name in names)
    with pytest.raises(spice.SimulationError, match="unreadable record"):
        sequential.flop_table_results(line + "\n", FLOP, TYPICAL, grid, "DFF_X1")


@pytest.mark.parametrize("record, level, message", [
    ("out_3", "0.3", "not settled"),
    ("out_start", "0.6", "before the first edge, not held"),
])
def test_output_off_its_level_fails(record, level, message):
    grid = benches.Grid(slews=(0.0966,), loads=(0.001,))
    sequence_ = sequential.flop_table_sequence(FLOP)
    values = {name: "1e-10" for name in sequence.record_names(sequence_)}
    values.update({f"out_{k}": f"{edge.expect * 1.2}" for k, edge in enumerate(sequence_.edges)
                   if edge.expect is not None})
    values[record] = level
    line = "@point 0 0 " + " ".join(f"{name}={value}" for name, value in values.items())
    with pytest.raises(spice.SimulationError, match=message):
        sequential.flop_table_results(line + "\n", FLOP, TYPICAL, grid, "DFF_X1")


def test_held_sequence_without_nodes_refused():
    grid = benches.Grid(slews=(0.0966,), loads=(0.001,))
    with pytest.raises(ValueError, match="needs its storage nodes"):
        sequence.deck(schematic("DFF_X1"), sequential.flop_table_sequence(FLOP), TYPICAL, grid, "CLK to Q")


def test_held_state_not_held_fails():
    lines = [f"@leak {k} vdd=-1e-10 d=0 clk=0 held={state['Q'] * 1.2}"
             for k, state in enumerate(logic.held_states(FLOP_CELL))]
    lines[3] = lines[3].rsplit("=", 1)[0] + "=0.6"
    with pytest.raises(spice.SimulationError, match="not held"):
        sequential.static_results("\n".join(lines) + "\n", FLOP_CELL, TYPICAL, benches.KIT_GRID, "DFF_X1")


def test_missing_leakage_state_fails():
    lines = [f"@leak {k} vdd=-1e-10 a=0 b=0 held={state['Y'] * 1.2}"
             for k, state in enumerate(logic.held_states(MULLER))]
    with pytest.raises(spice.SimulationError, match="leakage states"):
        sequential.static_results("\n".join(lines[:-1]) + "\n", MULLER, TYPICAL, benches.KIT_GRID,
                                  "MULLERC2_X1")


# Held state each constraint run starts from: CLK, D, master and Q
STARTS = {
    "setup_rise": (0, 0, 0, 0),
    "setup_fall": (0, 1, 1, 1),
    "hold_rise":  (0, 0, 0, 1),
    "hold_fall":  (0, 1, 1, 0),
    "width_high": (0, 1, 1, 0),
    "width_low":  (1, 1, 0, 0),
}


@pytest.mark.parametrize("kind", sorted(STARTS))
@pytest.mark.parametrize("value", [None, 0.1])
def test_constraint_run_starts_held(kind, value):
    plan = constraints.plan(kind, value, 0.3294, 0.3294, benches.KIT_GRID, 1)
    assert (plan.clock_start, plan.data[0], plan.master, plan.old) == STARTS[kind]
    begin, _ = plan.clock[plan.test]
    rises = plan.clock_start if plan.test % 2 else 1 - plan.clock_start
    assert rises == 1 and benches.START_NS <= begin < plan.stop


@pytest.mark.parametrize("kind", ["setup_fall", "hold_rise", "width_low"])
def test_reference_run_from_the_held_state(tmp_path, kind):
    deck = constraints.deck(schematic("DFF_X1"), FLOP, TYPICAL, kind)
    plan = constraints.plan(kind, None, 0.3294, 0.3294, benches.KIT_GRID, 1)
    with spice.Session(deck, tmp_path / "run", "DFF_X1 at typ") as session:
        found = constraints.run(session, FLOP, TYPICAL, plan, None, None)
    assert found.correct and 0.1 < found.delay < 1.0


def constraint_run(tmp_path, monkeypatch, run, settled=SETTLED_NS):
    monkeypatch.setenv("PATH", pipe_ngspice(tmp_path / "bin", run))
    plan = constraints.plan("setup_rise", 0.1, 0.3294, 0.3294, benches.KIT_GRID)
    with spice.Session("* fake\n.end\n", tmp_path / "run", "DFF_X1 at typ") as session:
        return constraints.run(session, FLOP, TYPICAL, plan, settled, 0.1)


def test_constraint_run_read(tmp_path, monkeypatch):
    found = constraint_run(tmp_path, monkeypatch, 'echo "@run before=0 after=1.2"; echo "@delay 3.2e-10"')
    assert found.correct and found.delay == pytest.approx(0.32) and found.passed


@pytest.mark.parametrize("run, message", [
    (":", "no record, or one too many, of a run"),
    ('echo "@run before=0 after=1.2"', "no record, or one too many, of a run"),
    ('echo "@run before= after=1.2"; echo "@delay 3e-10"', "unreadable record"),
    ('echo "@run before=0 after=1.2"; echo "@delay 3e-10ns"', "unreadable delay"),
    ('echo "@run before=0 after=1.2"; echo "@delay"', "delay was not measured"),
    ('echo "@run before=1.2 after=1.2"; echo "@delay 3e-10"', "before the edge"),
    ('echo "Error: no such vector q"; echo "@run before=0 after=1.2"; echo "@delay 3e-10"',
     "ngspice reported"),
])
def test_missing_or_garbled_constraint_run_fails(tmp_path, monkeypatch, run, message):
    with pytest.raises(spice.SimulationError, match=message):
        constraint_run(tmp_path, monkeypatch, run)


def test_ngspice_ending_mid_search_fails(tmp_path, monkeypatch):
    with pytest.raises(spice.SimulationError, match="ended before its step was done"):
        constraint_run(tmp_path, monkeypatch, "exit 3")


def test_table_without_a_pass_names_its_point(tmp_path, monkeypatch):
    # The three reference runs pass; every try after them leaves Q low.
    run = ('if [ $count -le 3 ]; then echo "@run before=0 after=1.2"; echo "@delay 3e-10"; '
           'else echo "@run before=0 after=0"; echo "@delay"; fi')
    monkeypatch.setenv("PATH", pipe_ngspice(tmp_path / "bin", run))
    message = r"setup_rise at 0.3294 ns and 0.3294 ns: bracket holds no passing"
    with pytest.raises(spice.SimulationError, match=message):
        with spice.Session("* fake\n.end\n", tmp_path / "run", "DFF_X1 at typ") as session:
            constraints.table(session, FLOP, "setup_rise", TYPICAL, benches.KIT_GRID)


def test_failed_run_stops_char_and_writes_nothing(tmp_path, monkeypatch):
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    shutil.copy(ROOT / "cells" / "DFF_X1.spice", netlists)
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", "exit 1"))
    out = tmp_path / "lib"
    result = CliRunner().invoke(cli.main, [
        "cells", "char", "--cells", "DFF_X1", "--no-layout", "--corners", "typ", "--jobs", "2",
        "--netlists", str(netlists), "--out", str(out), "--work", str(tmp_path / "work")])
    assert result.exit_code == 1
    lines = result.output.strip().splitlines()
    assert len(lines) == 1
    assert lines[0].startswith("bulqa: DFF_X1 at typ_1p20V_25C, ") and "deck.sp" in lines[0]
    assert not out.exists()


def test_storage_nodes_missing_from_the_netlist(tmp_path):
    text = (ROOT / "cells" / "DFF_X1.spice").read_text().replace(" SN ", " N7 ").replace(" SN\n", " N7\n")
    (tmp_path / "DFF_X1.spice").write_text(text)
    with pytest.raises(characterise.CharError, match="storage nodes SN not in"):
        characterise.jobs([FLOP_CELL], [TYPICAL], tmp_path, tmp_path / "work")


# ------------------------------------------------------------------------------
# Liberty and Verilog of the C-element and the flip-flop
# ------------------------------------------------------------------------------

def grid_tables(offset):
    shape = (len(benches.KIT_GRID.slews), len(benches.KIT_GRID.loads))
    return {name: np.arange(shape[0] * shape[1]).reshape(shape) * 0.01 + offset + k
            for k, name in enumerate(benches.TABLES)}


def muller_data():
    arcs = [benches.ArcTables(pin, "Y", "positive_unate", grid_tables(k)) for k, pin in enumerate("AB")]
    leakage = [(state, 200.0 + k) for k, state in enumerate(logic.held_states(MULLER))]
    return CellData("MULLERC2_X1", TYPICAL, leakage, {"A": (0.0057, 0.0057), "B": (0.0052, 0.0052)}, arcs)


def flop_data():
    arc = benches.ArcTables("CLK", "Q", "non_unate", grid_tables(0), "rising_edge")
    leakage = [(state, 400.0 + k) for k, state in enumerate(logic.held_states(FLOP_CELL))]
    passive = [sequential.Passive(FLOP.data if role == "data" else FLOP.clock,
                                  when.format(data="D", clock="CLK", output="Q"),
                                  np.full(7, 0.01 + k), np.full(7, 0.02 + k))
               for k, (role, when, _, _) in enumerate(sequential.PASSIVE)]
    square = np.array([[0.06, 0.0, -0.2], [0.18, 0.087, -0.1], [0.51, 0.41, 0.19]])
    found = {kind: constraints.ConstraintTable(kind, square + k) for k, kind in enumerate(
        ("setup_rise", "setup_fall", "hold_rise", "hold_fall"))}
    found["width_high"] = constraints.ConstraintTable("width_high", np.array([[0.1, 0.549, 4.179]]))
    found["width_low"] = constraints.ConstraintTable("width_low", np.array([[0.12, 0.549, 4.179]]))
    return CellData("DFF_X1", TYPICAL, leakage, {"D": (0.0043, 0.0043), "CLK": (0.0021, 0.0021)},
                    [arc], passive, found)


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    text = liberty.library(TYPICAL, [MULLER, FLOP_CELL], [muller_data(), flop_data()],
                           {"MULLERC2_X1": 0.0, "DFF_X1": 0.0})
    return liberty.write(text, TYPICAL, tmp_path_factory.mktemp("lib"))


def test_statetable_reads_back(written):
    cell = liberty.read(written).get_group("cell", "MULLERC2_X1")
    table = cell.get_group("statetable")
    assert [str(arg).strip('"') for arg in table.args] == ["A B", "IQ"]
    rows = [row.split(":") for row in str(table["table"]).strip('"').split(",")]
    assert [[part.strip() for part in row] for row in rows] == [
        ["L L", "-", "L"], ["L H", "-", "N"], ["H L", "-", "N"], ["H H", "-", "H"]]
    node = cell.get_group("pin", "IQ")
    assert str(node["direction"]) == "internal" and str(node["internal_node"]).strip('"') == "IQ"
    output = cell.get_group("pin", "Y")
    assert str(output["state_function"]).strip('"') == "IQ"
    assert [str(t["related_pin"]).strip('"') for t in output.get_groups("timing")] == ["A", "B"]
    whens = [str(group["when"]).strip('"') for group in cell.get_groups("leakage_power")]
    assert whens == ["!A&!B&!Y", "!A&B&!Y", "!A&B&Y", "A&!B&!Y", "A&!B&Y", "A&B&Y"]


def test_flop_reads_back(written):
    cell = liberty.read(written).get_group("cell", "DFF_X1")
    ff = cell.get_group("ff")
    assert str(ff["next_state"]).strip('"') == "D" and str(ff["clocked_on"]).strip('"') == "CLK"
    kinds = {str(t["timing_type"]): t for t in cell.get_group("pin", "D").get_groups("timing")}
    assert sorted(kinds) == ["hold_rising", "setup_rising"]
    setup = kinds["setup_rising"].get_group("rise_constraint").get_array("values")
    assert setup[1, 1] == pytest.approx(0.087)
    width = cell.get_group("pin", "CLK").get_group("timing")
    assert str(width["timing_type"]) == "min_pulse_width"
    assert width.get_group("fall_constraint").get_array("values")[0, 0] == pytest.approx(0.12)


def run_tool(command, path):
    if shutil.which(command[0]) is None:
        pytest.fail(f"{command[0]} is not on PATH")
    return subprocess.run(command, capture_output=True, text=True, cwd=path.parent)


def test_opensta_reads_without_warning(written):
    script = written.parent / "read.tcl"
    script.write_text(f"read_liberty {written}\nputs \"CELLS [llength [get_lib_cells */*]]\"\nexit\n")
    result = run_tool(["sta", "-no_init", "-exit", str(script)], written)
    output = result.stdout + result.stderr
    assert result.returncode == 0 and "CELLS 2" in output
    assert "warning" not in output.lower() and "error" not in output.lower()


def test_yosys_reads_without_warning(written):
    result = run_tool(["yosys", "-q", "-p", f"read_liberty -lib {written}"], written)
    assert result.returncode == 0
    assert "warning" not in (result.stdout + result.stderr).lower()


def test_flop_verilog_holds_state_and_checks(written):
    model = verilog.module(FLOP_CELL, liberty.read(written))
    assert "always @(posedge CLK)\n    IQ <= D;" in model
    assert "(posedge CLK => (Q +: D)) = (0.240, 1.240);" in model
    assert "$setuphold(posedge CLK, posedge D, 0.087, 2.087);" in model
    assert "$setuphold(posedge CLK, negedge D, 1.087, 3.087);" in model
    assert "$width(posedge CLK, 0.549);" in model and "$width(negedge CLK, 0.549);" in model


def test_c_element_verilog_holds_state(written):
    model = verilog.module(MULLER, liberty.read(written))
    assert "always @(A or B)\n    if (A === B)\n      IQ = A;" in model
    assert "(A => Y) = (0.240, 1.240);" in model and "(B => Y) = (1.240, 2.240);" in model


# ------------------------------------------------------------------------------
# Picks inside the search
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("found", [
    tries((0.0, False), (0.5, True), (0.1, False), (0.3, True)),
    tries((0.5, True), (0.1, False), (0.3, True), (0.0, False)),
])
def test_bracket_is_greatest_fail_and_least_pass(found):
    assert search.next_value(found, 0.0, 0.1) == pytest.approx(0.2)


def slow_try(value, excess, passed=None):
    return search.Try(value, True, SETTLED_NS * (1 + excess), SETTLED_NS)


@pytest.mark.parametrize("reverse", [False, True])
def test_secant_takes_the_tries_nearest_the_bracket(reverse):
    # Margins -1 at 0.12 and +1 at 0.08 put the edge at 0.10; the try far out is left aside.
    found = [slow_try(0.5, 0.001), slow_try(0.12, 0.1 * np.exp(-1)), slow_try(0.08, 0.1 * np.exp(1))]
    found = found[::-1] if reverse else found
    assert search._secant(found, 0.08, 0.12) == pytest.approx(0.10)


def test_a_wide_bracket_is_narrowed_past_six_runs():
    # The edge at 1.5 ns is first bracketed from 0.7 ns, with Q wrong below
    # 1.48 ns, so only halving narrows it.
    value, found = search.search(boundary(1.5), 0.0, 0.1)
    assert search.RUNS < len(found) <= search.RUNS + search.NARROWING
    assert not search.wide(found)
    assert 1.5 <= value <= 1.5 + search.WIDE


@pytest.mark.parametrize("order", [1, -1])
def test_bracket_just_past_its_width_is_wide(order):
    assert not search.wide(tries((0.1, False), (0.1 + search.WIDE, True))[::order])
    assert search.wide(tries((0.1, False), (0.1 + search.WIDE + 1e-6, True))[::order])
    assert not search.wide(tries((0.1, False), (0.5, False)))
    assert not search.wide(tries((0.1, True), (0.5, True)))


def test_narrowing_stops_at_its_count():
    # A first step of 1000 ns leaves a 62.5 ns bracket after six runs, which
    # eight halvings bring only to 0.24 ns.
    def trial(value):
        return search.Try(value, value >= 1.0, SETTLED_NS if value >= 1.0 else None, SETTLED_NS)
    value, found = search.search(trial, 0.0, 1000.0)
    assert len(found) == search.RUNS + search.NARROWING
    assert search.wide(found)
    assert value >= 1.0


def test_a_fine_bracket_ends_the_search():
    found = tries((0.1, False), (0.1 + search.FINE / 2, True))
    assert search.next_value(found, 0.0, 0.1) is None
    assert search.next_value(tries((0.1, False), (0.1 + 2 * search.FINE, True)), 0.0, 0.1) is not None
