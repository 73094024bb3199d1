#!/usr/bin/env python3
"""Model SNDR bench"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from measure import MeasurementError  # noqa: E402
from measure.spectrum import bipolar, coherent_frequency, sndr_db  # noqa: E402
from model_parameters import BAND, PERIOD, bench_main, measure_parameters, run_model, say  # noqa: E402

BENCH = "sndr"
CYCLES = 65536
FULL_SCALE = 0.5
SOURCE_OHM = 500.0
SIGNAL_HZ = 50e3
EXTRA_DELAY_NS = 3.0

# Runs of the model: label, printed figure, input level in dBFS and extra loop delay
RUNS = (
    ("nominal", "sndr_db", -6.0, 0.0),
    ("late", "sndr_late_db", -6.0, EXTRA_DELAY_NS),
    ("early", "sndr_early_db", -6.0, -EXTRA_DELAY_NS),
    ("m3dbfs", "sndr_m3dbfs_db", -3.0, 0.0),
)


def convert(work):
    parameters = measure_parameters(work, BENCH)
    print(f"relax_delay_ns = {parameters['relax_delay_ns']:.4f}")
    print(f"noise_uv = {parameters['noise_uv']:.4f}")
    print(f"dac_noise_uv = {parameters['dac_noise_uv']:.4f}")
    for name in ("cmp_offset_mv", "cmp_hysteresis_mv", "dac_delay_ns", "dac_delay_rise_ns", "dac_delay_fall_ns",
                 "dac2_delay_rise_ns", "dac2_delay_fall_ns"):
        print(f"{name} = {parameters[name]:.4f}")

    # Convert a coherent sine at each setting
    sample_rate = 1 / PERIOD
    signal_hz = coherent_frequency(sample_rate, CYCLES, SIGNAL_HZ)
    codes = set()
    for label, figure, level_dbfs, extra_ns in RUNS:
        # Set the level at the pins, behind the 500 Ohm source and R_in
        pins = FULL_SCALE * 10 ** (level_dbfs / 20)
        amplitude = pins * (1 + SOURCE_OHM / (2 * parameters["r_unit_kohm"] * 1e3))
        code, bits = run_model(work, parameters, label, BENCH, cycles=CYCLES, amplitude_v=f"{amplitude:.6f}",
                               frequency_hz=f"{signal_hz:.6f}", extra_delay_ns=extra_ns)
        codes.add(code)
        value = sndr_db(bipolar(bits), sample_rate, BAND, signal_hz)
        say(BENCH, f"{label}: {level_dbfs} dBFS at {signal_hz / 1e3:.3f} kHz, extra delay {extra_ns} ns, "
                   f"SNDR {value:.2f} dB")
        print(f"{figure} = {value:.3f}")
    if len(codes) != 1:
        raise MeasurementError(f"the model calibrated to different codes {sorted(codes)}")
    print(f"cal_code = {codes.pop()}")


if __name__ == "__main__":
    sys.exit(bench_main(BENCH, convert))
