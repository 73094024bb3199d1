#!/usr/bin/env python3
"""Model spectrum and level sweep bench"""

import sys
from pathlib import Path

import numpy as np

# The block runs' module puts the project's root on the path for measure
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from model_parameters import BAND, PERIOD, bench_main, measure_parameters, run_model, say  # noqa: E402
from measure.spectrum import bipolar, coherent_frequency, sndr_db  # noqa: E402

BENCH = "model plots"
SPECTRUM_CYCLES = 65536
SWEEP_CYCLES = 16384
WANTED_HZ = 50e3
LEVEL_DBFS = -6.0
LEVELS = (-80, -70, -60, -50, -40, -30, -20, -15, -10, -6, -4, -2, -1, 0)
FULL_SCALE = 0.5
SOURCE_OHM = 500.0


def convert(work, parameters, label, level, cycles):
    """Calibrate and convert a coherent sine at level dBFS at the pins."""
    signal_hz = coherent_frequency(1 / PERIOD, cycles, WANTED_HZ)

    # Set the level at the pins, behind the 500 Ohm source and R_in
    amplitude = FULL_SCALE * 10 ** (level / 20) * (1 + SOURCE_OHM / (2 * parameters["r_unit_kohm"] * 1e3))
    code, bits = run_model(work, parameters, label, BENCH, cycles=cycles, amplitude_v=f"{amplitude:.6f}",
                           frequency_hz=f"{signal_hz:.6f}")
    value = sndr_db(bipolar(bits), 1 / PERIOD, BAND, signal_hz)
    say(BENCH, f"{label}: {level} dBFS at {signal_hz / 1e3:.3f} kHz, code {code}, SNDR {value:.2f} dB")
    return code, bits, signal_hz, value


def body(work):
    parameters = measure_parameters(work, BENCH)

    # Spectrum at -6 dBFS over the long record
    code, bits, signal_hz, value = convert(work, parameters, "spectrum", LEVEL_DBFS, SPECTRUM_CYCLES)
    np.savetxt(work / "spectrum_bits.txt", bits, fmt="%d")
    print(f"spectrum_hz = {signal_hz:.4f}")
    print(f"sndr_db = {value:.3f}")
    print(f"cal_code = {code}")

    # SNDR against level over the shorter record
    rows = []
    for level in LEVELS:
        code, _, signal_hz, value = convert(work, parameters, f"level{level}", level, SWEEP_CYCLES)
        rows.append((level, value, code))
    np.savetxt(work / "levels.csv", rows, fmt=["%d", "%.3f", "%d"], delimiter=",",
               header="level_dbfs,sndr_db,cal_code", comments="")
    print(f"sweep_hz = {signal_hz:.4f}")
    print(f"sweep_cycles = {SWEEP_CYCLES}")
    print(f"peak_sndr_db = {max(row[1] for row in rows):.3f}")


if __name__ == "__main__":
    sys.exit(bench_main(BENCH, body))
