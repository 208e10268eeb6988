# ------------------------------------------------------------------------------
# test_transfer_bench.py : the write bench on flip-flops of known moves
# ------------------------------------------------------------------------------

import re
import subprocess

import pytest

from conftest import ROOT

VDD = 1.08

# Stand-in flip-flops whose master nodes move by set amounts after the
# second and third clock edges, and whose Q is a source.
STUB = """
.subckt DFF_X1 D CLK Q VDD VSS
vm M 0 pwl(0 {vdd} 15.5n {vdd} 15.6n {m_step} 16.5n {m_step} 16.6n {vdd})
vmn MN 0 pwl(0 0 25.5n 0 25.6n {mn_step} 26.5n {mn_step} 26.6n 0)
rs S 0 1k
rsn SN 0 1k
vq Q 0 pwl(0 {vdd} 15.2n {vdd} 15.3n {q_low} 25.2n {q_low} 25.3n {vdd})
.ends DFF_X1

.subckt GQFF_X1 D CLK Q VDD VSS
vma MA 0 {vdd}
vmb MB 0 pwl(0 0 15.5n 0 15.6n {mb_step} 16.5n {mb_step} 16.6n 0)
vmc MC 0 {vdd}
vmd MD 0 pwl(0 0 25.5n 0 25.6n {md_step} 26.5n {md_step} 26.6n 0)
rsa SA 0 1k
rsb SB 0 1k
rsc SC 0 1k
rsd SD 0 1k
vq Q 0 pwl(0 {vdd} 15.2n {vdd} 15.3n {gq_q_low} 25.2n {gq_q_low} 25.3n {vdd})
.ends GQFF_X1
"""


def run(tmp_path, m_step=VDD, mn_step=0.0, q_low=0.0, mb_step=0.0, md_step=0.0, gq_q_low=0.0):
    body = (ROOT / "benches/transfer.sp").read_text().split("\n", 1)[1]
    deck = (f"* transfer bench on stand-ins\n.param vdd={VDD} m_step={m_step} mn_step={mn_step} "
            f"q_low={q_low} mb_step={mb_step} md_step={md_step} gq_q_low={gq_q_low}\n{STUB}\n{body}")
    (tmp_path / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M):
        figures.setdefault(name, []).append(float(value))
    return figures


@pytest.mark.parametrize("m_up, mn_dip", [(0.1, 0.2), (0.2, 0.1)])
def test_greatest_dff_move_either_order(tmp_path, m_up, mn_dip):
    figures = run(tmp_path, m_step=VDD + m_up, mn_step=-mn_dip)
    assert figures["dff_excursion_pct"] == [pytest.approx(100 * 0.2 / VDD, rel=0.005)]
    assert figures["dff_q_follows"] == [1]
    assert figures["gqff_excursion_pct"] == [pytest.approx(0.0, abs=0.01)]


@pytest.mark.parametrize("mb_up, md_up", [(0.05, 0.15), (0.15, 0.05)])
def test_greatest_gqff_move_either_order(tmp_path, mb_up, md_up):
    figures = run(tmp_path, mb_step=mb_up, md_step=md_up)
    assert figures["gqff_excursion_pct"] == [pytest.approx(100 * 0.15 / VDD, rel=0.005)]
    assert figures["gqff_q_follows"] == [1]
    assert figures["dff_excursion_pct"] == [pytest.approx(0.0, abs=0.01)]


def test_both_flip_flops_judged_under_the_row_name(tmp_path):
    figures = run(tmp_path, m_step=VDD + 0.05, mb_step=0.15, gq_q_low=0.2 * VDD)
    assert figures["excursion_pct"] == [pytest.approx(100 * 0.05 / VDD, rel=0.005),
                                        pytest.approx(100 * 0.15 / VDD, rel=0.005)]
    assert figures["q_follows"] == [1, 0]


def test_move_just_past_the_limit(tmp_path):
    figures = run(tmp_path, m_step=VDD - 0.1 * VDD - 0.001)
    assert figures["dff_excursion_pct"][0] > 10
    figures = run(tmp_path, md_step=0.1 * VDD + 0.001)
    assert figures["gqff_excursion_pct"][0] > 10


def test_q_that_does_not_follow(tmp_path):
    assert run(tmp_path, q_low=0.2 * VDD)["dff_q_follows"] == [0]
    assert run(tmp_path, gq_q_low=0.2 * VDD)["gqff_q_follows"] == [0]


def test_missing_master_node_is_an_error(tmp_path):
    # signoff voids a run whose log holds an ngspice error
    body = (ROOT / "benches/transfer.sp").read_text().split("\n", 1)[1]
    stub = STUB.replace("vmd MD 0", "vmd MDX 0")
    deck = (f"* transfer bench, a stand-in without MD\n.param vdd={VDD} m_step={VDD} mn_step=0 "
            f"q_low=0 mb_step=0 md_step=0 gq_q_low=0\n{stub}\n{body}")
    (tmp_path / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert "meas tran fall_at find v(xgq.md) at=15n failed" in result.stdout + result.stderr
    assert "Error" in result.stdout + result.stderr
