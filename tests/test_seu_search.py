# ------------------------------------------------------------------------------
# test_seu_search.py : bisection, plans and every least or greatest pick
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from bulqa import catalog
from bulqa.seu import nodes, plan, search, study
from bulqa.seu.engine import Outcome, recovery_time
from bulqa.seu.search import Critical
from conftest import ROOT

STRIKE_M = plan.single(nodes.DFF_X1, (1,), ("M",))[0]
STRIKE_S = plan.single(nodes.DFF_X1, (1,), ("S",))[0]


def outcome(strike, charge, upset=False, glitch=False):
    return Outcome(strike, charge, {}, {}, {node: True for node in strike.nodes}, upset, glitch,
                   None if upset else 0.0, 0.0, False)


class ThresholdEngine:
    """Upsets at or above a charge of each node, glitches at or above another."""

    def __init__(self, upset: dict[str, float], glitch: dict[str, float]):
        self.upset, self.glitch = upset, glitch
        self.runs = 0
        self.landings = []

    def run(self, strike, charge, land=False, tau=None):
        self.runs += 1
        if land:
            self.landings.append(charge)
        return outcome(strike, charge, charge >= self.upset[strike.name], charge >= self.glitch[strike.name])


# ------------------------------------------------------------------------------
# Bisection
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("threshold", [0.37e-15, 12.3e-15, 999e-15])
def test_bisection_brackets_the_threshold(threshold):
    engine = ThresholdEngine({"M": threshold}, {"M": threshold})
    found = search.Search(lambda charge, land: engine.run(STRIKE_M, charge, land)).bisect(search.upset)
    assert found.bound == "found"
    assert found.below < threshold <= found.charge
    assert found.charge / found.below == pytest.approx(search.RESOLUTION)
    assert engine.runs == search.STEPS + 2
    assert engine.landings == [search.HIGH]


def test_bisection_bounds():
    above = ThresholdEngine({"M": 2e-12}, {"M": 2e-12})
    below = ThresholdEngine({"M": 0.01e-15}, {"M": 0.01e-15})
    assert search.Search(lambda c, l: above.run(STRIKE_M, c, l)).bisect(search.upset).text() == "above 1000 fC"
    assert search.Search(lambda c, l: below.run(STRIKE_M, c, l)).bisect(search.upset).text() == "below 0.1 fC"


def test_second_search_reuses_runs():
    engine = ThresholdEngine({"M": 20e-15}, {"M": 21e-15})
    shared = search.Search(lambda charge, land: engine.run(STRIKE_M, charge, land))
    upset = shared.bisect(search.upset)
    glitch = shared.bisect(search.glitch)
    assert upset.charge < 20.1e-15 and 20.9e-15 < glitch.charge < 21.1e-15
    assert engine.runs < 2 * (search.STEPS + 2)


# ------------------------------------------------------------------------------
# Least and greatest picks, both orders
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("charges", [(5e-15, 3e-15), (3e-15, 5e-15)])
def test_least_charge(charges):
    picked = search.least_charge([outcome(STRIKE_M, charge, upset=True) for charge in charges])
    assert picked.charge == 3e-15


def test_least_charge_of_none():
    assert search.least_charge([]) is None


@pytest.mark.parametrize("order", [1, -1])
def test_least_critical(order):
    values = [Critical(None, 1e-12, "above"), Critical(30e-15, 29e-15, "found"),
              Critical(7e-15, 6.9e-15, "found")][::order]
    assert search.least_critical(values).charge == 7e-15
    assert search.least_critical(values[:1] + [Critical(0.1e-15, None, "below")]).bound == "below"


@pytest.mark.parametrize("order", [1, -1])
def test_recovery_takes_the_last_return(order):
    time = np.arange(0, 20) * 1e-10
    early = (time > 0.15e-9) & (time < 0.45e-9)
    late = (time > 0.15e-9) & (time < 0.95e-9)
    away = np.array([early, late][::order])
    assert recovery_time(time, away, 0.1e-9) == pytest.approx(1.0e-9 - 0.1e-9)


