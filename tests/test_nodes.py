# ------------------------------------------------------------------------------
# test_nodes.py : drain spacing and wiring of storage nodes
# ------------------------------------------------------------------------------

import pytest
from click.testing import CliRunner

import node_cases
from bulqa import cli
from bulqa.char import wiring
from bulqa.char.wiring import WiringError
from bulqa.layout import spacing
from bulqa.layout.spacing import SpacingError

CELL = "NODE_CASE"
PAIR = ("MA", "MC")
NANOMETRE = 1e-3


def pair_row(path, nodes=PAIR):
    rows = spacing.pair_spacing(path, CELL, nodes)
    assert [row[0] for row in rows] == ["MA/MC"]
    return rows[0][1:]


def pair_distance(path, nodes=PAIR):
    """Least distance between any drains of the pair."""
    return pair_row(path, nodes)[2]


# ------------------------------------------------------------------------------
# Drain spacing
# ------------------------------------------------------------------------------

def test_facing_drains(tmp_path):
    path = node_cases.facing(CELL, 3.17).write(tmp_path)
    assert pair_distance(path) == pytest.approx(3.17, abs=NANOMETRE)


def test_diagonal_drains_give_euclidean_distance(tmp_path):
    # Corners 0.90 um across and 1.20 um up, so 1.50 um apart.
    path = node_cases.facing(CELL, 0.90, node_cases.WIDTH + 1.20).write(tmp_path)
    assert pair_distance(path) == pytest.approx(1.50, abs=NANOMETRE)


@pytest.mark.parametrize("gaps", [(1.10, 2.00), (2.00, 1.10)], ids=["near-first", "near-last"])
def test_nearest_of_two_pieces(tmp_path, gaps):
    path = node_cases.two_pieces(CELL, gaps).write(tmp_path)
    assert pair_distance(path) == pytest.approx(1.10, abs=NANOMETRE)


@pytest.mark.parametrize("gaps", [(1.10, 2.00), (2.00, 1.10)], ids=["nmos-nearer", "pmos-nearer"])
def test_nmos_and_pmos_drains_apart(tmp_path, gaps):
    path = node_cases.typed(CELL, gaps).write(tmp_path)
    nmos, pmos, least = pair_row(path)
    assert nmos == pytest.approx(gaps[0], abs=NANOMETRE)
    assert pmos == pytest.approx(gaps[1], abs=NANOMETRE)
    assert least == pytest.approx(1.10, abs=NANOMETRE)


def test_nmos_drain_below_other_pmos_drain_counts_in_any(tmp_path):
    # MC's NMOS drain 2.00 um right of MA's; its PMOS drain over MA's NMOS drain, 1.20 um up.
    path = node_cases.crossed(CELL, 2.00, node_cases.WIDTH + 1.20).write(tmp_path)
    nmos, pmos, least = pair_row(path)
    assert nmos == pytest.approx(2.00, abs=NANOMETRE)
    assert pmos is None
    assert least == pytest.approx(1.20, abs=NANOMETRE)


def test_pair_without_pmos_drains_has_none(tmp_path):
    path = node_cases.facing(CELL, 3.17).write(tmp_path)
    nmos, pmos, least = pair_row(path)
    assert (nmos, pmos) == (pytest.approx(3.17, abs=NANOMETRE), None)
    table = spacing.spacing_table([("MA/MC", nmos, pmos, least)], CELL)
    assert "   * - MA/MC\n     - 3.170\n     - none\n     - 3.170\n" in table


def test_label_matches_without_case(tmp_path):
    path = node_cases.facing(CELL, 3.17, labels=("ma", "Mc")).write(tmp_path)
    assert pair_distance(path) == pytest.approx(3.17, abs=NANOMETRE)


@pytest.mark.parametrize("upper", ["Metal2", "Metal3"])
def test_label_reaches_drain_through_upper_metal(tmp_path, upper):
    path = node_cases.lifted(CELL, 2.40, upper).write(tmp_path)
    assert pair_distance(path) == pytest.approx(2.40, abs=NANOMETRE)


