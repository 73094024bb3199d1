#!/usr/bin/env python3
"""Model spectrum and SNDR against input level"""

import csv
import datetime
import re
import resource
import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "plots"))

from measure import MeasurementError  # noqa: E402
from measure.spectrum import bipolar, coherent_frequency, read_bits, sndr_db  # noqa: E402
from spectrum import plot, read_packed, write_bits, SAMPLE_RATE, BAND  # noqa: E402

MODEL = ROOT / "build" / "model" / "Vmodulator_tb"
BITS = ROOT / "doc" / "model_spectrum_bits.txt"
SPECTRUM = ROOT / "doc" / "model_spectrum.png"
TABLE = ROOT / "doc" / "model_sndr.csv"
SWEEP = ROOT / "doc" / "model_sndr.png"
SPECTRUM_CYCLES = 65536
SWEEP_CYCLES = 16384
WANTED_HZ = 50e3
LEVEL_DBFS = -6.0
LEVELS = [-80, -70, -60, -50, -40, -30, -20, -15, -10, -6, -4, -2, -1, 0]
SPAN = 1.0
R_SOURCE = 500
R_IN = 20e3
TITLE = "Model at its design parameters"


def say(message):
    print(f"model plots: {message}", flush=True)


def revision():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + ("-dirty" if dirty else "")


def convert(work, level, cycles, hertz):
    """Calibrate and convert a sine at level dBFS at the pins; the bits and the calibrated code."""
    bits_file = work / f"bits_{level}.txt"
    amplitude = SPAN / 2 * 10 ** (level / 20) * (1 + R_SOURCE / R_IN)
    command = [str(MODEL), f"+cycles={cycles}", f"+amplitude_v={amplitude}", f"+frequency_hz={hertz}",
               f"+bits_file={bits_file}"]
    result = subprocess.run(command, capture_output=True, text=True)
    code = re.search(r"^cal_code = (\d+)$", result.stdout, re.M)
    if result.returncode != 0 or "bits written" not in result.stdout or not code:
        raise MeasurementError(f"the model failed at {level} dBFS:\n{result.stdout}{result.stderr}")
    return read_bits(bits_file, cycles), int(code.group(1))


def simulate():
    if not MODEL.exists():
        raise SystemExit(f"model plots: no model build at {MODEL}, run make model")
    name = f"make modelplots on {datetime.date.today().isoformat()} at commit {revision()}"
    rows = []
    with tempfile.TemporaryDirectory() as folder:
        work = Path(folder)

        # Spectrum at -6 dBFS over the long record
        hertz = coherent_frequency(SAMPLE_RATE, SPECTRUM_CYCLES, WANTED_HZ)
        bits, code = convert(work, LEVEL_DBFS, SPECTRUM_CYCLES, hertz)
        sndr = sndr_db(bipolar(bits), SAMPLE_RATE, BAND, hertz)
        say(f"{LEVEL_DBFS} dBFS over {SPECTRUM_CYCLES} cycles at code {code}: SNDR {sndr:.2f} dB")
        write_bits(BITS, bits, f"model bitstream of {name}, written by plots/model.py, calibrated code {code}",
                   hertz, LEVEL_DBFS)

        # SNDR against level over the shorter record
        hertz = coherent_frequency(SAMPLE_RATE, SWEEP_CYCLES, WANTED_HZ)
        for level in LEVELS:
            try:
                bits, code = convert(work, level, SWEEP_CYCLES, hertz)
                sndr = f"{sndr_db(bipolar(bits), SAMPLE_RATE, BAND, hertz):.2f}"
            except MeasurementError as error:
                say(f"failed at {level} dBFS: {error}")
                sndr, code = "failed", ""
            say(f"{level} dBFS: SNDR {sndr} dB, code {code}")
            rows.append([level, sndr, code])

    with open(TABLE, "w", newline="") as handle:
        handle.write(f"# written by plots/model.py from {name}, {SWEEP_CYCLES} cycles at {hertz:.4f} Hz "
                     f"each, model at its design parameters\n")
        writer = csv.writer(handle)
        writer.writerow(["level_dbfs", "sndr_db", "cal_code"])
        writer.writerows(rows)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    say(f"wrote {TABLE.relative_to(ROOT)}, {(usage.ru_utime + usage.ru_stime) / 60:.1f} CPU-minutes in the model")
    return any(row[1] == "failed" for row in rows)


def plot_sweep():
    with open(TABLE, newline="") as handle:
        handle.readline()
        rows = [row for row in csv.DictReader(handle) if row["sndr_db"] != "failed"]
    if not rows:
        raise SystemExit(f"model plots: no SNDR in {TABLE}")
    levels = [float(row["level_dbfs"]) for row in rows]
    figures = [float(row["sndr_db"]) for row in rows]

    figure, axis = plt.subplots(figsize=(5.5, 3.8), dpi=100)
    axis.plot(levels, figures, "o-", color="tab:blue", markersize=4)
    axis.axhline(62, color="black", linestyle="--", linewidth=0.8)
    axis.axvline(LEVEL_DBFS, color="grey", linestyle=":", linewidth=0.8)
    axis.text(-80, 63.5, "62 dB at -6 dBFS", fontsize=8)
    axis.set_xlabel("Input level at the pins (dBFS)")
    axis.set_ylabel("SNDR in 250 kHz (dB)")
    axis.set_title(f"{TITLE}, {SWEEP_CYCLES} cycles a level", fontsize=10)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(SWEEP)
    plt.close(figure)
    say(f"wrote {SWEEP.relative_to(ROOT)} ({SWEEP.stat().st_size // 1024} kB)")


def main():
    failed = simulate() if "--simulate" in sys.argv[1:] else False

    # Redraw both pictures from the recorded data
    bits, hertz, _ = read_packed(BITS)
    plot(SPECTRUM, bits, hertz, sndr_db(bipolar(bits), SAMPLE_RATE, BAND, hertz), TITLE)
    plot_sweep()
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
