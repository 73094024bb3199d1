"""Tests of the waveform measurements"""

from pathlib import Path

import numpy as np
import pytest

from measure import (MeasurementError, read_wrdata, crossings, frequency, slope,
                     time_constant, sample_at_edges, density, density_error_pct,
                     mean_in_window, trial_counts)

CASES = Path(__file__).parent / "cases"


def square(freq, duty, stop, step=1e-10, delay=0.0, high=1.8):
    time = np.arange(0.0, stop, step)
    phase = ((time - delay) * freq) % 1.0
    return time, np.where((phase < duty) & (time >= delay), high, 0.0)


def test_frequency_of_a_known_square_wave():
    time, value = square(2e6, 0.5, 10e-6)
    assert frequency(time, value, 0.9) == pytest.approx(2e6, rel=1e-4)


def test_frequency_tells_a_factor_of_two():
    time, value = square(1e6, 0.5, 10e-6)
    assert abs(frequency(time, value, 0.9) - 2e6) > 0.4e6


def test_rising_and_falling_crossings_are_not_swapped():
    time, value = square(1e6, 0.25, 3e-6, delay=0.1e-6)
    rising = crossings(time, value, 0.9, rising=True)
    falling = crossings(time, value, 0.9, rising=False)
    assert rising[0] == pytest.approx(0.1e-6, abs=2e-10)
    assert falling[0] == pytest.approx(0.35e-6, abs=2e-10)


def test_frequency_skips_edges_before_start():
    time, slow = square(1e6, 0.5, 4e-6)
    fast_time, fast = square(2e6, 0.5, 4e-6)
    value = np.where(time < 2e-6, slow, np.interp(time, fast_time, fast))
    assert frequency(time, value, 0.9, skip=0, start=2e-6) == pytest.approx(2e6, rel=1e-3)


def test_frequency_needs_edges():
    time = np.linspace(0, 1e-6, 100)
    with pytest.raises(MeasurementError):
        frequency(time, np.zeros_like(time), 0.9)


def test_slope_and_sign():
    time = np.linspace(0, 100e-9, 200)
    assert slope(time, 2.5e6 * time, 10e-9, 90e-9) == pytest.approx(2.5e6, rel=1e-9)
    assert slope(time, -2.5e6 * time, 10e-9, 90e-9) == pytest.approx(-2.5e6, rel=1e-9)


def test_time_constant_of_a_known_integrator():
    assert time_constant(0.2, 0.2 / 78e-9) == pytest.approx(78e-9)
    assert time_constant(-0.2, -0.2 / 78e-9) == pytest.approx(78e-9)


def test_time_constant_refuses_a_sign_error():
    with pytest.raises(MeasurementError):
        time_constant(0.2, -0.2 / 78e-9)


def test_slope_refuses_an_empty_window():
    time = np.linspace(0, 100e-9, 200)
    with pytest.raises(MeasurementError):
        slope(time, time, 50e-9, 50e-9)


def test_sampling_at_rising_edges():
    time, clock = square(32e6, 0.5, 20 / 32e6, step=1e-11, delay=0.25 / 32e6)
    pattern = np.array([1, 0, 0, 1, 1, 1, 0, 1, 0, 0])
    period = 1 / 32e6
    # Change the data half a period after each rising edge
    index = np.clip(((time - 0.75 * period) // period).astype(int) + 1, 0, len(pattern) - 1)
    data = np.where(time < 0.75 * period, pattern[0], pattern[index]) * 1.8
    bits, edges = sample_at_edges(time, clock, data, 0.9, 0.0, 8)
    assert list(bits.astype(int)) == list(pattern[:8])
    assert edges[1] - edges[0] == pytest.approx(period, rel=1e-3)


def test_sampling_needs_enough_edges():
    time, clock = square(32e6, 0.5, 4 / 32e6, step=1e-11)
    with pytest.raises(MeasurementError):
        sample_at_edges(time, clock, clock, 0.9, 0.0, 10)


def test_density_error_sign_and_scale():
    assert density_error_pct(0.625, 0.125, 1.0) == pytest.approx(0.0)
    assert density_error_pct(0.635, 0.125, 1.0) == pytest.approx(1.0)
    assert density_error_pct(0.615, 0.125, 1.0) == pytest.approx(-1.0)
    assert density_error_pct(0.375, -0.125, 1.0) == pytest.approx(0.0)


def test_density_of_a_known_bitstream():
    assert density([1, 1, 1, 0]) == pytest.approx(0.75)
    with pytest.raises(MeasurementError):
        density([])


def test_mean_in_window():
    time = np.linspace(0, 1e-6, 1001)
    assert mean_in_window(time, 3.0 * time / 1e-6, 0.0, 1e-6) == pytest.approx(1.5)
    with pytest.raises(MeasurementError):
        mean_in_window(time, time, 0.5e-6, 2e-6)


def test_reading_a_good_file():
    data = read_wrdata(CASES / "wrdata_good.txt")
    assert list(data) == ["time", "v(osc)", "i(vdd)"]
    assert data["i(vdd)"][2] == pytest.approx(-1.2e-3)


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_short_row.txt", "missing.txt"])
def test_reading_a_bad_file_fails(name):
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / name)


def counter_waveforms(osc_hertz, stop, osc_delay, step=2e-11):
    time = np.arange(0.0, stop, step)
    clock = np.where(((time * 32e6) % 1.0) < 0.5, 1.8, 0.0)
    osc = np.where((((time - osc_delay) * osc_hertz) % 1.0 < 0.5) & (time >= osc_delay), 1.8, 0.0)
    return time, clock, osc


def test_trial_count_of_a_known_oscillator():
    # Eight periods of exactly 130 clock cycles
    time, clock, osc = counter_waveforms(8 * 32e6 / 130, 12e-6, 0.4e-6)
    trial = trial_counts(time, clock, osc, 0.9, [11e-6])[0]
    assert trial["count"] == 130
    assert trial["hertz"] == pytest.approx(8 * 32e6 / 130, rel=1e-4)
    assert trial["last"] - trial["first"] == pytest.approx(130 / 32e6, rel=1e-4)


def test_trial_count_follows_the_synchronizer():
    # The first edge lands just after a clock edge and the last just before one, so the counter sees
    # one cycle fewer than the rounded duration
    period = 1 / 32e6
    osc_hertz = 8 / ((128 - 0.02) * period)
    time, clock, osc = counter_waveforms(osc_hertz, 140 * period, 10.01 * period, step=period / 400)
    trial = trial_counts(time, clock, osc, 0.9, [138.5 * period])[0]
    assert trial["count"] == 127


def test_trial_counts_take_the_edges_before_each_end():
    fast_time, clock, fast = counter_waveforms(2.2e6, 12e-6, 0.3e-6)
    slow = counter_waveforms(1.8e6, 12e-6, 0.3e-6)[2]
    osc = np.where(fast_time < 6e-6, fast, slow)
    first, second = trial_counts(fast_time, clock, osc, 0.9, [5.9e-6, 11.9e-6])
    assert first["hertz"] == pytest.approx(2.2e6, rel=1e-3)
    assert second["hertz"] == pytest.approx(1.8e6, rel=1e-3)
    assert first["count"] in (116, 117) and second["count"] in (142, 143)


def test_trial_count_needs_nine_edges():
    time, clock, osc = counter_waveforms(2e6, 3e-6, 0.2e-6)
    with pytest.raises(MeasurementError):
        trial_counts(time, clock, osc, 0.9, [2.9e-6])
