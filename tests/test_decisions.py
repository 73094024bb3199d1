"""Tests of the quantizer decision and DAC edge check"""

import numpy as np
import pytest

from measure import MeasurementError
from measure.decisions import check_decisions

PERIOD = 31.25e-9
VDD = 1.8
POINTS = 1250
STEP = PERIOD / POINTS
THRESHOLD = 2e-3
WINDOW = 3e-9


def loop_waveforms(cycles=64, flip_at=None, wrong_at=None, wrong_level=0.05, stuck_at=None):
    """Clock, x2, q and bs of a clean loop, with an optional wrong decision, DAC flip or stuck bit."""
    index = np.arange((cycles + 1) * POINTS)
    time = index * STEP
    phase = (index % POINTS) / POINTS
    clock = np.where(phase < 0.5, VDD, 0.0)

    # x2 alternates in sign and size from cycle to cycle, never below 5 mV, and moves mid-cycle
    cycle = index // POINTS
    levels = np.where(np.arange(cycles + 2) % 3 == 0, 0.08, -0.005 * (1 + np.arange(cycles + 2) % 4))
    if wrong_at is not None:
        levels[wrong_at] = wrong_level
    x2 = levels[(index + POINTS // 2) // POINTS]

    # q settles 1 ns after the rising edge, bs follows 0.8 ns after the falling edge
    decision = levels > 0
    if wrong_at is not None:
        decision[wrong_at] = not decision[wrong_at]
    q_cycle = np.where(phase * PERIOD >= 1e-9, cycle, cycle - 1)
    q = np.where(decision[np.maximum(q_cycle, 0)], VDD, 0.0)
    bs_cycle = np.where(phase * PERIOD >= PERIOD / 2 + 0.8e-9, cycle, cycle - 1)
    bs_bits = decision.copy()
    if stuck_at is not None:
        bs_bits[stuck_at] = bs_bits[stuck_at - 1]
    bs = np.where(bs_bits[np.maximum(bs_cycle, 0)], VDD, 0.0)

    # A flip of the latch 5.7 ns after a rising edge, back at the next falling edge
    if flip_at is not None:
        inside = (cycle == flip_at) & (phase * PERIOD >= 5.7e-9) & (phase * PERIOD < PERIOD / 2 + 0.8e-9)
        bs = np.where(inside, VDD - bs, bs)
    return time, clock, x2, q, bs


def run_check(waveforms, cycles=64):
    time, clock, x2, q, bs = waveforms
    return check_decisions(time, clock, x2, q, bs, VDD / 2, 2 * PERIOD, (cycles - 1) * PERIOD, THRESHOLD, WINDOW)


def test_clean_loop_gives_no_fault():
    result = run_check(loop_waveforms())
    assert result["decisions"] == 61
    assert result["wrong"] == 0
    assert result["edges_outside"] == 0
    assert result["missed"] == 0
    assert result["period"] == pytest.approx(PERIOD, rel=1e-3)


def test_wrong_decision_is_counted_with_its_level():
    result = run_check(loop_waveforms(wrong_at=20, wrong_level=-0.104))
    assert result["wrong"] == 1
    assert result["worst_v"] == pytest.approx(0.104)
    assert result["edges_outside"] == 0


def test_wrong_decision_of_either_sign_is_counted():
    result = run_check(loop_waveforms(wrong_at=21, wrong_level=0.03))
    assert result["wrong"] == 1
    assert result["worst_v"] == pytest.approx(0.03)


def test_decision_inside_the_threshold_is_not_judged():
    result = run_check(loop_waveforms(wrong_at=20, wrong_level=0.001))
    assert result["wrong"] == 0
    assert result["unjudged"] == 1


def test_late_bs_edge_is_counted():
    result = run_check(loop_waveforms(flip_at=30))
    assert result["wrong"] == 0
    assert result["edges_outside"] == 1
    assert result["missed"] == 0


def test_bs_that_does_not_follow_its_decision_is_counted():
    result = run_check(loop_waveforms(stuck_at=33))
    assert result["wrong"] == 0
    assert result["missed"] == 1


def test_swapped_clock_edges_are_caught():
    time, clock, x2, q, bs = loop_waveforms()
    result = check_decisions(time, VDD - clock, x2, q, bs, VDD / 2, 2 * PERIOD, 63 * PERIOD, THRESHOLD, WINDOW)
    assert result["wrong"] + result["edges_outside"] + result["missed"] > 10


def test_missing_or_garbled_input_fails():
    time, clock, x2, q, bs = loop_waveforms()
    with pytest.raises(MeasurementError):
        check_decisions(time, clock, x2[:-5], q, bs, VDD / 2, 2 * PERIOD, 63 * PERIOD, THRESHOLD, WINDOW)
    garbled = q.copy()
    garbled[100] = np.nan
    with pytest.raises(MeasurementError):
        check_decisions(time, clock, x2, garbled, bs, VDD / 2, 2 * PERIOD, 63 * PERIOD, THRESHOLD, WINDOW)
    with pytest.raises(MeasurementError):
        check_decisions(time, np.zeros_like(clock), x2, q, bs, VDD / 2, 2 * PERIOD, 63 * PERIOD, THRESHOLD, WINDOW)
    with pytest.raises(MeasurementError):
        check_decisions(time, clock, x2, q, bs, VDD / 2, 2 * PERIOD, 70 * PERIOD, THRESHOLD, WINDOW)


def test_swapped_sign_of_x2_makes_every_decision_wrong():
    time, clock, x2, q, bs = loop_waveforms()
    result = run_check((time, clock, -x2, q, bs))
    assert result["wrong"] == result["decisions"]
