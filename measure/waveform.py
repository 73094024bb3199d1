"""Waveform measurements"""

import math
from pathlib import Path

import numpy as np
from scipy import stats


class MeasurementError(Exception):
    """A waveform that cannot give the figure asked for."""


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if len(header) < 2 or not rows:
        raise MeasurementError(f"{path} has no header or no data")
    if any(len(row) != len(header) for row in rows):
        raise MeasurementError(f"{path} has rows of the wrong width")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasurementError(f"{path} holds a value that is not a number") from error
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasurementError(f"{path} has a time column that goes backwards")
    return {name.lower(): data[:, column] for column, name in enumerate(header)}


def _check(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and value must be equal-length vectors of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("waveform holds a value that is not finite")
    return time, value


def crossings(time, value, level, rising=True):
    """Times at which the waveform crosses level, by linear interpolation."""
    time, value = _check(time, value)
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, value, level, skip=2, start=None):
    """Mean frequency over whole periods between rising crossings, after skipping the first ones."""
    edges = crossings(time, value, level, rising=True)
    if start is not None:
        edges = edges[edges >= start]
    edges = edges[skip:]
    if edges.size < 3:
        raise MeasurementError(f"only {edges.size} usable rising edges, at least 3 are needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def slope(time, value, start, stop):
    """Least-squares slope of the waveform between start and stop."""
    time, value = _check(time, value)
    if not stop > start:
        raise MeasurementError("the slope window is empty")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasurementError("fewer than 10 points inside the slope window")
    return stats.linregress(time[inside], value[inside]).slope


def time_constant(drive, ramp_slope):
    """Integrator time constant from its input voltage and its output slope, which share a sign."""
    if drive == 0 or ramp_slope == 0 or math.copysign(1, drive) != math.copysign(1, ramp_slope):
        raise MeasurementError(f"drive {drive} and slope {ramp_slope} do not form an integrator")
    return drive / ramp_slope


def mean_in_window(time, value, start, stop):
    """Time average of the waveform between start and stop, by the trapezoid rule."""
    time, value = _check(time, value)
    if not (stop > start and time[0] <= start and time[-1] >= stop):
        raise MeasurementError("the averaging window is empty or outside the waveform")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    return np.trapezoid(np.interp(grid, time, value), grid) / (stop - start)


def sample_at_edges(time, clock, signal, level, start, count):
    """Logic levels of signal at the first count rising clock crossings after start."""
    edges = crossings(time, clock, level, rising=True)
    edges = edges[edges >= start]
    if edges.size < count:
        raise MeasurementError(f"only {edges.size} clock edges after {start} s, {count} are needed")
    edges = edges[:count]
    return np.interp(edges, *_check(time, signal)) > level, edges


def trial_counts(time, clock, osc, level, ends, periods=8):
    """Clock cycles over the last periods of osc before each end time, as a synchronizing counter sees them.

    The counter samples osc on rising clock edges, so each osc rising edge is seen at the first clock
    edge after it. A trial's count is the number of clock edges between the edge that sees the first
    osc edge and the edge that sees the last one.
    """
    clock_edges = crossings(time, clock, level, rising=True)
    osc_edges = crossings(time, osc, level, rising=True)
    trials = []
    for end in ends:
        before = osc_edges[osc_edges < end]
        if before.size < periods + 1:
            raise MeasurementError(f"only {before.size} oscillator edges before {end} s, {periods + 1} are needed")
        first, last = before[-periods - 1], before[-1]
        seen = np.searchsorted(clock_edges, [first, last], side="right")
        if seen[1] >= clock_edges.size:
            raise MeasurementError(f"no clock edge after the oscillator edge at {last} s")
        trials.append({"count": int(seen[1] - seen[0]), "first": float(first), "last": float(last),
                       "hertz": periods / (last - first)})
    return trials


def density(bits):
    """Share of ones in a bitstream."""
    bits = np.asarray(bits)
    if bits.size == 0:
        raise MeasurementError("empty bitstream")
    return float(np.mean(bits))


def density_error_pct(ones, differential, span):
    """Bitstream density against the differential input, in percent of the input span."""
    if span <= 0:
        raise MeasurementError("the input span must be positive")
    return (ones - (0.5 + differential / span)) * 100.0


def read_samples(path, count=None):
    """Numbers written one a line, as the model writes x2 at its decisions."""
    try:
        lines = Path(path).read_text(errors="replace").split()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if not lines:
        raise MeasurementError(f"{path} holds no samples")
    try:
        samples = np.array([float(line) for line in lines])
    except ValueError as error:
        raise MeasurementError(f"{path} holds a value that is not a number") from error
    if not np.all(np.isfinite(samples)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    if count is not None and samples.size != count:
        raise MeasurementError(f"{path} holds {samples.size} samples, not {count}")
    return samples
