"""Tests of the spectral measurement"""

from pathlib import Path

import numpy as np
import pytest

from measure import MeasurementError
from measure.spectrum import added_noise_sndr, band_power, bipolar, coherent_frequency, read_bits, sndr_db

CASES = Path(__file__).parent / "cases"
RATE = 32e6
COUNT = 65536
BAND = 250e3


def tone(bin_index, amplitude, phase=0.0):
    return amplitude * np.sin(2 * np.pi * bin_index * np.arange(COUNT) / COUNT + phase)


def hertz(bin_index):
    return bin_index * RATE / COUNT


def test_sndr_of_tones_with_a_known_answer():
    # Signal at bin 103, three in-band tones as noise, two out-of-band tones that must not count
    noise = [(40, 1e-3), (300, 2e-3), (420, 0.5e-3)]
    record = tone(103, 0.5) + sum(tone(index, level, 1.0) for index, level in noise)
    record += tone(700, 0.1) + tone(1500, 0.2)
    expected = 10 * np.log10(0.5 ** 2 / sum(level ** 2 for _, level in noise))
    print(f"expected {expected:.3f} dB")
    assert sndr_db(record, RATE, BAND, hertz(103)) == pytest.approx(expected, abs=0.05)


def test_sndr_of_white_noise_with_a_known_answer():
    generator = np.random.default_rng(7)
    sigma = 1e-3

    # Average the noise of eight records, which holds the spread of the figure near 0.1 dB
    shares = []
    for _ in range(8):
        record = tone(103, 0.5) + generator.normal(0, sigma, COUNT)
        shares.append(10 ** (-sndr_db(record, RATE, BAND, hertz(103)) / 10))
    measured = -10 * np.log10(np.mean(shares))

    # In-band share of white noise, less the bins next to DC and under the signal
    kept = np.floor(BAND * COUNT / RATE) + 1 - 3 - 5
    expected = 10 * np.log10((0.5 ** 2 / 2) / (sigma ** 2 * kept / (COUNT / 2)))
    print(f"measured {measured:.3f} dB, expected {expected:.3f} dB")
    assert measured == pytest.approx(expected, abs=0.3)


def test_doubling_the_noise_costs_six_decibels():
    quiet = tone(103, 0.5) + tone(300, 1e-3)
    loud = tone(103, 0.5) + tone(300, 2e-3)
    difference = sndr_db(quiet, RATE, BAND, hertz(103)) - sndr_db(loud, RATE, BAND, hertz(103))
    assert difference == pytest.approx(20 * np.log10(2), abs=0.02)


def test_signal_sidebands_of_the_window_are_not_noise():
    # A lone coherent tone spreads over three Hann bins, so only a tiny residue may remain
    assert sndr_db(tone(103, 0.5) + tone(300, 1e-5), RATE, BAND, hertz(103)) > 90


def test_the_band_edge_is_not_doubled_or_halved():
    inside = tone(103, 0.5) + tone(500, 1e-3)
    outside = tone(103, 0.5) + tone(520, 1e-3) + tone(300, 1e-4)
    assert sndr_db(inside, RATE, BAND, hertz(103)) == pytest.approx(20 * np.log10(500), abs=0.05)
    assert sndr_db(outside, RATE, BAND, hertz(103)) == pytest.approx(20 * np.log10(5000), abs=0.05)


def test_a_wrong_signal_bin_gives_a_poor_figure():
    record = tone(103, 0.5) + tone(300, 1e-3)
    assert sndr_db(record, RATE, BAND, hertz(203)) < 0


def test_bipolar_keeps_the_sign():
    levels = bipolar(np.array([1, 1, 1, 0]))
    assert levels.mean() == pytest.approx(0.5)
    assert list(levels) == [1.0, 1.0, 1.0, -1.0]


def test_coherent_frequency_is_an_odd_bin():
    frequency = coherent_frequency(RATE, COUNT, 50e3)
    bin_index = frequency * COUNT / RATE
    assert bin_index == pytest.approx(round(bin_index))
    assert round(bin_index) % 2 == 1
    assert abs(frequency - 50e3) < RATE / COUNT