def test_every_quatro_pair_is_reported(tmp_path):
    path = node_cases.quatro(gap=1.25).write(tmp_path)
    rows = spacing.pair_spacing(path, "GQFF_X1")
    assert [row[0] for row in rows] == ["MA/MC", "MB/MD", "SA/SC", "SB/SD"]
    assert all(row[1] == pytest.approx(1.25, abs=NANOMETRE) and row[3] == row[1] for row in rows)
    table = spacing.spacing_table(rows, "GQFF_X1")
    assert table.startswith(".. list-table:: ")
    assert "   * - pair\n     - NMOS\n     - PMOS\n     - any\n" in table
    assert "   * - SB/SD\n     - 1.250\n     - none\n     - 1.250\n" in table


def test_missing_label_fails(tmp_path):
    path = node_cases.facing(CELL, 3.17, labels=("MA", "")).write(tmp_path)
    with pytest.raises(SpacingError, match=f"{CELL}: no Metal1.text label for storage node MC"):
        pair_distance(path)


def test_label_off_metal_fails(tmp_path):
    drawing = node_cases.facing(CELL, 3.17, labels=("MA", ""))
    drawing.label("MC", 10.0, 10.0)
    with pytest.raises(SpacingError, match=f"{CELL}: label MC at .* touches no Metal1"):
        pair_distance(drawing.write(tmp_path))


def test_node_without_diffusion_fails(tmp_path):
    drawing = node_cases.facing(CELL, 3.17, labels=("", "MC"))
    drawing.square("Metal1.drawing", 0.0, 3.0, node_cases.PAD)
    drawing.label("MA", 0.0, 3.0)
    with pytest.raises(SpacingError, match=f"{CELL}: the net of storage node MA reaches no diffusion"):
        pair_distance(drawing.write(tmp_path))


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / f"{CELL}.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    with pytest.raises(SpacingError, match=f"{CELL}: unreadable layout"):
        pair_distance(path)


def test_missing_gds_and_wrong_top_cell_fail(tmp_path):
    with pytest.raises(SpacingError, match=f"{CELL}: layout not found"):
        pair_distance(tmp_path / "absent.gds")
    path = node_cases.facing("OTHER", 3.17).write(tmp_path)
    with pytest.raises(SpacingError, match=f"{CELL}: top cell of .* is OTHER, not {CELL}"):
        pair_distance(path)


def test_dff_has_no_same_state_pairs(built):
    path = built / "gds" / "DFF_X1.gds"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make cells first")
    with pytest.raises(SpacingError, match=r"DFF_X1: no same-state pairs among its storage nodes \(M MN S SN\)"):
        spacing.pair_spacing(path, "DFF_X1")


# ------------------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------------------

def write_netlist(folder, text, name="GQFF_X1.spice"):
    path = folder / name
    path.write_text(text)
    return path


def test_hand_summed_node(tmp_path):
    # MA: 1.25 + 0.75 + 0.25 + 0.033 = 2.283 fF; the MB-MC capacitor is on neither side.
    text = node_cases.netlist("GQFF_X1", [
        "Cw0 ma VDD 1.25e-15",
        "Cw1 ma mb 0.75f",
        "Cw2 VSS ma 2.5e-16",
        "Cw3 clkn_ma",
        "+ ma 3.3e-17",
        "Cw4 mb mc 4.0e-15",
        *(f"Cw{index} {node.lower()} VSS 1e-15" for index, node in enumerate(node_cases.QUATRO_NODES[1:], 5)),
    ])
    totals = wiring.node_wiring(write_netlist(tmp_path, text), "GQFF_X1")
    assert list(totals) == list(node_cases.QUATRO_NODES)
    assert totals["MA"] == pytest.approx(2.283, abs=1e-6)
    assert totals["MB"] == pytest.approx(0.75 + 4.0 + 1.0, abs=1e-6)
    table = wiring.wiring_table(totals, "GQFF_X1")
    assert "   * - MA\n     - 2.283\n" in table


