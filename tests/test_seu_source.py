# ------------------------------------------------------------------------------
# test_seu_source.py : strike current, its charge and its sense
# ------------------------------------------------------------------------------

import math
import re

import numpy as np
import pytest

from bulqa.char import spice
from bulqa.seu import source


def integral(folder, charge: float) -> float:
    """Charge through a 0 V source on the struck node, 3 ns from the strike."""
    deck = "\n".join([
        "* strike source integral",
        f".param ts=1n tau_a={source.TAU_A} tau_b={source.TAU_B} charge_0={charge} sense_0=1",
        source.exp_line(0, "struck"),
        "vsense struck 0 0",
        ".control",
        "tran 0.1p 4.5n 0 1p",
        "meas tran total integ i(vsense) from=1n to=4n",
        ".endc",
        ".end",
    ])
    output = spice.run(deck, folder, "strike source integral")
    found = re.search(r"^total\s*=\s*(\S+)", output, re.M)
    assert found, output[-400:]
    return float(found.group(1))


@pytest.mark.parametrize("charge", [1e-15, 100e-15, 1000e-15])
def test_injected_charge(tmp_path, charge):
    total = integral(tmp_path / "run", charge)
    assert abs(total / charge - 1) < 0.01, \
        f"injected charge {total * 1e15:.4g} fC against {charge * 1e15:g} fC"


def test_pulse_shape():
    assert source.peak_delay() == pytest.approx(92.4e-12, abs=0.5e-12)
    assert source.delivered(1e-9) == pytest.approx(0.99, abs=0.002)
    time = np.linspace(0, 5e-9, 50001)
    current = source.current(time, 100e-15, 1e-9)
    assert np.all(current[time < 1e-9] == 0)
    assert time[np.argmax(current)] - 1e-9 == pytest.approx(source.peak_delay(), abs=0.2e-12)
    assert np.trapezoid(current, time) == pytest.approx(100e-15, rel=1e-4)


@pytest.mark.parametrize("level, sense", [(1.2, -1), (0.61, -1), (0.59, 1), (0.0, 1), (-0.05, 1)])
def test_sense_from_voltage(level, sense):
    assert source.sense(level, 1.2, "N") == sense


def test_sense_without_voltage():
    with pytest.raises(source.SenseError, match="N has no voltage"):
        source.sense(math.nan, 1.2, "N")
