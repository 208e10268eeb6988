# ------------------------------------------------------------------------------
# test_seu_engine.py : strikes into a bare capacitor and a node held to VDD
# ------------------------------------------------------------------------------

import pytest

from bulqa.char import corners
from bulqa.seu import engine, nodes, plan, search, source
from conftest import ROOT

CAPACITANCE = 10e-15
CAP_HOLD = nodes.CellNodes(cell="CAP_HOLD", master=("Q",), slave=(), polarity=("Q",), writers=(("HELD", "master"),),
                           output=("Q",))


@pytest.fixture(scope="module")
def capacitor(tmp_path_factory):
    netlist = nodes.read(ROOT / "tests" / "cases" / "seu_capacitor.spice", "CAP_HOLD")
    nodes.check(netlist, CAP_HOLD)
    folder = tmp_path_factory.mktemp("capacitor")
    with engine.Engine(netlist, CAP_HOLD, corners.get("typ"), folder) as strikes:
        yield strikes


def strike(node: str, state: int) -> plan.Strike:
    return plan.single(CAP_HOLD, (state,), (node,))[0]


@pytest.mark.parametrize("state, sense", [(1, -1), (0, 1)])
def test_capacitor_bisects_to_half_the_supply(capacitor, state, sense):
    struck = strike("Q", state)
    shared = search.Search(lambda charge, land: capacitor.run(struck, charge, land))
    vdd = capacitor.vdd

    # Q crosses VDD/2 at C x VDD / 2, and leaves its 10 % band at C x VDD / 10.
    glitch = shared.bisect(search.glitch)
    upset = shared.bisect(search.upset)
    assert glitch.charge == pytest.approx(CAPACITANCE * vdd / 2, rel=0.01)
    assert upset.charge == pytest.approx(CAPACITANCE * vdd * engine.BAND, rel=0.01)
    assert {outcome.senses["Q"] for outcome in shared.done.values()} == {sense}


def test_node_that_never_lands(capacitor):
    struck = strike("HELD", 1)
    with pytest.raises(engine.LandingError, match=r"HELD did not cross VDD/2 at 1000 fC"):
        search.Search(lambda charge, land: capacitor.run(struck, charge, land)).bisect(search.upset)
    with pytest.raises(engine.LandingError, match=r"HELD did not cross VDD/2 at 100 fC"):
        capacitor.run(struck, source.SPEC_CHARGE, land=True)


def test_small_strike_stops_early(capacitor):
    struck = strike("Q", 0)
    outcome = capacitor.run(struck, 0.5e-15)
    condition = struck.condition
    assert not outcome.upset and outcome.stopped
    assert outcome.end == pytest.approx(condition.time + source.CHARGE_IN + engine.HOLD, abs=3 * engine.STEP)
    assert outcome.recovery == 0.0


def test_upset_runs_to_the_end_of_the_phase(capacitor):
    struck = strike("Q", 0)
    outcome = capacitor.run(struck, 3e-15)
    assert outcome.upset and not outcome.glitch and not outcome.stopped
    assert outcome.end == pytest.approx(struck.condition.end)
    assert outcome.recovery is None


def test_run_cut_short_by_a_stale_pause_is_made_again(capacitor, monkeypatch):
    # ngspice may keep the pause request of a stop condition met on the last
    # step of a run and end the next transient at its first point.
    real = capacitor.session.send
    struck = []

    def send(lines):
        if not any(line.startswith("stop when") for line in lines):
            return real(lines)
        struck.append(list(lines))
        if len(struck) == 1:
            # ngspice takes the new values, and its transient stops at once
            real(lines[:lines.index("reset")])
            (capacitor.folder / engine.WAVES).write_text("time v(q)\n0 0\n")
            return "doAnalyses: pause requested\ntran simulation interrupted\n"
        return real(lines)

    monkeypatch.setattr(capacitor.session, "send", send)
    outcome = capacitor.run(strike("Q", 0), 0.5e-15)
    assert len(struck) == 2 and struck[1][0] == "reset"
    assert outcome.stopped and not outcome.upset
