#!/usr/bin/env python3
"""Integration step check of the modulator model"""

import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasurementError  # noqa: E402
from measure.spectrum import bipolar, coherent_frequency, read_bits, sndr_db  # noqa: E402

MODEL = ROOT / "build" / "model" / "Vmodulator_tb"
RATE = 32e6
CYCLES = 65536
BAND = 250e3
STEPS_NS = (0.5, 0.25)
LIMIT_DB = 0.5

# Sine at -6 dBFS at the pins, behind the 500 Ohm source and the 20 kOhm R_in
AMPLITUDE = 0.25 * (1 + 500 / 20e3)


def convert(work, step_ns, signal_hz):
    bits_file = work / f"bits_{step_ns}.txt"
    command = [str(MODEL), f"+step_ns={step_ns}", f"+cycles={CYCLES}", f"+amplitude_v={AMPLITUDE}",
               f"+frequency_hz={signal_hz}", f"+bits_file={bits_file}"]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or "bits written" not in result.stdout:
        raise MeasurementError(f"the model failed at a step of {step_ns} ns:\n{result.stdout}{result.stderr}")
    return sndr_db(bipolar(read_bits(bits_file, CYCLES)), RATE, BAND, signal_hz)


def main():
    if not MODEL.exists():
        print(f"model-step: no model build at {MODEL}, run make model")
        return 1
    signal_hz = coherent_frequency(RATE, CYCLES, 50e3)
    figures = {}
    with tempfile.TemporaryDirectory() as folder:
        for step_ns in STEPS_NS:
            try:
                figures[step_ns] = convert(Path(folder), step_ns, signal_hz)
            except MeasurementError as error:
                print(f"model-step: {error}")
                return 1
            print(f"model-step: step {step_ns} ns, SNDR {figures[step_ns]:.2f} dB", flush=True)
    change = figures[STEPS_NS[1]] - figures[STEPS_NS[0]]
    verdict = "pass" if abs(change) < LIMIT_DB else "fail"
    print(f"model-step: halving the step moves SNDR by {change:+.2f} dB, limit {LIMIT_DB} dB: {verdict}")
    return 0 if verdict == "pass" else 1


if __name__ == "__main__":
    sys.exit(main())
