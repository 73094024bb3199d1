"""Charge-equivalent delay of a current step"""

import math

import numpy as np

from .waveform import MeasurementError, _check, mean_in_window


def charge_delay(time, current, edge, start, stop, initial, final, tolerance=0.1):
    """Delay after edge of the ideal step from initial to final that carries the charge of current over [start, stop].

    The current must lie within tolerance of the step's size from initial at start and from final at stop, so a
    step of another size or direction fails instead of giving a delay.
    """
    time, current = _check(time, current)
    if not all(math.isfinite(value) for value in (edge, start, stop, initial, final, tolerance)):
        raise MeasurementError("the edge, window and levels of a charge delay must be finite")
    if not start < edge < stop:
        raise MeasurementError(f"the edge at {edge} s lies outside the window {start} to {stop} s")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError("the window of the charge delay runs outside the waveform")
    size = final - initial
    if size == 0:
        raise MeasurementError("the step has no size")

    # Check both ends of the window against the step
    for at, level, name in ((start, initial, "start"), (stop, final, "end")):
        value = float(np.interp(at, time, current))
        if abs(value - level) > tolerance * abs(size):
            raise MeasurementError(f"the current at the window's {name} is {value:.4g}, not near {level:.4g}")

    # Place the ideal step where it carries the same charge
    charge = mean_in_window(time, current, start, stop) * (stop - start)
    step_time = (final * stop - initial * start - charge) / size
    if not start <= step_time <= stop:
        raise MeasurementError(f"the equivalent step at {step_time} s falls outside its window")
    return step_time - edge
