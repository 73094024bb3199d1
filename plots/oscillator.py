#!/usr/bin/env python3
"""Oscillator frequency against code"""

import csv
import sys
from pathlib import Path

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SWEEP = ROOT / "doc" / "oscillator_sweep.csv"
TRIALS = ROOT / "doc" / "calibration_trials.csv"
PICTURE = ROOT / "doc" / "oscillator_sweep.png"
CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
TARGET_MHZ = 2.0
# Eight periods counted in 32 MHz cycles
COUNT_MHZ = 8 * 32


def say(message):
    print(f"oscillator: {message}", flush=True)


def inverse(value):
    """Count from frequency in MHz and back, kept finite at the axis ends."""
    return COUNT_MHZ / np.maximum(value, 1e-3)


def read_csv(path):
    try:
        with open(path, newline="") as handle:
            handle.readline()
            return list(csv.DictReader(handle))
    except OSError as error:
        raise SystemExit(f"oscillator: cannot read {path}: {error}")


def main():
    sweep = read_csv(SWEEP)
    finals = {row["corner"]: int(row["final_code"]) for row in read_csv(TRIALS)}
    figure, axis = plt.subplots(figsize=(5.5, 3.8), dpi=100)

    # Plot each corner, leaving out codes that failed
    for corner in CORNERS:
        points = [(int(row["code"]), float(row[f"{corner}_mhz"])) for row in sweep if row[f"{corner}_mhz"]]
        if not points:
            raise SystemExit(f"oscillator: no frequencies for {corner} in {SWEEP}")
        axis.plot(*zip(*points), "o-", color=COLOURS[corner], markersize=4, label=corner)
        if corner in finals:
            axis.axvline(finals[corner], color=COLOURS[corner], linestyle=":", linewidth=1)

    # Mark the target, the calibrated codes and every code of the bank
    axis.axhline(TARGET_MHZ, color="black", linestyle="--", linewidth=0.8)
    axis.text(0.3, TARGET_MHZ + 0.03, "2 MHz, count 128", fontsize=8)
    axis.set_xlim(-0.5, 31.5)
    axis.set_xticks(range(0, 32, 4))
    axis.set_xticks(range(32), minor=True)
    axis.set_xlabel("Bank code (dotted: calibrated code of each corner)")
    axis.set_ylabel("Frequency (MHz)")
    counts = axis.secondary_yaxis("right", functions=(inverse, inverse))
    counts.set_yticks([80, 100, 128, 160, 200])
    counts.set_ylabel("Count over eight periods")
    axis.set_title("Oscillator on transistors, int1 extracted", fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    figure.savefig(PICTURE)
    plt.close(figure)
    say(f"wrote {PICTURE.relative_to(ROOT)} ({PICTURE.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
