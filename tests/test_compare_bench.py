# ------------------------------------------------------------------------------
# test_compare_bench.py : the comparison bench against a plain second run
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess

import pytest

from bulqa import kit
from conftest import ROOT

EXTRACTED = ROOT / "build" / "extracted"


def header(netlists):
    models = kit.root() / "libs.tech/ngspice/models/cornerMOSlv.lib"
    lines = ["* comparison at the typical corner", f".lib {models} mos_tt", ".temp 25", ".param vdd=1.2"]
    return "\n".join(lines + [f".include {path}" for path in netlists]) + "\n"


def ngspice(folder, deck):
    folder.mkdir()
    shutil.copy(kit.kit_file("libs.tech/ngspice/.spiceinit"), folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env={"PATH": "/usr/local/bin:/usr/bin:/bin", "PDK": kit.KIT,
                                 "PDK_ROOT": str(kit.root().parent), "OMP_NUM_THREADS": "1"})
    assert result.returncode == 0, result.stdout[-2000:]
    return dict(re.findall(r"^(\w+)\s+=\s+(\S+)", result.stdout, re.M))


@pytest.fixture(scope="module")
def netlists(built):
    paths = [EXTRACTED / "DFF_X1.spice", EXTRACTED / "sg13g2_dfrbp_1.spice"]
    for path in paths:
        if not path.is_file():
            pytest.fail(f"{path} is missing; run make cells first")
    return paths


@pytest.fixture(scope="module")
def bench(netlists, tmp_path_factory):
    body = (ROOT / "benches/compare_dff.sp").read_text().split("\n", 1)[1]
    return {name: float(value) for name, value in
            ngspice(tmp_path_factory.mktemp("bench") / "run", header(netlists) + body).items()}


# A plain deck with DFF_X1 alone, the same clock and data, its own measures
PLAIN = """
xdff d clk q vdd vss DFF_X1
vdd vdd 0 1.2
vss vss 0 0
cq q 0 20f
vclk clk 0 pulse(0 1.2 2n 50p 50p 4.95n 10n)
vd d 0 pulse(0 1.2 6n 50p 50p 9.95n 20n)
.control
tran 2p 54n
meas tran plain_rise trig v(clk) val=0.6 rise=2 targ v(q) val=0.6 rise=1
meas tran plain_fall trig v(clk) val=0.6 rise=3 targ v(q) val=0.6 fall=1
meas tran plain_charge integ i(vdd) from=11n to=51n
.endc
.end
"""


def test_clock_to_q_against_a_plain_run(bench, netlists, tmp_path):
    plain = ngspice(tmp_path / "plain", header(netlists[:1]) + PLAIN)
    worst = max(float(plain["plain_rise"]), float(plain["plain_fall"])) * 1e12
    assert bench["clk_to_q_ps"] == pytest.approx(worst, rel=0.01)


def test_energy_against_a_plain_run(bench, netlists, tmp_path):
    plain = ngspice(tmp_path / "plain", header(netlists[:1]) + PLAIN)
    per_cycle = -float(plain["plain_charge"]) * 1.2 / 4 * 1e15
    assert bench["energy_fJ"] == pytest.approx(per_cycle, rel=0.01)
    # four cycles hold two rising outputs, each drawing C x VDD^2 for the load
    assert bench["energy_fJ"] > 2 * 20e-15 * 1.2 ** 2 / 4 * 1e15


def test_ratios_are_ours_over_the_kit(bench):
    assert bench["clk_to_q_ratio"] == pytest.approx(bench["clk_to_q_ps"] / bench["kit_clk_to_q_ps"], rel=1e-4)
    assert bench["energy_ratio"] == pytest.approx(bench["energy_fJ"] / bench["kit_energy_fJ"], rel=1e-4)
