# ------------------------------------------------------------------------------
# test_seu_recovery.py : recovery time of GQFF_X1 against a second deck
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from bulqa.char import spice
from bulqa.seu import bench, engine, nodes, plan, source, study
from conftest import ROOT

EXTRACTED = ROOT / "build" / "extracted" / "GQFF_X1.spice"
SLOW = study.corner("slow")

# The strike with the longest recovery of the seu_gqff bench at the slow corner
NODE, STATE = "MD", 1

CAPTURE = 1e-9          # CLK rises here and the master holds from then on
STRIKE = 3e-9
STOP = 8e-9
BAND = 0.1


def second_deck(folder) -> float:
    """Recovery from a deck written apart from the engine.

    The master captures D on a real clock edge, the strike is a behavioural
    current with the formula spelt out, the step is 1 ps, and the run goes
    to its end without any stop rule.
    """
    vdd = SLOW.vdd
    level = vdd * nodes.GQFF_X1.stored(NODE, STATE)
    sense = -1 if level > vdd / 2 else 1
    tau_a, tau_b, charge = source.TAU_A, source.TAU_B, source.SPEC_CHARGE
    pulse = f"(exp(-(time-{STRIKE})/{tau_a})-exp(-(time-{STRIKE})/{tau_b}))"
    master = [f"xdut.{node.lower()}" for node in nodes.GQFF_X1.master]
    deck = spice.header(SLOW, "GQFF_X1 master strike, second deck") + [
        f".include {EXTRACTED}",
        "xdut d clk q vdd vss GQFF_X1",
        "vvdd vdd 0 {vdd}",
        "vvss vss 0 0",
        f"vclk clk 0 pwl(0 0 {CAPTURE} 0 {CAPTURE + 50e-12} {{vdd}})",
        f"vd d 0 {STATE * vdd}",
        f"bstrike 0 xdut.{NODE.lower()} I = time > {STRIKE} ? "
        f"{sense * charge / (tau_a - tau_b)}*{pulse} : 0",
        ".control",
        "set wr_singlescale",
        f"tran 1p {STOP} 0 1p",
        "wrdata waves.txt " + " ".join(f"v({name})" for name in master),
        "quit",
        ".endc",
        ".end",
    ]
    spice.run("\n".join(deck) + "\n", folder, "second deck")
    data = np.loadtxt(folder / "waves.txt")
    time, waves = data[:, 0], data[:, 1:]

    # rails just before the strike, then the last sample off them
    before = waves[np.searchsorted(time, STRIKE) - 1]
    rails = np.where(before > vdd / 2, vdd, 0.0)
    away = np.any(np.abs(waves - rails) > BAND * vdd, axis=1) & (time > STRIKE)
    assert away.any() and not away[-1], "the master did not recover within the run"
    last = np.nonzero(away)[0][-1]
    return time[last + 1] - STRIKE


@pytest.fixture(scope="module")
def extracted():
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is missing; run make cells first")
    return nodes.read(EXTRACTED, "GQFF_X1")


def test_recovery_agrees_with_a_second_deck(extracted, tmp_path):
    struck = plan.single(nodes.GQFF_X1, (STATE,), (NODE,))[0]
    with engine.Engine(extracted, nodes.GQFF_X1, SLOW, tmp_path / "engine", step=bench.STEP) as strikes:
        outcome = strikes.run(struck, source.SPEC_CHARGE, land=True)
    assert not outcome.upset
    second = second_deck(tmp_path / "second")
    assert outcome.recovery == pytest.approx(second, rel=0.05), \
        f"engine {outcome.recovery * 1e9:.4f} ns, second deck {second * 1e9:.4f} ns"
