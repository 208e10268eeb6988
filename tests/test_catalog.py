# ------------------------------------------------------------------------------
# test_catalog.py : catalog, pending list and sign-off configuration agree
# ------------------------------------------------------------------------------

import re
import tomllib

from conftest import ROOT
from bulqa import catalog
from bulqa.views import verilog

PENDING = ROOT / "signoff" / "pending"


def pending_keys() -> set[str]:
    keys = set()
    for line in PENDING.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            keys.add(line.split()[0])
    return keys


def test_every_unbuilt_cell_is_pending():
    keys = pending_keys()
    for cell in catalog.CELLS:
        assert (f"brief:cell:{cell.name}" in keys) != cell.built, cell.name


def test_configuration_lists_built_cells():
    config = tomllib.loads((ROOT / "signoff" / "cells.toml").read_text())
    assert config["library"]["cells"] == [cell.name for cell in catalog.built()]
    assert config["library"]["tap"] == "TAP"


def test_pending_reasons_are_given():
    for line in PENDING.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            assert len(line.split(None, 1)) == 2, line


def test_hardened_cells_name_storage_nodes():
    for name in ("DICEFF_X1", "GQFF_X1", "QUATROFF_X1", "TDICEFF_X1"):
        nodes = catalog.get(name).storage_nodes
        assert {"MA", "MB", "MC", "MD", "SA", "SB", "SC", "SD"} <= set(nodes)


def test_unknown_cell():
    try:
        catalog.get("NOCELL_X1")
    except KeyError as error:
        assert "NOCELL_X1" in str(error)
    else:
        raise AssertionError("unknown cell accepted")


def test_verilog_inverter():
    text = verilog.module(catalog.get("INV_X1"))
    assert re.search(r"module INV_X1 \(A, Y\);", text)
    assert "assign Y = ~A;" in text


def test_verilog_tap_has_no_ports():
    assert "module TAP ();" in verilog.module(catalog.get("TAP"))


def test_verilog_ties():
    assert "assign Y = 1'b1;" in verilog.module(catalog.get("TIEHI"))
    assert "assign Y = 1'b0;" in verilog.module(catalog.get("TIELO"))


def test_verilog_refuses_flip_flop():
    try:
        verilog.module(catalog.get("DICEFF_X1"))
    except ValueError as error:
        assert "Liberty" in str(error)
    else:
        raise AssertionError("sequential cell given a combinational model")


def test_guarded_quatro_holds_both_states():
    for state in (0, 1):
        level = {"A": state, "B": 1 - state, "C": state, "D": 1 - state}
        for node, (pull_up, pull_down) in catalog.GUARDED_QUATRO.items():
            up = all(level[gate] == 0 for gate in pull_up)
            down = all(level[gate] == 1 for gate in pull_down)
            assert (up, down) == (level[node] == 1, level[node] == 0), (state, node)
