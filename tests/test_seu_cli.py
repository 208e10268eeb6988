# ------------------------------------------------------------------------------
# test_seu_cli.py : bulqa seu, its refusals and its files
# ------------------------------------------------------------------------------

import csv
import os
import sys
import tempfile

import pytest
from click.testing import CliRunner

from bulqa import cli, kit
from bulqa.seu import nodes
from conftest import ROOT

SCHEMATIC = ROOT / "cells" / "DFF_X1.spice"
CAPACITOR = ROOT / "tests" / "cases" / "seu_capacitor.spice"
CAP_HOLD = nodes.CellNodes(cell="CAP_HOLD", master=("Q",), slave=(), polarity=("Q",), output=("Q",))


@pytest.fixture
def scratch(tmp_path, monkeypatch):
    """Run folders of the command, which must be gone once it ends."""
    folder = tmp_path / "scratch"
    folder.mkdir()
    monkeypatch.setattr(tempfile, "tempdir", str(folder))
    monkeypatch.chdir(ROOT)
    yield folder
    assert not any(folder.iterdir())


def seu(*arguments):
    return CliRunner().invoke(cli.main, ["seu", *map(str, arguments)])


def refused(result, text, out):
    assert result.exit_code != 0
    lines = result.output.strip().splitlines()
    assert len(lines) == 1, result.output
    assert text in lines[0]
    assert not out.exists()


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

def test_missing_netlist(scratch, tmp_path):
    out = tmp_path / "out"
    refused(seu("DFF_X1", "--netlist", tmp_path / "none.spice", "--out", out), "no netlist", out)


GARBLED = {
    "no_subckt":   ("* nothing here\nR1 a b 1k\n", "holds no .subckt DFF_X1"),
    "no_ends":     (".subckt DFF_X1 D CLK Q VDD VSS\nXNC1 CLKN CLK VSS VSS sg13_lv_nmos w=1u l=0.13u\n",
                    ".subckt DFF_X1 has no .ends"),
    "bad_device":  (".subckt DFF_X1 D CLK Q VDD VSS\nXNC1 CLKN\n.ends\n", "unreadable device line"),
    "empty":       (".subckt DFF_X1 D CLK Q VDD VSS\n.ends\n", "holds no device"),
    "other_nets":  (".subckt DFF_X1 D CLK Q VDD VSS\nXNC1 CN CLK VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n",
                    "no net M MN S SN"),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_netlist(scratch, tmp_path, case):
    text, said = GARBLED[case]
    path = tmp_path / "DFF_X1.spice"
    path.write_text(text)
    out = tmp_path / "out"
    refused(seu("DFF_X1", "--netlist", path, "--out", out), said, out)


def test_binary_netlist(scratch, tmp_path):
    path = tmp_path / "DFF_X1.spice"
    path.write_bytes(bytes(range(256)) * 4)
    out = tmp_path / "out"
    refused(seu("DFF_X1", "--netlist", path, "--out", out), "not a text netlist", out)


def test_unknown_node(scratch, tmp_path):
    out = tmp_path / "out"
    refused(seu("DFF_X1", "--netlist", SCHEMATIC, "--node", "M2", "--out", out), "unknown node M2", out)


def test_unknown_cell(scratch, tmp_path):
    out = tmp_path / "out"
    refused(seu("GQFF_X9", "--netlist", SCHEMATIC, "--out", out), "no strike nodes known for GQFF_X9", out)


def test_unknown_corner(scratch, tmp_path):
    out = tmp_path / "out"
    refused(seu("DFF_X1", "--netlist", SCHEMATIC, "--corner", "hot", "--out", out), "unknown corner 'hot'", out)


@pytest.mark.parametrize("step", ["0.05", "51", "fast"])
def test_step_out_of_range(scratch, tmp_path, step):
    out = tmp_path / "out"
    result = seu("DFF_X1", "--netlist", SCHEMATIC, "--step", step, "--out", out)
    assert result.exit_code != 0
    assert not out.exists()


def test_kit_that_does_not_exist(scratch, tmp_path, monkeypatch):
    monkeypatch.setattr(kit, "KIT", "nokit")
    out = tmp_path / "out"
    refused(seu("DFF_X1", "--netlist", SCHEMATIC, "--out", out), "nokit not found", out)


def test_ngspice_that_fails(scratch, tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    stand_in = tools / "ngspice"
    stand_in.write_text(f"#!{sys.executable}\nimport sys\nprint('stand-in')\nsys.exit(3)\n")
    stand_in.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    out = tmp_path / "out"
    refused(seu("DFF_X1", "--netlist", SCHEMATIC, "--node", "M", "--state", "1", "--out", out), "ngspice", out)


def test_netlist_ngspice_cannot_load(scratch, tmp_path):
    path = tmp_path / "DFF_X1.spice"
    path.write_text(SCHEMATIC.read_text().replace("sg13_lv_nmos", "sg13_lv_nmoz", 1))
    out = tmp_path / "out"
    refused(seu("DFF_X1", "--netlist", path, "--node", "M", "--state", "1", "--out", out),
            "ngspice reported", out)


def test_no_pair_to_strike(scratch, tmp_path, monkeypatch):
    monkeypatch.setitem(nodes.TABLE, "CAP_HOLD", CAP_HOLD)
    out = tmp_path / "out"
    refused(seu("CAP_HOLD", "--netlist", CAPACITOR, "--pairs", "--out", out), "no pairs strike", out)


# ------------------------------------------------------------------------------
# Files of a run
# ------------------------------------------------------------------------------

def test_capacitor_study(scratch, tmp_path, monkeypatch):
    monkeypatch.setitem(nodes.TABLE, "CAP_HOLD", CAP_HOLD)
    out = tmp_path / "out"
    result = seu("CAP_HOLD", "--netlist", CAPACITOR, "--state", "1", "--single", "--draw", 4, "--seed", 5,
                 "--step", 20, "--out", out)
    assert result.exit_code == 0, result.output

    stem = out / "CAP_HOLD_typ_1p20V_25C"
    rows = list(csv.DictReader((out / f"{stem.name}_single.csv").open()))
    assert [(row["nodes"], row["state"], row["clock"]) for row in rows] == [("Q", "1", "high")]
    assert float(rows[0]["upset_fC"]) == pytest.approx(1.2, rel=0.01)
    assert float(rows[0]["glitch_fC"]) == pytest.approx(6.0, rel=0.01)
    assert rows[0]["upset_100fC"] == "yes"

    drawn = list(csv.DictReader((out / f"{stem.name}_draw.csv").open()))
    assert len(drawn) == 4
    assert all(row["upset"] == ("yes" if float(row["charge_fC"]) > 1.21 else "no") for row in drawn)
    assert (out / f"{stem.name}_single.png").stat().st_size > 10000
    assert (out / f"{stem.name}_ngspice" / "commands.sp").is_file()
    assert "upsets:" in result.output
    assert "largest step of 20 ps" in result.output
