# ------------------------------------------------------------------------------
# test_char.py : characterisation benches, records and picks
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from bulqa import catalog
from bulqa.char import benches, characterise, corners, logic, spice
from conftest import ROOT, fake_ngspice

CASES = ROOT / "tests" / "cases"
TYPICAL = corners.TYPICAL
RC_BUFFER = catalog.Cell("RCBUF", (catalog.A, catalog.Y) + catalog.SUPPLY, "A", "none", "0")
RC_SUPPLY = catalog.Cell("RCSUP", (catalog.A, catalog.Y) + catalog.SUPPLY, "A", "none", "0")


# ------------------------------------------------------------------------------
# RC fixture against its hand values
# ------------------------------------------------------------------------------

def rc_tables(folder, fixture, cell):
    """Tables of an RC fixture at one point, the fastest edge and lightest load."""
    grid = benches.Grid(slews=(0.0186,), loads=(0.001,), settle_ns=10)
    netlist = benches.read_netlist(CASES / fixture, cell.name)
    arc = logic.arcs(cell)[("A", "Y")][0]
    deck = benches.table_deck(netlist, ["A"], arc, TYPICAL, grid)
    output = spice.run(deck, folder, cell.name)
    return benches.table_results(output, arc, TYPICAL, grid, cell.name).tables


def test_rc_delay_and_slew(tmp_path):
    tables = rc_tables(tmp_path / "rc", "rc_fixture.spice", RC_BUFFER)

    rc = 1e3 * (1e-12 + 0.001e-12) * 1e9
    for edge in ("rise", "fall"):
        assert tables[f"cell_{edge}"][0, 0] == pytest.approx(math.log(2) * rc, rel=0.01)
        assert tables[f"{edge}_transition"][0, 0] == pytest.approx(math.log(4) * rc, rel=0.01)


def test_rc_energy_less_leakage(tmp_path):
    """Y rising empties the 10 fF to VDD back into the supply and Y falling fills
    it, so the energy on the edges is -C2 VDD2 and +C2 VDD2, less the load's
    C VDD2 on the rising one. The 1.2 uA through the 1 Mohm would add 14 fJ a
    window if the leakage were not taken off, as much as C2 VDD2 itself."""
    tables = rc_tables(tmp_path / "rc", "rc_supply_fixture.spice", RC_SUPPLY)

    vdd2 = TYPICAL.vdd ** 2
    coupled = 10e-15 * vdd2 * 1e12
    load = 0.001e-12 * vdd2 * 1e12
    assert tables["rise_power"][0, 0] == pytest.approx(-coupled - load, abs=0.01 * coupled)
    assert tables["fall_power"][0, 0] == pytest.approx(coupled, abs=0.01 * coupled)


HELD = """* INV_X1 held with A high, operating point
.lib {models} mos_tt
.temp 25
.include {netlist}
x1 a y vdd 0 INV_X1
vvdd vdd 0 1.2
va a 0 1.2
.control
op
echo "@held leak=$&i(vvdd)"
quit
.endc
.end
"""


def test_leakage_read_at_the_end_of_a_window(tmp_path):
    """The supply current at the end of a window, taken off the energy as
    leakage, is the held state's leakage that an operating point gives. Under
    the trapezoidal rule at a 5 ps step it read 0.19 uA against 51 pA."""
    grid = benches.Grid(slews=(0.0186,), loads=(0.001,))
    netlist = benches.read_netlist(ROOT / "cells" / "INV_X1.spice", "INV_X1")
    arc = logic.arcs(catalog.get("INV_X1"))[("A", "Y")][0]
    deck = benches.table_deck(netlist, ["A"], arc, TYPICAL, grid)
    window = spice.records(spice.run(deck, tmp_path / "table", "INV_X1"), "point",
                           benches.TABLE_RECORD, "INV_X1")[(0, 0)]

    models = spice.header(TYPICAL, "")[1].split()[1]
    held = HELD.format(models=models, netlist=netlist.path)
    leak = spice.records(spice.run(held, tmp_path / "held", "held"), "held", ("leak",), "held")[()]["leak"]
    assert window["leak_in_rise"] == pytest.approx(leak, rel=0.05)


# ------------------------------------------------------------------------------
# Picks of the greatest value
# ------------------------------------------------------------------------------

