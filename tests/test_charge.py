"""Tests of the charge-equivalent delay"""

import numpy as np
import pytest

from measure import MeasurementError
from measure.charge import charge_delay

STEP = 1e-12
EDGE = 20e-9
START = EDGE - 3e-9
STOP = EDGE + 12e-9
LEVEL = 25e-6


def ramp(delay, width=0.2e-9, initial=-LEVEL, final=LEVEL):
    """Current that moves linearly from initial to final, centred delay after the edge."""
    time = np.arange(0, 40e-9, STEP)
    share = np.clip((time - EDGE - delay + width / 2) / width, 0, 1)
    return time, initial + (final - initial) * share


def test_centred_ramp_gives_its_delay():
    time, current = ramp(0.45e-9)
    delay = charge_delay(time, current, EDGE, START, STOP, -LEVEL, LEVEL)
    print(f"delay {delay * 1e9:.4f} ns")
    assert delay == pytest.approx(0.45e-9, abs=1e-13)


def test_falling_step_gives_its_delay():
    time, current = ramp(0.7e-9, initial=LEVEL, final=-LEVEL)
    assert charge_delay(time, current, EDGE, START, STOP, LEVEL, -LEVEL) == pytest.approx(0.7e-9, abs=1e-13)


def test_exponential_settling_adds_its_time_constant():
    time = np.arange(0, 40e-9, STEP)
    late = np.maximum(time - EDGE - 0.2e-9, 0)
    current = LEVEL - 2 * LEVEL * np.exp(-late / 0.3e-9)
    assert charge_delay(time, current, EDGE, START, STOP, -LEVEL, LEVEL) == pytest.approx(0.5e-9, abs=2e-12)


def test_doubled_step_is_caught():
    time, current = ramp(0.45e-9, initial=-2 * LEVEL, final=2 * LEVEL)
    with pytest.raises(MeasurementError):
        charge_delay(time, current, EDGE, START, STOP, -LEVEL, LEVEL)
    with pytest.raises(MeasurementError):
        charge_delay(time, current / 4, EDGE, START, STOP, -LEVEL, LEVEL)


def test_swapped_edge_is_caught():
    time, current = ramp(0.45e-9)
    with pytest.raises(MeasurementError):
        charge_delay(time, current, EDGE, START, STOP, LEVEL, -LEVEL)


def test_missing_or_garbled_input_fails():
    time, current = ramp(0.45e-9)
    with pytest.raises(MeasurementError):
        charge_delay(time, current[:-3], EDGE, START, STOP, -LEVEL, LEVEL)
    garbled = current.copy()
    garbled[5000] = np.nan
    with pytest.raises(MeasurementError):
        charge_delay(time, garbled, EDGE, START, STOP, -LEVEL, LEVEL)
    with pytest.raises(MeasurementError):
        charge_delay(time[:0], current[:0], EDGE, START, STOP, -LEVEL, LEVEL)
    with pytest.raises(MeasurementError):
        charge_delay(time, current, EDGE, START, 50e-9, -LEVEL, LEVEL)
    with pytest.raises(MeasurementError):
        charge_delay(time, current, EDGE, START, STOP, LEVEL, LEVEL)
    with pytest.raises(MeasurementError):
        charge_delay(time, current, STOP + 1e-9, START, STOP, -LEVEL, LEVEL)