def test_recovery_of_a_node_that_never_left():
    time = np.arange(0, 20) * 1e-10
    assert recovery_time(time, np.zeros((2, 20), dtype=bool), 0.1e-9) == 0.0


@pytest.mark.parametrize("thresholds", [(30e-15, 10e-15), (10e-15, 30e-15)])
def test_lowest_upset_over_strikes(thresholds):
    engine = ThresholdEngine(dict(zip(("M", "S"), thresholds)), {"M": 1e-12, "S": 1e-12})
    rows, lowest = study.critical(engine, [STRIKE_M, STRIKE_S])
    weaker = "M" if thresholds[0] < thresholds[1] else "S"
    assert lowest.strike.name == weaker
    assert 10e-15 <= lowest.charge < 10.1e-15
    assert [row.strike.name for row in rows] == ["M", "S"]
    assert all(row.glitch.bound == "found" for row in rows)


# ------------------------------------------------------------------------------
# Plans
# ------------------------------------------------------------------------------

def test_every_node_of_dff_x1_is_struck():
    assert nodes.DFF_X1.storage == catalog.get("DFF_X1").storage_nodes
    struck = {strike.nodes[0] for strike in plan.single(nodes.DFF_X1, (0, 1))}
    netlist = nodes.read(ROOT / "cells" / "DFF_X1.spice", "DFF_X1")
    inner = {net for net in netlist.nets if net not in ("d", "clk", "vdd", "vss")}
    assert {node.lower() for node in struck} == inner


def test_every_net_of_gqff_x1_has_one_kind():
    table = nodes.GQFF_X1
    netlist = nodes.read(ROOT / "cells" / "GQFF_X1.spice", "GQFF_X1")
    inner = {net for net in netlist.nets if net not in ("d", "clk", "q", "vdd", "vss")}
    kinds = {"storage": table.storage, "clock": table.clock, "writer": tuple(dict(table.writers)),
             "output": table.output, "stack": tuple(dict(table.stack))}
    counted = [node.lower() for found in kinds.values() for node in found if node != "Q"]
    assert sorted(counted) == sorted(inner)
    assert {kind: len(found) for kind, found in kinds.items()} == {
        "storage": 8, "clock": 8, "writer": 9, "output": 4, "stack": 16}
    assert table.storage == catalog.get("GQFF_X1").storage_nodes


def test_gqff_x1_state_follows_the_schematic():
    # B and D carry D, and Q = SB through CE and the output inverter
    table = nodes.GQFF_X1
    assert [table.stored(node, 1) for node in table.storage] == [0, 1, 0, 1, 0, 1, 0, 1]
    assert [table.stored(node, 0) for node in table.storage] == [1, 0, 1, 0, 1, 0, 1, 0]


def test_conditions_by_kind():
    table = nodes.DFF_X1
    assert [(c.phase, c.data, c.latches) for c in plan.conditions(table, "M", 1)] == [("high", 1, ("master",))]
    assert [(c.phase, c.data, c.latches) for c in plan.conditions(table, "SN", 0)] == [("low", 0, ("slave",))]
    assert [(c.phase, c.data, c.latches) for c in plan.conditions(table, "CLKN", 1)] == [
        ("high", 0, ("master", "slave")), ("low", 0, ("slave",))]
    assert [(c.phase, c.data, c.latches) for c in plan.conditions(table, "WS", 1)] == [
        ("low", 1, ("master", "slave")), ("low", 0, ("slave",))]
    assert [(c.phase, c.data, c.latches) for c in plan.conditions(table, "WM", 0)] == [
        ("high", 0, ("master", "slave")), ("high", 1, ("master", "slave"))]
    assert [(c.phase, c.data) for c in plan.conditions(table, "Q", 0)] == [("low", 0)]
    condition = plan.conditions(table, "M", 1)[0]
    assert condition.time - condition.start == pytest.approx(1e-9)
    assert condition.end - condition.start == pytest.approx(5e-9)


