# ------------------------------------------------------------------------------
# source.py : strike current, its sense and its deck line
# ------------------------------------------------------------------------------

import math

import numpy as np

# Pulse of the specification
TAU_A       = 200e-12    # s
TAU_B       = 50e-12     # s
SPEC_CHARGE = 100e-15    # C
CHARGE_IN   = 1e-9       # s after the strike, when 99 % of the charge is in

# The 65 nm values of the reference documents. They give a comparison
# column and are never a pass mark.
REFERENCE_CHARGE = 24e-15
REFERENCE_TAU_A  = 145e-12
REFERENCE_TAU_B  = 45e-12


class SenseError(ValueError):
    """A node whose voltage gives no sense; the message is one line."""


def current(time: np.ndarray, charge: float, strike: float,
            tau_a: float = TAU_A, tau_b: float = TAU_B) -> np.ndarray:
    """The strike current in A, zero before the strike."""
    after = np.clip(np.asarray(time, dtype=float) - strike, 0.0, None)
    return charge / (tau_a - tau_b) * (np.exp(-after / tau_a) - np.exp(-after / tau_b))


def peak_delay(tau_a: float = TAU_A, tau_b: float = TAU_B) -> float:
    return tau_a * tau_b / (tau_a - tau_b) * math.log(tau_a / tau_b)


def delivered(after: float, tau_a: float = TAU_A, tau_b: float = TAU_B) -> float:
    """Share of the charge delivered this long after the strike."""
    if after <= 0:
        return 0.0
    return 1.0 - (tau_a * math.exp(-after / tau_a) - tau_b * math.exp(-after / tau_b)) / (tau_a - tau_b)


def sense(level: float, vdd: float, node: str) -> int:
    """+1 charges the node, -1 discharges it, from its voltage just before the strike.

    A node above VDD/2 sits on an nMOS drain that collects electrons, a node
    below it on a pMOS drain.
    """
    if not math.isfinite(level):
        raise SenseError(f"{node} has no voltage before the strike")
    return -1 if level > vdd / 2 else 1


def exp_line(index: int, node: str) -> str:
    """The strike on one node, an ngspice EXP current source into it.

    Rising with tau_b and falling with tau_a from the same start, EXP gives
    the difference of the two exponentials, and sets a breakpoint at ts.
    """
    return (f"istrike{index} 0 {node} EXP(0 {{sense_{index}*charge_{index}/(tau_a-tau_b)}} "
            f"{{ts}} {{tau_b}} {{ts}} {{tau_a}})")
