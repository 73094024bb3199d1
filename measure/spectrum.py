"""Bitstream spectrum and SNDR"""

from pathlib import Path

import numpy as np
from scipy import signal as scipy_signal

from .waveform import MeasurementError

# Bins left out next to DC, and bins taken as the signal each side of its own, under a Hann window
DC_BINS = 3
SIGNAL_BINS = 2


def read_bits(path, count=None):
    """Bits written one a line as 0 or 1."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no bitstream file {path}")
    lines = path.read_text(errors="replace").split()
    if not lines:
        raise MeasurementError(f"{path} holds no bits")
    if any(line not in ("0", "1") for line in lines):
        raise MeasurementError(f"{path} holds something other than 0 and 1")
    bits = np.array([int(line) for line in lines], dtype=np.int8)
    if count is not None and bits.size != count:
        raise MeasurementError(f"{path} holds {bits.size} bits, not {count}")
    return bits


def bipolar(bits):
    """Map bit 1 to +1 and bit 0 to -1."""
    bits = np.asarray(bits)
    if bits.size == 0:
        raise MeasurementError("empty bitstream")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasurementError("a bitstream holds only 0 and 1")
    return 2.0 * bits - 1.0


def coherent_frequency(sample_rate, count, wanted):
    """Frequency of the odd bin nearest the wanted frequency, so the record holds whole periods."""
    if count <= 0 or sample_rate <= 0:
        raise MeasurementError("the record needs samples and a sample rate")
    bin_index = int(round(wanted * count / sample_rate))
    if bin_index % 2 == 0:
        bin_index += 1
    return bin_index * sample_rate / count


def sndr_db(samples, sample_rate, band, signal_hz):
    """Signal to noise and distortion in 0 to band of a coherent sine, Hann window."""
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    if count < 64 or not np.all(np.isfinite(samples)):
        raise MeasurementError(f"{count} samples, or some not finite, give no spectrum")
    band_bin = int(np.floor(band * count / sample_rate))
    signal_bin = int(round(signal_hz * count / sample_rate))
    if band_bin >= count // 2:
        raise MeasurementError("the band reaches past half the sample rate")
    if signal_bin - SIGNAL_BINS <= DC_BINS or signal_bin + SIGNAL_BINS > band_bin:
        raise MeasurementError(f"the signal at {signal_hz:.1f} Hz lies outside the band")

    # Take the power in each bin of the windowed record
    window = scipy_signal.get_window("hann", count, fftbins=True)
    power = np.abs(np.fft.rfft((samples - samples.mean()) * window)) ** 2

    # Split the band into the signal and the rest
    in_band = np.zeros(power.size, dtype=bool)
    in_band[DC_BINS:band_bin + 1] = True
    is_signal = np.zeros(power.size, dtype=bool)
    is_signal[signal_bin - SIGNAL_BINS:signal_bin + SIGNAL_BINS + 1] = True
    signal_power = power[is_signal].sum()
    noise_power = power[in_band & ~is_signal].sum()
    if noise_power <= 0 or signal_power <= 0:
        raise MeasurementError("no signal or no noise in the band")
    return float(10 * np.log10(signal_power / noise_power))


def band_power(samples, sample_rate, low, high, signal_hz=None):
    """Mean-square power of a record between low and high, Hann window, less the sine's bins and DC.

    A full-scale sine of a bipolar bitstream has a power of 0.5, so 10 log10(power / 0.5) is in dBFS.
    """
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    if count < 64 or not np.all(np.isfinite(samples)):
        raise MeasurementError(f"{count} samples, or some not finite, give no spectrum")
    if not 0 <= low < high <= sample_rate / 2:
        raise MeasurementError(f"the band {low} to {high} Hz does not fit below half the sample rate")

    # Scale each bin so that the bins of a one-sided spectrum add up to the mean square
    window = scipy_signal.get_window("hann", count, fftbins=True)
    power = 2 * np.abs(np.fft.rfft((samples - samples.mean()) * window)) ** 2 / (count * np.sum(window ** 2))
    frequency = np.arange(power.size) * sample_rate / count
    inside = (frequency >= low) & (frequency <= high)
    inside[:DC_BINS] = False
    if signal_hz is not None:
        signal_bin = int(round(signal_hz * count / sample_rate))
        inside[max(signal_bin - SIGNAL_BINS, 0):signal_bin + SIGNAL_BINS + 1] = False
    if not np.any(inside):
        raise MeasurementError(f"no bin of the record lies between {low} and {high} Hz")
    return float(power[inside].sum())


def added_noise_sndr(sndr, noise_power, added_power):
    """SNDR once a further noise power is added to the record's in-band noise power, both in the same units."""
    if not (np.isfinite(sndr) and noise_power > 0):
        raise MeasurementError("the record needs a finite SNDR and some noise in the band")
    if not added_power > 0:
        raise MeasurementError(f"an added noise power of {added_power:.3g} cannot be added to the band")
    return float(sndr - 10 * np.log10((noise_power + added_power) / noise_power))