@pytest.mark.parametrize("load, over", [(6.001, True), (5.999, False)])
def test_limit_edge(tmp_path, load, over):
    path = write_netlist(tmp_path, node_cases.quatro_netlist({"SC": load}))
    found = wiring.over_limit(wiring.node_wiring(path, "GQFF_X1"), 6.0)
    assert [node for node, _ in found] == (["SC"] if over else [])


@pytest.mark.parametrize("loads", [{"MB": 7.5, "SD": 6.5}, {"MB": 6.5, "SD": 7.5}])
def test_worst_node_first(tmp_path, loads):
    path = write_netlist(tmp_path, node_cases.quatro_netlist(loads))
    found = wiring.over_limit(wiring.node_wiring(path, "GQFF_X1"), 6.0)
    worst = max(loads, key=loads.get)
    assert [node for node, _ in found] == [worst, min(loads, key=loads.get)]
    assert found[0][1] == pytest.approx(7.5, abs=1e-6)


@pytest.mark.parametrize("line, message", [
    ("Cw9 ma VSS", r"GQFF_X1: GQFF_X1.spice:\d+: unparsed capacitor line 'Cw9 ma VSS'"),
    ("Cw9 ma VSS 1.2x", r"GQFF_X1: GQFF_X1.spice:\d+: capacitor value '1.2x' is not a number"),
])
def test_garbled_capacitor_fails(tmp_path, line, message):
    text = node_cases.quatro_netlist({}).replace(".ends", f"{line}\n.ends")
    with pytest.raises(WiringError, match=message):
        wiring.node_wiring(write_netlist(tmp_path, text), "GQFF_X1")


def test_missing_node_fails(tmp_path):
    text = "\n".join(line for line in node_cases.quatro_netlist({}).splitlines() if " sd " not in line)
    with pytest.raises(WiringError, match="GQFF_X1: storage node SD is on no capacitor"):
        wiring.node_wiring(write_netlist(tmp_path, text), "GQFF_X1")


def test_missing_subcircuit_fails(tmp_path):
    path = write_netlist(tmp_path, node_cases.quatro_netlist({}, cell="DICEFF_X1"))
    with pytest.raises(WiringError, match=r"GQFF_X1\.spice: holds no .subckt GQFF_X1"):
        wiring.node_wiring(path, "GQFF_X1")


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def run_nodes(tmp_path, loads):
    gds = node_cases.quatro().write(tmp_path)
    netlist = write_netlist(tmp_path, node_cases.quatro_netlist(loads))
    return CliRunner().invoke(cli.main, ["cells", "nodes", "GQFF_X1", "--gds", str(gds),
                                         "--netlist", str(netlist)])


def test_command_prints_both_tables(tmp_path):
    result = run_nodes(tmp_path, {"MA": 5.999})
    assert result.exit_code == 0, result.output
    assert "Drain spacing of same-state pairs in um, GQFF_X1" in result.output
    assert "Wiring capacitance of storage nodes, GQFF_X1" in result.output


def test_command_fails_over_limit_after_tables(tmp_path):
    result = run_nodes(tmp_path, {"MA": 6.001, "SB": 8.0})
    assert result.exit_code != 0
    assert "Wiring capacitance of storage nodes" in result.output
    assert result.output.splitlines()[-1] == \
        "bulqa: GQFF_X1: wiring over 6 fF on SB (8.000 fF), MA (6.001 fF)"


def test_command_fails_on_spacing_error(tmp_path):
    result = CliRunner().invoke(cli.main, ["cells", "nodes", "DFF_X1", "--gds", str(tmp_path / "none.gds")])
    assert result.exit_code != 0
    assert result.output.strip() == f"bulqa: DFF_X1: layout not found: {tmp_path / 'none.gds'}"