def test_read_bits_of_a_good_file():
    bits = read_bits(CASES / "bits_good.txt", 16)
    assert bits.sum() == 10
    assert bits[0] == 1 and bits[3] == 0


@pytest.mark.parametrize("name", ["bits_garbled.txt", "bits_empty.txt", "bits_missing.txt"])
def test_read_bits_fails_on_bad_input(name):
    with pytest.raises(MeasurementError):
        read_bits(CASES / name)


def test_read_bits_fails_on_a_short_file():
    with pytest.raises(MeasurementError):
        read_bits(CASES / "bits_good.txt", 17)


def test_sndr_fails_on_bad_records():
    with pytest.raises(MeasurementError):
        sndr_db(np.zeros(16), RATE, BAND, hertz(1))
    with pytest.raises(MeasurementError):
        sndr_db(tone(103, 0.5) * np.nan, RATE, BAND, hertz(103))
    with pytest.raises(MeasurementError):
        sndr_db(tone(103, 0.5), RATE, BAND, hertz(900))
    with pytest.raises(MeasurementError):
        bipolar(np.array([0, 1, 2]))


def test_band_power_of_white_noise():
    generator = np.random.default_rng(7)
    samples = generator.normal(0.0, 0.1, 65536)
    # White noise spreads its 0.01 of variance evenly up to half of the 32 MHz rate
    assert band_power(samples, 32e6, 0.5e6, 2e6) == pytest.approx(0.01 * 1.5 / 16, rel=0.05)
    assert band_power(samples, 32e6, 0.5e6, 3.5e6) == pytest.approx(2 * band_power(samples, 32e6, 0.5e6, 2e6), rel=0.1)


def test_band_power_of_a_sine_and_its_exclusion():
    count = 8192
    signal_hz = coherent_frequency(32e6, count, 90e3)
    samples = 0.5 * np.sin(2 * np.pi * signal_hz * np.arange(count) / 32e6)
    assert band_power(samples, 32e6, 0, 250e3) == pytest.approx(0.125, rel=0.01)
    assert band_power(samples, 32e6, 0, 250e3, signal_hz=signal_hz) < 1e-6
    assert band_power(samples, 32e6, 0.5e6, 2e6) < 1e-6


def test_band_power_fails_on_bad_input():
    with pytest.raises(MeasurementError):
        band_power(np.ones(10), 32e6, 0.5e6, 2e6)
    with pytest.raises(MeasurementError):
        band_power(np.array([0.0, np.nan] * 100), 32e6, 0.5e6, 2e6)
    with pytest.raises(MeasurementError):
        band_power(np.zeros(1024), 32e6, 2e6, 0.5e6)


def test_added_noise_sndr_adds_powers():
    # Equal added power halves the SNDR's power ratio
    assert added_noise_sndr(70.0, 1e-7, 1e-7) == pytest.approx(70.0 - 10 * np.log10(2), abs=1e-9)
    assert added_noise_sndr(70.0, 1e-7, 9e-7) == pytest.approx(60.0, abs=1e-9)


def test_added_noise_sndr_of_white_noise_records():
    generator = np.random.default_rng(11)
    signal_hz = hertz(103)
    clean = tone(103, 0.5) + generator.normal(0.0, 1e-3, COUNT)
    extra = generator.normal(0.0, 2e-3, COUNT)
    noise = band_power(clean, RATE, 0, BAND, signal_hz)
    added = band_power(clean + extra, RATE, 0, BAND, signal_hz) - noise
    estimate = added_noise_sndr(sndr_db(clean, RATE, BAND, signal_hz), noise, added)
    measured = sndr_db(clean + extra, RATE, BAND, signal_hz)
    print(f"estimate {estimate:.3f} dB, record with both noises {measured:.3f} dB")
    assert estimate == pytest.approx(measured, abs=0.01)


def test_added_noise_sndr_fails_on_no_added_power():
    with pytest.raises(MeasurementError):
        added_noise_sndr(70.0, 1e-7, -1e-9)
    with pytest.raises(MeasurementError):
        added_noise_sndr(70.0, 0.0, 1e-9)
    with pytest.raises(MeasurementError):
        added_noise_sndr(float("nan"), 1e-7, 1e-9)
