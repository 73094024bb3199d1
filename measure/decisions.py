"""Quantizer decision and DAC edge checks"""

import numpy as np

from .waveform import MeasurementError, _check, crossings


def check_decisions(time, clock, x2, q, bs, level, start, stop, threshold, window):
    """Quantizer decisions against the sign of x2, and bs edges against the DAC's update window.

    Each rising clock crossing in [start, stop) is one decision: q, read at the falling crossing that
    follows, must have the sign that x2 had at the rising crossing wherever |x2| exceeds threshold.
    bs may move only within window after a falling crossing, and must hold that decision by the end
    of the window.
    """
    time, clock = _check(time, clock)
    x2 = _check(time, x2)[1]
    q = _check(time, q)[1]
    bs = _check(time, bs)[1]
    if not (threshold >= 0 and window > 0 and stop > start):
        raise MeasurementError("the threshold, window or span of the decision check is not valid")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError("the span of the decision check runs outside the waveform")

    rises = crossings(time, clock, level, rising=True)
    falls = crossings(time, clock, level, rising=False)
    rises = rises[(rises >= start) & (rises < stop)]
    if rises.size < 2:
        raise MeasurementError(f"only {rises.size} rising clock edges between {start} and {stop} s")
    period = float(np.median(np.diff(rises)))

    # Pair each rising edge with the falling edge that follows it within the period
    follow = np.searchsorted(falls, rises, side="right")
    if np.any(follow >= falls.size) or np.any(falls[np.minimum(follow, falls.size - 1)] - rises > period):
        raise MeasurementError("a rising clock edge has no falling edge after it within one period")
    paired = falls[follow]
    if paired[-1] + window > time[-1]:
        raise MeasurementError("the waveform ends inside the last update window")

    # Decisions against the sign of x2 at the rising edge
    x2_at = np.interp(rises, time, x2)
    decided = np.interp(paired, time, q) > level
    clear = np.abs(x2_at) > threshold
    wrong = clear & (decided != (x2_at > 0))
    worst = float(np.max(np.abs(x2_at[wrong]))) if np.any(wrong) else 0.0

    # bs edges outside the windows, and windows that end away from their decision
    edges = np.sort(np.concatenate([crossings(time, bs, level, rising=True),
                                    crossings(time, bs, level, rising=False)]))
    edges = edges[(edges >= paired[0]) & (edges < paired[-1] + window)]
    owner = np.searchsorted(paired, edges, side="right") - 1
    outside = int(np.count_nonzero(edges - paired[owner] > window))
    held = np.interp(paired + window, time, bs) > level
    missed = int(np.count_nonzero(held != decided))

    return {"decisions": int(rises.size), "wrong": int(np.count_nonzero(wrong)), "worst_v": worst,
            "unjudged": int(np.count_nonzero(~clear)), "edges_outside": outside, "missed": missed,
            "period": period}
