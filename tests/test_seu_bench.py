# ------------------------------------------------------------------------------
# test_seu_bench.py : the strike command benches and their figures
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys

import pytest

from bulqa import kit
from bulqa.seu import bench, nodes, plan
from bulqa.seu.engine import Outcome
from bulqa.seu.search import Critical
from conftest import ROOT

BENCH = ROOT / "benches" / "seu_bench.py"


def signoff_environment(folder, netlist_text: str) -> dict[str, str]:
    """The files and settings that signoff gives a command at the typical corner."""
    folder.mkdir(parents=True, exist_ok=True)
    models = kit.root() / "libs.tech/ngspice/models/cornerMOSlv.lib"
    (folder / "header.spice").write_text(f"* typ_1p20V_25C\n.lib {models} mos_tt\n.option seed=1\n"
                                         ".temp 25\n.param vdd=1.2\n")
    (folder / "cells.spice").write_text("* The cells of the strike bench\n" + netlist_text)
    return dict(os.environ, PYTHONPATH=str(ROOT), SIGNOFF_CORNER="typ_1p20V_25C", SIGNOFF_PROCESS="tt",
                SIGNOFF_VDD="1.2", SIGNOFF_TEMP="25", SIGNOFF_DIR=str(folder),
                SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "cells.spice"))


def test_every_storage_strike_upsets(tmp_path):
    environment = signoff_environment(tmp_path / "typ", (ROOT / "cells" / "DFF_X1.spice").read_text())
    done = subprocess.run([sys.executable, str(BENCH), "DFF_X1"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    figures = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))
    assert {name: figures[name] for name in ("upsets", "glitches", "strikes")} == {
        "upsets": "8", "glitches": "8", "strikes": "8"}
    assert "longest recovery: at least" in done.stdout


def test_bench_stops_on_a_failed_run(tmp_path):
    broken = (ROOT / "cells" / "DFF_X1.spice").read_text().replace("sg13_lv_nmos", "sg13_lv_nmoz", 1)
    environment = signoff_environment(tmp_path / "typ", broken)
    done = subprocess.run([sys.executable, str(BENCH), "DFF_X1"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
    assert len(done.stderr.strip().splitlines()) == 1


def test_bench_without_signoff(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(BENCH), "DFF_X1"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_CORNER" in done.stderr


# ------------------------------------------------------------------------------
# Figures of the benches
# ------------------------------------------------------------------------------

OUTPUT = ROOT / "benches" / "seu_output.py"
STRIKES = plan.single(nodes.GQFF_X1, (0,), ("MA", "MB", "CLKN_A"))


def outcome(strike, upset=False, glitch=False, recovery=0.0, end=2.5e-9):
    return Outcome(strike, 1e-13, {}, {}, {}, upset, glitch, None if upset else recovery, end, not upset)


def found(charge, bound="found"):
    return bench.Found(STRIKES[0], "glitch", Critical(charge, None, bound))


@pytest.mark.parametrize("order", [1, -1])
def test_least_and_greatest_in_either_order(order):
    pair = [found(10e-15), found(20e-15)][::order]
    assert bench.least(pair).critical.charge == 10e-15
    assert bench.greatest(pair).critical.charge == 20e-15
    bounded = [found(None, "above"), found(999e-15)][::order]
    assert bench.greatest(bounded).critical.bound == "above"
    assert bench.least(bounded).critical.charge == 999e-15


def test_least_of_nothing_fails():
    with pytest.raises(ValueError):
        bench.least([])
    with pytest.raises(ValueError):
        bench.greatest([])


@pytest.mark.parametrize("order", [1, -1])
def test_longest_recovery_in_either_order(order):
    runs = [outcome(STRIKES[0], recovery=1.0e-9), outcome(STRIKES[1], recovery=2.0e-9)][::order]
    worst = bench.worst_recovery(runs)
    assert worst.recovery == 2.0e-9 and not worst.bound and worst.outcome.strike is STRIKES[1]


def test_an_upset_is_the_longest_recovery():
    # 4 ns unrecovered from the strike at 1 ns to the end of the phase, past
    # any limit, even where another run recovered later than that.
    runs = [outcome(STRIKES[0], recovery=4.5e-9), outcome(STRIKES[1], upset=True, end=5e-9)]
    worst = bench.worst_recovery(runs)
    assert worst.bound and worst.recovery == pytest.approx(4e-9)
    assert bench.figures(runs, glitches=False)["recovery_ns"] == pytest.approx(4.0)


def test_glitches_count_only_where_asked():
    runs = [outcome(STRIKES[0], glitch=True), outcome(STRIKES[1]), outcome(STRIKES[2], upset=True)]
    assert bench.figures(runs, glitches=True) | {"recovery_ns": 0} == {
        "upsets": 1, "clock_upsets": 1, "glitches": 1, "recovery_ns": 0, "strikes": 3}
    assert bench.figures(runs, glitches=False)["upsets"] == 0


def test_output_bench_without_signoff(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(OUTPUT)], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_CORNER" in done.stderr


def test_output_bench_stops_on_a_garbled_netlist(tmp_path):
    environment = signoff_environment(tmp_path / "typ", ".subckt GQFF_X1 D CLK Q VDD VSS\nM1 Q\n.ends GQFF_X1\n")
    done = subprocess.run([sys.executable, str(OUTPUT)], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "unreadable device line" in done.stderr


def test_output_bench_stops_on_a_net_of_no_kind(tmp_path):
    text = (ROOT / "cells" / "GQFF_X1.spice").read_text()
    extra = "XSTRAY CE STRAY VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1\n.ends GQFF_X1"
    environment = signoff_environment(tmp_path / "typ", text.replace(".ends GQFF_X1", extra, 1))
    done = subprocess.run([sys.executable, str(OUTPUT)], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "nets of no known kind: stray" in done.stderr


def test_kit_header_drops_only_the_kit_netlist(tmp_path):
    sys.path.insert(0, str(ROOT / "benches"))
    try:
        import seu_output
    finally:
        sys.path.remove(str(ROOT / "benches"))
    kit_netlist = tmp_path / "extracted" / "sg13g2_dfrbp_1.spice"
    other = tmp_path / "extracted" / "other.spice"
    header = tmp_path / "header.spice"
    header.write_text(f"* typ\n.lib models.lib mos_tt\n.include \"{kit_netlist}\"\n.include {other}\n.temp 25\n")
    written = seu_output.without(header, kit_netlist, tmp_path / "run").read_text().splitlines()
    assert written == ["* typ", ".lib models.lib mos_tt", f".include {other}", ".temp 25"]
    with pytest.raises(seu_output.SeuError):
        seu_output.without(tmp_path / "missing.spice", kit_netlist, tmp_path / "run")
