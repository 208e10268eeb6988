# ------------------------------------------------------------------------------
# plan.py : clock phases, conditions and the strikes of a study
# ------------------------------------------------------------------------------

import itertools
import math
import random
from dataclasses import dataclass

from bulqa.seu.nodes import HOLD_PHASE, LATCHES, CellNodes
from bulqa.seu.source import CHARGE_IN

# Each run starts inside the phase in which its latch holds, from the held
# state, with CLK steady at the phase's level. No clock edge is simulated.
PHASE        = 5e-9      # s, half of a 10 ns clock period
RAMP         = 50e-12    # s, edge of D
STRIKE_DELAY = 1e-9      # strike after the phase opens
DATA_LEAD    = 0.5e-9    # D takes its new value this long before the strike

CLOCK_LEVEL = {"high": 1, "low": 0}


@dataclass(frozen=True)
class Condition:
    phase:   str                  # clock level during the strike
    state:   int                  # value that Q holds before the strike
    data:    int                  # D from DATA_LEAD before the strike
    latches: tuple[str, ...]      # latches judged for an upset
    strike:  float = 0.0          # s; 0 takes STRIKE_DELAY into the phase

    @property
    def start(self) -> float:
        return 0.0

    @property
    def end(self) -> float:
        """Where the closing clock edge would start."""
        return PHASE

    @property
    def time(self) -> float:
        return self.strike or STRIKE_DELAY

    @property
    def data_time(self) -> float:
        return self.time - DATA_LEAD

    def label(self) -> str:
        return f"state {self.state}, CLK {self.phase}, D {self.data}"


@dataclass(frozen=True)
class Strike:
    nodes:     tuple[str, ...]
    condition: Condition
    kind:      str

    @property
    def name(self) -> str:
        return "+".join(self.nodes)

    def label(self) -> str:
        return f"{self.name} at {self.condition.label()}"


def judged(phase: str, state: int, data: int) -> tuple[str, ...]:
    """The latches judged after a strike outside the storage nodes.

    A master open while D takes the opposite value is being written, not
    holding, and at the slow corner an NMOS pass device may still be
    pulling it up when the strike falls.
    """
    if data != state and phase != HOLD_PHASE["master"]:
        return tuple(latch for latch in LATCHES if latch != "master")
    return LATCHES


def conditions(nodes: CellNodes, node: str, state: int) -> list[Condition]:
    """The conditions in which one node is struck.

    A storage node is struck while its latch holds, and only that latch is
    judged. Clock nodes are struck in both phases with D opposite to the
    stored value, writers in the phase in which their latch holds with D
    equal and opposite, the output stage while the slave holds. These runs
    judge both latches, except a master that is open while D changes.
    """
    kind = nodes.kind(node)
    both = LATCHES
    other = 1 - state
    if kind == "storage":
        latch = nodes.latch_of(node)
        return [Condition(HOLD_PHASE[latch], state, state, (latch,))]
    if kind == "clock":
        return [Condition(phase, state, other, judged(phase, state, other)) for phase in ("high", "low")]
    if kind == "writer":
        phase = HOLD_PHASE[nodes.latch_of(node)]
        return [Condition(phase, state, data, judged(phase, state, data)) for data in (state, other)]
    if kind == "stack":
        return [Condition(HOLD_PHASE[nodes.latch_of(node)], state, state, both)]
    return [Condition("low", state, state, both)]


def single(nodes: CellNodes, states: tuple[int, ...], chosen: tuple[str, ...] = (),
           kinds: tuple[str, ...] = ()) -> list[Strike]:
    strikes = []
    for node in chosen or nodes.strikable:
        kind = nodes.kind(node)
        if kinds and kind not in kinds:
            continue
        for state in states:
            strikes += [Strike((node,), condition, kind) for condition in conditions(nodes, node, state)]
    return strikes


def pairs(nodes: CellNodes, states: tuple[int, ...], chosen: tuple[str, ...] = ()) -> list[Strike]:
    """Pairs of storage nodes, struck at once with equal charge.

    A latch of four nodes is struck in its own six pairs. Where the latches
    hold two nodes each, every pair of the four storage nodes is struck,
    across the latches too. A pair within one latch is struck while it
    holds; a pair across the latches in both phases, judging both.
    """
    if all(len(nodes.latch(latch)) >= 4 for latch in LATCHES):
        candidates = [pair for latch in LATCHES for pair in itertools.combinations(nodes.latch(latch), 2)]
    else:
        candidates = list(itertools.combinations(nodes.storage, 2))
    strikes = []
    for first, second in candidates:
        if chosen and not (first in chosen and second in chosen):
            continue
        latches = tuple(dict.fromkeys((nodes.latch_of(first), nodes.latch_of(second))))
        phases = [HOLD_PHASE[latch] for latch in latches]
        for state in states:
            for phase in phases:
                condition = Condition(phase, state, state, latches if len(latches) == 1 else LATCHES)
                strikes.append(Strike((first, second), condition, "pair"))
    return strikes


@dataclass(frozen=True)
class Draw:
    strike: Strike
    charge: float


def draws(nodes: CellNodes, count: int, seed: int, low: float, high: float,
          states: tuple[int, ...] = (0, 1), chosen: tuple[str, ...] = ()) -> list[Draw]:
    """Random node, condition, strike time within the hold phase, and charge.

    The charge is drawn evenly on a logarithmic scale. The strike time lies
    from DATA_LEAD after the phase opens, so that a new D never reaches the
    closing latch, to CHARGE_IN before it closes.
    """
    generator = random.Random(seed)
    pool = list(chosen or nodes.strikable)
    drawn = []
    for _ in range(count):
        node = generator.choice(pool)
        state = generator.choice(states)
        condition = generator.choice(conditions(nodes, node, state))
        earliest = condition.start + DATA_LEAD
        latest = condition.end - CHARGE_IN
        time = round(earliest + (latest - earliest) * generator.random(), 12)
        charge = math.exp(math.log(low) + (math.log(high) - math.log(low)) * generator.random())
        timed = Condition(condition.phase, state, condition.data, condition.latches, time)
        drawn.append(Draw(Strike((node,), timed, nodes.kind(node)), charge))
    return drawn