def arc_tables(value):
    return benches.ArcTables("A", "Y", "negative_unate",
                             {name: np.array([[value, 1.0]]) for name in benches.TABLES})


@pytest.mark.parametrize("order", [(0.2, 0.3), (0.3, 0.2)])
def test_worst_side_state_either_order(order):
    tables = benches.worst([arc_tables(value) for value in order]).tables
    for name in benches.TABLES:
        assert tables[name].tolist() == [[0.3, 1.0]]


def test_worst_refuses_mixed_arcs():
    other = arc_tables(0.1)
    other.pin = "B"
    with pytest.raises(ValueError):
        benches.worst([arc_tables(0.2), other])


@pytest.mark.parametrize("slews", [(0.1, 2.0), (2.0, 0.1)])
def test_max_transition_is_greatest_slew(slews):
    from bulqa.views import liberty
    attributes, _ = liberty._header(TYPICAL, benches.Grid(slews=slews, loads=(0.001,)))
    assert {a.name: a.value for a in attributes}["default_max_transition"] == "2"


def test_side_states_of_majority():
    voter = catalog.get("MAJ3_X1")
    arcs = logic.arcs(voter)
    assert sorted(arcs) == [("A", "Y"), ("B", "Y"), ("C", "Y")]
    assert [dict(arc.side) for arc in arcs[("A", "Y")]] == [{"B": 0, "C": 1}, {"B": 1, "C": 0}]
    assert {arc.sense for group in arcs.values() for arc in group} == {"positive_unate"}


# ------------------------------------------------------------------------------
# Records of an ngspice run
# ------------------------------------------------------------------------------

def test_records_read():
    text = "noise\n@leak 0 vdd=-1.5E-11 a=2e-12\n@leak 1 vdd=-3e-11 a=0\n"
    table = spice.records(text, "leak", ("vdd", "a"), "INV_X1")
    assert table[(1,)] == {"vdd": -3e-11, "a": 0.0}


@pytest.mark.parametrize("text", [
    "@leak 0 vdd= a=1e-12\n",
    "@leak 0 vdd=-1e-11\n",
    "@leak 0 vdd=-1e-11 a=1e-12 b=2\n",
    "@leak 0 vdd=abc a=1e-12\n",
    "@leak 0 vdd=-1e-11 a=1e-12\n@leak 0 vdd=-1e-11 a=1e-12\n",
    "@leak 0 vdd\n",
])
def test_garbled_records_fail(text):
    with pytest.raises(spice.SimulationError):
        spice.records(text, "leak", ("vdd", "a"), "INV_X1")


def test_missing_points_fail():
    grid = benches.Grid(slews=(0.1, 0.2), loads=(0.001,))
    arc = logic.arcs(catalog.get("INV_X1"))[("A", "Y")][0]
    line = "@point 0 0 " + " ".join(f"{name}=1e-10" for name in benches.TABLE_RECORD)
    with pytest.raises(spice.SimulationError, match="no record, or one too many, of points"):
        benches.table_results(line + "\n", arc, TYPICAL, grid, "INV_X1")


def test_unsettled_output_fails():
    grid = benches.Grid(slews=(0.1,), loads=(0.001,))
    arc = logic.arcs(catalog.get("INV_X1"))[("A", "Y")][0]
    values = {name: "1e-10" for name in benches.TABLE_RECORD}
    values.update(out_before="1.2", out_mid="0.03", out_end="1.1")
    line = "@point 0 0 " + " ".join(f"{name}={value}" for name, value in values.items())
    with pytest.raises(spice.SimulationError, match="not settled"):
        benches.table_results(line + "\n", arc, TYPICAL, grid, "INV_X1")


@pytest.mark.parametrize("script, message", [
    ("exit 1", "exit status 1"),
    ("echo 'Error: unknown subckt: xdut'", "ngspice reported"),
    ("echo 'meas tran delay failed!'", "ngspice reported"),
])
def test_failed_run_fails(tmp_path, monkeypatch, script, message):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", script))
    with pytest.raises(spice.SimulationError, match=message):
        spice.run("* deck\n.end\n", tmp_path / "run", "INV_X1 at typ")


