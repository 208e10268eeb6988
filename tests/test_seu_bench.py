# ------------------------------------------------------------------------------
# test_seu_bench.py : the strike command bench as signoff starts it
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys

from bulqa import kit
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