def test_pairs_of_dff_x1():
    strikes = plan.pairs(nodes.DFF_X1, (0,))
    assert len({strike.nodes for strike in strikes}) == 6
    assert len(strikes) == 2 + 4 * 2


def test_pairs_of_gqff_x1_stay_in_their_latch():
    strikes = plan.pairs(nodes.GQFF_X1, (0, 1))
    assert len({strike.nodes for strike in strikes}) == 12
    assert len(strikes) == 12 * 2
    for strike in strikes:
        assert {node[0] for node in strike.nodes} in ({"M"}, {"S"})
        assert strike.condition.latches == (nodes.GQFF_X1.latch_of(strike.nodes[0]),)


def test_draws_repeat_with_their_seed():
    first = plan.draws(nodes.DFF_X1, 20, 7, search.LOW, search.HIGH)
    assert first == plan.draws(nodes.DFF_X1, 20, 7, search.LOW, search.HIGH)
    assert first != plan.draws(nodes.DFF_X1, 20, 8, search.LOW, search.HIGH)
    for draw in first:
        condition = draw.strike.condition
        assert condition.start + plan.DATA_LEAD <= condition.time <= condition.end - 1e-9
        assert search.LOW <= draw.charge <= search.HIGH


# ------------------------------------------------------------------------------
# Outcomes that do not rise with charge
# ------------------------------------------------------------------------------

class WindowEngine(ThresholdEngine):
    """Upsets in a low window of charge and again from a high threshold; glitches from 1 fC."""

    def __init__(self, window: tuple[float, float], threshold: float):
        super().__init__({}, {})
        self.window, self.threshold = window, threshold

    def run(self, strike, charge, land=False, tau=None):
        self.runs += 1
        upset = self.window[0] <= charge <= self.window[1] or charge >= self.threshold
        return outcome(strike, charge, upset, charge >= 1e-15)


def test_upset_below_the_critical_charge_stops_the_study():
    # The glitch search runs inside the window, the upset search does not.
    engine = WindowEngine((1e-15, 3e-15), 200e-15)
    with pytest.raises(study.SeuError, match="does not rise with charge"):
        study.critical(engine, [STRIKE_M])


@pytest.mark.parametrize("first, second", [(False, True), (True, False)])
def test_monotonic_either_order(first, second):
    critical = Critical(10e-15, 9.9e-15, "found")
    runs = [outcome(STRIKE_M, 5e-15, first), outcome(STRIKE_M, 20e-15, second)]
    if (first, second) == (False, True):
        search.monotonic(runs, search.upset, critical, "M")
    else:
        with pytest.raises(study.SeuError, match="5 fC gave the event"):
            search.monotonic(runs, search.upset, critical, "M")


def test_monotonic_just_past_the_critical_charge():
    critical = Critical(10e-15, 9.9e-15, "found")
    search.monotonic([outcome(STRIKE_M, 10e-15, True), outcome(STRIKE_M, 9.9e-15, False)],
                     search.upset, critical, "M")
    with pytest.raises(study.SeuError, match="9.9 fC gave the event"):
        search.monotonic([outcome(STRIKE_M, 9.9e-15, True)], search.upset, critical, "M")
    with pytest.raises(study.SeuError, match="10 fC did not give the event"):
        search.monotonic([outcome(STRIKE_M, 10e-15, False)], search.upset, critical, "M")


def test_monotonic_above_and_below_the_sweep():
    with pytest.raises(study.SeuError, match="gave the event"):
        search.monotonic([outcome(STRIKE_M, 100e-15, True)], search.upset,
                         Critical(None, search.HIGH, "above"), "M")
    with pytest.raises(study.SeuError, match="did not give the event"):
        search.monotonic([outcome(STRIKE_M, 100e-15, False)], search.upset,
                         Critical(search.LOW, None, "below"), "M")
