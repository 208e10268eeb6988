# ------------------------------------------------------------------------------
# search.py : pass rule and bracketed search of timing constraints
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass
from typing import Callable

# A constrained edge passes when Q ends at its new rail and its clock-to-Q is
# at most PASS_RATIO times the settled value, taken with D far from the edge.
PASS_RATIO = 1.10
RUNS       = 6
FINE       = 0.001   # ns; a bracket this narrow ends the search
GUARD      = 0.1     # share of the bracket kept clear of its ends by a secant step

# A bracket still wider than WIDE after RUNS runs gets up to NARROWING more,
# because the Liberty value is its passing end. Setups of GQFF_X1 near 1 ns
# at the slow corner ended six runs with brackets of up to 1.44 ns.
WIDE       = 0.010   # ns
NARROWING  = 8


class SearchError(ValueError):
    """A search that found no constraint; the message is one line."""


@dataclass(frozen=True)
class Try:
    value:   float          # ns, the constraint tried
    correct: bool           # Q at its new rail at the end of the run
    delay:   float | None   # clock-to-Q, ns
    settled: float          # clock-to-Q with D far from the edge, ns

    @property
    def passed(self) -> bool:
        return self.correct and self.delay is not None and self.delay <= PASS_RATIO * self.settled

    @property
    def margin(self) -> float | None:
        """Log of the delay's excess over the settled value against the allowed excess.

        Zero at the pass rule's edge, negative on the passing side. Near the
        edge it is close to linear in the constraint, which the secant step
        uses. None where Q is wrong or the delay is not above the settled one.
        """
        if not self.correct or self.delay is None or self.delay <= self.settled:
            return None
        return math.log((self.delay / self.settled - 1) / (PASS_RATIO - 1))


def decide(tries: list[Try], floor: float | None = None) -> float:
    """The least passing value of a finished search, bracketed by a failing one.

    A floor is the least value the rule allows, such as a pulse that just
    reaches the rail; a pass there needs no failing point below it.
    """
    if not tries:
        raise SearchError("no run was made")
    span = f"{min(t.value for t in tries):.4g} to {max(t.value for t in tries):.4g} ns"
    passing = [t.value for t in tries if t.passed]
    failing = [t.value for t in tries if not t.passed]
    if not passing:
        raise SearchError(f"bracket holds no passing point ({len(tries)} runs, {span})")
    least = min(passing)
    above = [value for value in failing if value > least]
    if above:
        raise SearchError(f"pass rule not monotonic: fails at {min(above):.4g} ns above a pass "
                          f"at {least:.4g} ns")
    if not failing and not (floor is not None and least <= floor):
        raise SearchError(f"bracket holds no failing point ({len(tries)} runs, {span})")
    return least


def _secant(tries: list[Try], low: float, high: float) -> float | None:
    """Root of the margin through the two tries nearest the bracket, or None."""
    known = [(t.value, t.margin) for t in tries if t.margin is not None]
    known.sort(key=lambda pair: min(abs(pair[0] - low), abs(pair[0] - high)))
    if len(known) < 2:
        return None
    (x1, g1), (x2, g2) = known[:2]
    if g1 == g2 or x1 == x2:
        return None
    return x1 - g1 * (x2 - x1) / (g2 - g1)


def next_value(tries: list[Try], seed: float, step: float, floor: float | None = None) -> float | None:
    """The next value to try, or None when the search is finished."""
    if not tries:
        return seed if floor is None else max(seed, floor)
    passing = [t.value for t in tries if t.passed]
    failing = [t.value for t in tries if not t.passed]
    moves = len(tries) - 1
    if passing and failing:
        low, high = max(failing), min(passing)
        if high - low <= FINE:
            return None

        # Secant step where it lands well inside the bracket, else halve it.
        # Two steps in a row inside the bracket that land on one side also
        # halve it, since the secant then creeps toward that end.
        estimate = _secant(tries, low, high)
        guard = GUARD * (high - low)
        formed = next(k for k in range(len(tries)) if len({t.passed for t in tries[:k + 1]}) == 2)
        inside = [t.passed for t in tries[formed + 1:]]
        if (estimate is None or (len(inside) >= 2 and inside[-1] == inside[-2])
                or not low + guard <= estimate <= high - guard):
            return (low + high) / 2
        return estimate

    if passing:
        least = min(passing)
        if floor is not None and least <= floor:
            return None
        value = least - step * 2 ** moves
        return value if floor is None else max(value, floor)
    return max(failing) + step * 2 ** moves


def search(trial: Callable[[float], Try], seed: float, step: float, floor: float | None = None,
           runs: int = RUNS) -> tuple[float, list[Try]]:
    """Least passing value within runs tries, and up to NARROWING more while
    the bracket is wide, from a seed and a first step (ns)."""
    if step <= 0:
        raise SearchError(f"step {step} ns is not positive")
    tries = []
    while len(tries) < runs or (len(tries) < runs + NARROWING and wide(tries)):
        value = next_value(tries, seed, step, floor)
        if value is None:
            break
        tries.append(trial(value))
    return decide(tries, floor), tries


def wide(tries: list[Try]) -> bool:
    """A bracket that holds a pass and a fail further apart than WIDE."""
    passing = [t.value for t in tries if t.passed]
    failing = [t.value for t in tries if not t.passed]
    return bool(passing and failing) and min(passing) - max(failing) > WIDE
