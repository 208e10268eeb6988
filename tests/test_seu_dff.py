# ------------------------------------------------------------------------------
# test_seu_dff.py : critical charge of DFF_X1 against two other reckonings
# ------------------------------------------------------------------------------

import re

import numpy as np
import pytest

from bulqa.char import corners, spice
from bulqa.seu import engine, nodes, plan, search, source
from conftest import ROOT

TYPICAL = corners.get("typ")
SCHEMATIC = ROOT / "cells" / "DFF_X1.spice"
STRIKE_M = plan.single(nodes.DFF_X1, (1,), ("M",))[0]


def b_source_line(index: int, node: str) -> str:
    """The strike written as a behavioural current, the formula spelt out."""
    amplitude = f"sense_{index}*charge_{index}/(tau_a-tau_b)"
    pulse = "(exp(-(time-ts)/tau_a)-exp(-(time-ts)/tau_b))"
    return f"bstrike{index} 0 {node} I = time > ts ? {amplitude}*{pulse} : 0"


def open_engine(folder, strike_line=source.exp_line) -> engine.Engine:
    netlist = nodes.read(SCHEMATIC, "DFF_X1")
    return engine.Engine(netlist, nodes.DFF_X1, TYPICAL, folder, strike_line=strike_line)


@pytest.fixture(scope="module")
def dff(tmp_path_factory):
    with open_engine(tmp_path_factory.mktemp("dff")) as strikes:
        yield strikes


@pytest.fixture(scope="module")
def critical_m(dff) -> search.Critical:
    return search.Search(lambda charge, land: dff.run(STRIKE_M, charge, land)).bisect(search.upset)


# ------------------------------------------------------------------------------
# Two reckonings of one critical charge
# ------------------------------------------------------------------------------

def test_behavioural_strike_agrees(critical_m, tmp_path):
    with open_engine(tmp_path / "b_source", b_source_line) as other:
        found = search.Search(lambda charge, land: other.run(STRIKE_M, charge, land)).bisect(search.upset)
    assert critical_m.bound == found.bound == "found"
    assert found.charge == pytest.approx(critical_m.charge, rel=0.05)


def node_m_held(folder) -> tuple[float, float]:
    """Capacitance of M and the current that restores it, with M at VDD/2 and MN at 0."""
    deck = spice.header(TYPICAL, "DFF_X1 node M held at VDD/2") + [
        f".include {SCHEMATIC}",
        "xdut d clk q vdd vss DFF_X1",
        "vvdd vdd 0 {vdd}",
        "vvss vss 0 0",
        "vclk clk 0 {vdd}",
        "vd d 0 {vdd}",
        "vforce xdut.m 0 dc {vdd/2} ac 1",
        "vhold xdut.mn 0 0",
        ".control",
        "op",
        "let restoring = i(vforce)",
        "print restoring",
        "ac lin 1 1g 1g",
        "let capacitance = imag(-i(vforce)) / (2 * pi * 1e9)",
        "print capacitance",
        ".endc",
        ".end",
    ]
    output = spice.run("\n".join(deck) + "\n", folder, "node M held")
    values = dict(re.findall(r"^(restoring|capacitance)\s*=\s*(\S+)", output, re.M))
    return float(values["capacitance"]), float(values["restoring"])


def test_hand_estimate(critical_m, tmp_path):
    # M holds 1 with CLK high. The strike discharges it, and only the keeper
    # XPK1 (0.3 um pMOS, gate on MN = 0) pulls it back, since both devices of
    # the pass gate are off. Held at VDD/2 with MN still at 0, the run gave
    # about C = 4.7 fF (gates of XNK2 XPK2 XNW4 XPW4, drains of XNT1 XPT1
    # XNK1 XPK1) and I = 54 uA.
    capacitance, restoring = node_m_held(tmp_path / "held")
    vdd = TYPICAL.vdd
    assert 2e-15 < capacitance < 10e-15 and 20e-6 < restoring < 150e-6

    # M reaches VDD/2, and the latch turns, once the charge delivered by time
    # t, less I x t, has taken C x VDD/2 = 4.7 fF x 0.6 V = 2.8 fC off it:
    #   Q x F(t) - I x t = C x VDD / 2
    #   F(t) = 1 - (tau_a exp(-t/tau_a) - tau_b exp(-t/tau_b)) / (tau_a - tau_b)
    # The least Q for which the left side reaches 2.8 fC at some t is
    #   Q = min over t of (C x VDD / 2 + I x t) / F(t)
    # which comes to about 26 fC, near t = 230 ps, against 21.5 fC bisected.
    tau_a, tau_b = 200e-12, 50e-12
    t = np.linspace(10e-12, 3e-9, 3000)
    share = 1 - (tau_a * np.exp(-t / tau_a) - tau_b * np.exp(-t / tau_b)) / (tau_a - tau_b)
    estimate = np.min((capacitance * vdd / 2 + restoring * t) / share)

    assert critical_m.bound == "found"
    assert estimate == pytest.approx(critical_m.charge, rel=0.4), \
        f"hand {estimate * 1e15:.3g} fC, bisected {critical_m.charge * 1e15:.3g} fC"


# ------------------------------------------------------------------------------
# Sense from the voltage
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("node, state, sense", [("M", 0, 1), ("M", 1, -1), ("MN", 0, -1), ("MN", 1, 1)])
def test_sense_follows_the_node(dff, node, state, sense):
    # One name is high in one state and low in the other, so no table of
    # senses by node name could be right in both.
    struck = plan.single(nodes.DFF_X1, (state,), (node,))[0]
    outcome = dff.run(struck, source.SPEC_CHARGE, land=True)
    assert outcome.senses == {node: sense}
    assert outcome.landed == {node: True}
    assert outcome.upset


def test_wrong_table_is_refused(dff, monkeypatch):
    # A sense taken from anything but the node's own voltage, here a table
    # that swaps M and MN, is caught against the run itself.
    truth = dff.levels

    def swapped(condition):
        levels = dict(truth(condition))
        levels["M"], levels["MN"] = levels["MN"], levels["M"]
        return levels

    monkeypatch.setattr(dff, "levels", swapped)
    with pytest.raises(engine.SeuError, match="M at 1.200 V before the strike .* other side of VDD/2"):
        dff.run(STRIKE_M, source.SPEC_CHARGE, land=True)