def test_run_folder_starts_empty(tmp_path, monkeypatch):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "stale.txt").write_text("@leak 0 vdd=1 a=1\n")
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", "cat stale.txt 2>/dev/null; true"))
    output = spice.run("* deck\n.end\n", folder, "INV_X1 at typ")
    assert "@leak" not in output
    assert sorted(p.name for p in folder.iterdir()) == [".spiceinit", "deck.sp", "run.log"]


# ------------------------------------------------------------------------------
# Corners, cells and netlists
# ------------------------------------------------------------------------------

def test_corners_agree_with_the_specification():
    import tomllib
    limits = tomllib.loads((ROOT / "signoff/cells.limits.toml").read_text())
    with_lib = [c for c in limits["corner"] if "lib" in c]
    assert [c["name"] for c in with_lib] == [c.name for c in corners.CORNERS]
    for entry, corner in zip(with_lib, corners.CORNERS):
        assert (entry["process"], entry["vdd"], entry["temp"]) == (corner.process, corner.vdd, corner.temp)
        assert entry["lib"] == [f"build/lib/lib/{corner.library}.lib"]


def test_unknown_corner():
    with pytest.raises(corners.CornerError, match="unknown corner 'hot'"):
        corners.get("hot")


def test_sequential_cell_refused(tmp_path):
    with pytest.raises(logic.LogicError, match="sequential"):
        logic.arcs(catalog.get("DFF_X1"))


def test_missing_netlist(tmp_path):
    with pytest.raises(spice.SimulationError, match="signoff extract"):
        characterise.jobs([catalog.get("INV_X1")], [TYPICAL], tmp_path, tmp_path / "work")


def test_netlist_ports_differ_from_catalog(tmp_path):
    (tmp_path / "INV_X1.spice").write_text(".subckt INV_X1 A Z VDD VSS\n.ends\n")
    with pytest.raises(characterise.CharError, match="extracted ports"):
        characterise.jobs([catalog.get("INV_X1")], [TYPICAL], tmp_path, tmp_path / "work")


def test_netlist_without_the_cell(tmp_path):
    (tmp_path / "INV_X1.spice").write_text(".subckt TAP VDD VSS\n.ends\n")
    with pytest.raises(spice.SimulationError, match="holds no .subckt INV_X1"):
        characterise.jobs([catalog.get("INV_X1")], [TYPICAL], tmp_path, tmp_path / "work")


def test_ngspice_missing(tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(spice.SimulationError, match="ngspice did not start"):
        spice.run("* deck\n.end\n", tmp_path / "run", "INV_X1 at typ")


# ------------------------------------------------------------------------------
# Cell functions
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("function, levels, value", [
    ("A^B^C", {"A": 1, "B": 0, "C": 1}, 0),
    ("A^B^C", {"A": 1, "B": 1, "C": 1}, 1),
    ("!A^B", {"A": 1, "B": 1}, 1),
    ("A^!B", {"A": 1, "B": 1}, 1),
    ("A&B^C", {"A": 1, "B": 1, "C": 1}, 0),
    ("A^B&C", {"A": 1, "B": 1, "C": 1}, 0),
    ("A|B&C", {"A": 1, "B": 0, "C": 0}, 1),
    ("A&B|C", {"A": 0, "B": 1, "C": 1}, 1),
    ("!(A&B)", {"A": 1, "B": 1}, 0),
])
def test_function_binds_as_liberty(function, levels, value):
    assert logic.evaluate(function, levels) == value


@pytest.mark.parametrize("function, message", [
    ("A&", "ends early"),
    ("(A|B", "ends early"),
    ("A B", "left over"),
    ("A)", "left over"),
    ("&A", "where an operand belongs"),
    ("A+B", "characters outside"),
    ("A&Z", "Z, which is no input"),
])
def test_garbled_function_refused(function, message):
    with pytest.raises(logic.LogicError, match=message):
        logic.evaluate(function, {"A": 1, "B": 0})


def test_netlist_ports_on_continuation_lines(tmp_path):
    path = tmp_path / "split.spice"
    path.write_text("* ports split over lines\n.subckt SPLIT D CLK\n+ Q VDD\n* comment\n+ VSS\n"
                    "R1 D Q 1k\n.ends SPLIT\n")
    assert benches.read_netlist(path, "SPLIT").ports == ("D", "CLK", "Q", "VDD", "VSS")
