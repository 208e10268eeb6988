# ------------------------------------------------------------------------------
# test_transfer_bench.py : the write bench on a flip-flop of known moves
# ------------------------------------------------------------------------------

import re
import subprocess

import pytest

from conftest import ROOT

VDD = 1.08

# A stand-in DFF_X1 whose master nodes move by set amounts after the second
# and third clock edges, and whose Q is a source.
STUB = """
.subckt DFF_X1 D CLK Q VDD VSS
vm M 0 pwl(0 {vdd} 15.5n {vdd} 15.6n {m_step} 16.5n {m_step} 16.6n {vdd})
vmn MN 0 pwl(0 0 25.5n 0 25.6n {mn_step} 26.5n {mn_step} 26.6n 0)
rs S 0 1k
rsn SN 0 1k
vq Q 0 pwl(0 {vdd} 15.2n {vdd} 15.3n {q_low} 25.2n {q_low} 25.3n {vdd})
.ends DFF_X1
"""


def run(tmp_path, m_step, mn_step, q_low=0.0):
    body = (ROOT / "benches/transfer.sp").read_text().split("\n", 1)[1]
    deck = (f"* transfer bench on a stand-in\n.param vdd={VDD} m_step={m_step} mn_step={mn_step} "
            f"q_low={q_low}\n{STUB}\n{body}")
    (tmp_path / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    return float(figures["excursion_pct"]), float(figures["q_follows"])


@pytest.mark.parametrize("m_up, mn_dip", [(0.1, 0.2), (0.2, 0.1)])
def test_greatest_move_either_order(tmp_path, m_up, mn_dip):
    excursion, follows = run(tmp_path, VDD + m_up, -mn_dip)
    assert excursion == pytest.approx(100 * 0.2 / VDD, rel=0.005)
    assert follows == 1


def test_move_just_past_the_limit(tmp_path):
    excursion, _ = run(tmp_path, VDD - 0.1 * VDD - 0.001, 0.0)
    assert excursion > 10


def test_q_that_does_not_follow(tmp_path):
    _, follows = run(tmp_path, VDD, 0.0, q_low=0.2 * VDD)
    assert follows == 0
