# ------------------------------------------------------------------------------
# bench.py : strikes at 100 fC on every node of some kinds
# ------------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

from bulqa.char.corners import Corner
from bulqa.seu import nodes, plan, source
from bulqa.seu.engine import STEP, Engine, Outcome

# Figure of each kind of struck node
FIGURES = {"storage": "upsets", "clock": "clock_upsets", "writer": "writer_upsets"}


@dataclass(frozen=True)
class Worst:
    recovery: float          # s; for an upset, the time it stayed unrecovered, a lower bound
    bound:    bool           # the recovery is a lower bound
    outcome:  Outcome | None


def sweep(netlist: nodes.Netlist, table: nodes.CellNodes, corner: Corner, folder: Path,
          kinds: tuple[str, ...], header: list[str] | None = None, step: float = STEP,
          states: tuple[int, ...] = (0, 1)) -> list[Outcome]:
    """One strike at the specification's charge on every node of these kinds, in both states.

    Every strike must land. All runs share one ngspice process.
    """
    strikes = plan.single(table, states, kinds=kinds)
    if not strikes:
        raise nodes.NodeError(f"{table.cell}: no node of kind {', '.join(kinds)}")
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
