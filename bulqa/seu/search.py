# ------------------------------------------------------------------------------
# search.py : bisection of the critical charge on a logarithmic scale
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass
from typing import Callable

from bulqa.seu.engine import Outcome, SeuError

LOW   = 0.1e-15     # C
HIGH  = 1000e-15    # C
STEPS = 14

# Each bisection step halves the logarithmic bracket, so a search ends with
# the least charge that gave the event within a ratio of RESOLUTION above
# the greatest that did not.
RESOLUTION = (HIGH / LOW) ** (1 / 2 ** STEPS)


def charge_at(position: int) -> float:
    """The charge at a position of the dyadic grid from LOW (0) to HIGH (2**STEPS)."""
    return LOW * (HIGH / LOW) ** (position / 2 ** STEPS)


@dataclass(frozen=True)
class Critical:
    charge: float | None      # least charge that gave the event
    below:  float | None      # greatest charge that did not
    bound:  str               # "found", "above" (none at HIGH) or "below" (already at LOW)

    def text(self) -> str:
        if self.bound == "above":
            return f"above {HIGH * 1e15:g} fC"
        if self.bound == "below":
            return f"below {LOW * 1e15:g} fC"
        return f"{self.charge * 1e15:.4g} fC"

    def csv(self) -> str:
        return self.text() if self.bound != "found" else f"{self.charge * 1e15:.6g}"


def upset(outcome: Outcome) -> bool:
    return outcome.upset


def glitch(outcome: Outcome) -> bool:
    return outcome.glitch


class Search:
    """Bisections of one strike, sharing the runs on the grid.

    run takes a charge and whether the struck nodes must land. The run at
    HIGH must land. Each search runs HIGH and LOW, then STEPS midpoints;
    a midpoint run already made by another search is reused.
    """

    def __init__(self, run: Callable[[float, bool], Outcome]):
        self.run = run
        self.done: dict[int, Outcome] = {}

    def outcome(self, position: int) -> Outcome:
        if position not in self.done:
            self.done[position] = self.run(charge_at(position), position == 2 ** STEPS)
        return self.done[position]

    def bisect(self, event: Callable[[Outcome], bool]) -> Critical:
        low, high = 0, 2 ** STEPS
        if not event(self.outcome(high)):
            return Critical(None, HIGH, "above")
        if event(self.outcome(low)):
            return Critical(LOW, None, "below")
        for _ in range(STEPS):
            middle = (low + high) // 2
            if event(self.outcome(middle)):
                high = middle
            else:
                low = middle
        if high - low != 1:
            raise ValueError(f"bisection left a bracket of {high - low} grid steps")
        return Critical(charge_at(high), charge_at(low), "found")


def monotonic(outcomes: list[Outcome], event: Callable[[Outcome], bool], critical: Critical, what: str) -> None:
    """Every run must agree with the critical charge: the event at or above it, none below."""
    for outcome in outcomes:
        if critical.bound == "found" and critical.below < outcome.charge < critical.charge:
            continue
        expected = critical.bound == "below" or (critical.bound == "found" and outcome.charge >= critical.charge)
        if event(outcome) != expected:
            said = "gave" if event(outcome) else "did not give"
            raise SeuError(f"{what}: the run at {outcome.charge * 1e15:.4g} fC {said} the event, against a "
                           f"critical charge {critical.text()}; the outcome does not rise with charge")


def least_charge(outcomes: list[Outcome]) -> Outcome | None:
    return min(outcomes, key=lambda outcome: outcome.charge, default=None)


def least_critical(criticals: list[Critical]) -> Critical:
    """The lowest of several critical charges: a number below 'above'."""
    if not criticals:
        raise ValueError("no critical charge to choose from")

    def order(critical: Critical) -> float:
        return {"below": -math.inf, "above": math.inf}.get(critical.bound, critical.charge)

    return min(criticals, key=order)
