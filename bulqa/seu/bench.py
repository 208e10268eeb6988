# ------------------------------------------------------------------------------
# bench.py : strikes at 100 fC on every node of some kinds
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

from bulqa.char.corners import Corner
from bulqa.seu import nodes, plan, search, source
from bulqa.seu.engine import Engine, Outcome
from bulqa.seu.plan import Strike
from bulqa.seu.search import Critical

# Figure of each kind of struck node
FIGURES = {"storage": "upsets", "clock": "clock_upsets", "writer": "writer_upsets", "pair": "upsets"}

# Largest time step of the sign-off benches. On the extracted GQFF_X1 at the
# slow corner (MD struck in state 1) it gave a recovery 0.5 % above that of
# a 1 ps deck, with four times fewer steps than the 5 ps of bulqa seu.
STEP = 20e-12


@dataclass(frozen=True)
class Worst:
    recovery: float          # s; for an upset, the time it stayed unrecovered, a lower bound
    bound:    bool           # the recovery is a lower bound
    outcome:  Outcome | None


def sweep(netlist: nodes.Netlist, table: nodes.CellNodes, corner: Corner, folder: Path,
          kinds: tuple[str, ...], header: list[str] | None = None, step: float = STEP,
          states: tuple[int, ...] = (0, 1)) -> list[Outcome]:
    """One strike at the specification's charge on every node of these kinds, in both states."""
    strikes = plan.single(table, states, kinds=kinds)
    if not strikes:
        raise nodes.NodeError(f"{table.cell}: no node of kind {', '.join(kinds)}")
    return strike_all(netlist, table, corner, folder, strikes, header, step)


def strike_all(netlist: nodes.Netlist, table: nodes.CellNodes, corner: Corner, folder: Path,
               strikes: list[Strike], header: list[str] | None = None, step: float = STEP) -> list[Outcome]:
    """Every strike at the specification's charge in one ngspice process; each must land."""
    with Engine(netlist, table, corner, folder, header=header, step=step) as engine:
        return [engine.run(strike, source.SPEC_CHARGE, land=True) for strike in strikes]


def count(outcomes: list[Outcome], kind: str, glitches: bool) -> int:
    """Runs of one kind that upset a latch, or, where glitches count, that also glitched Q."""
    return sum(outcome.upset or (glitches and outcome.glitch)
               for outcome in outcomes if outcome.strike.kind == kind)


def worst_recovery(outcomes: list[Outcome]) -> Worst:
    """The longest recovery of all runs.

    An upset never recovers, so it counts as the time from its strike to
    the end of its run, which is already past any recovery that ended.
    """
    worst = Worst(0.0, False, None)
    for outcome in outcomes:
        if outcome.recovery is None:
            candidate = Worst(outcome.end - outcome.strike.condition.time, True, outcome)
        else:
            candidate = Worst(outcome.recovery, False, outcome)
        if (candidate.bound, candidate.recovery) > (worst.bound, worst.recovery):
            worst = candidate
    return worst


def figures(outcomes: list[Outcome], glitches: bool) -> dict[str, float]:
    """The bench's figures: counts by kind, the longest recovery in ns, and the strikes."""
    kinds = dict.fromkeys(outcome.strike.kind for outcome in outcomes)
    found = {FIGURES[kind]: count(outcomes, kind, glitches) for kind in kinds}
    found["glitches"] = sum(outcome.glitch for outcome in outcomes)
    found["recovery_ns"] = round(worst_recovery(outcomes).recovery * 1e9, 4)
    found["strikes"] = len(outcomes)
    return found


def describe(outcome: Outcome) -> str:
    if outcome.upset:
        verdict = "upset"
    else:
        verdict = f"recovered in {outcome.recovery * 1e9:.3f} ns"
    return f"strike {outcome.strike.label()}: {verdict}" + ", Q glitched" * outcome.glitch


# ------------------------------------------------------------------------------
# Bisections
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Found:
    strike:   Strike
    event:    str            # "glitch" or "upset"
    critical: Critical


def bisect(engine: Engine, table: nodes.CellNodes, chosen: tuple[str, ...], event: str,
           states: tuple[int, ...] = (0, 1)) -> list[Found]:
    """The least charge for the event on each chosen node, in each state."""
    test = {"glitch": search.glitch, "upset": search.upset}[event]
    found = []
    for strike in plan.single(table, states, chosen):
        shared = search.Search(lambda charge, land, strike=strike: engine.run(strike, charge, land))
        found.append(Found(strike, event, shared.bisect(test)))
    return found


def least(found: list[Found]) -> Found:
    if not found:
        raise ValueError("no bisection to choose from")
    lowest = search.least_critical([entry.critical for entry in found])
    return next(entry for entry in found if entry.critical is lowest)


def greatest(found: list[Found]) -> Found:
    """The highest of several critical charges: 'above' over any number."""
    if not found:
        raise ValueError("no bisection to choose from")

    def order(entry: Found) -> float:
        return {"below": -math.inf, "above": math.inf}.get(entry.critical.bound, entry.critical.charge)

    return max(found, key=order)
