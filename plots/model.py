#!/usr/bin/env python3
"""Model spectrum and SNDR against input level"""

import csv
import datetime
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "plots"))

from measure import MeasurementError  # noqa: E402
from measure.spectrum import bipolar, read_bits, sndr_db  # noqa: E402
from spectrum import figures, plot, read_packed, write_bits, SAMPLE_RATE, BAND  # noqa: E402

BITS = ROOT / "build" / "plots" / "model_spectrum_bits.txt"
SPECTRUM = ROOT / "doc" / "model_spectrum.png"
TABLE = ROOT / "doc" / "model_sndr.csv"
SWEEP = ROOT / "doc" / "model_sndr.png"
RUN = Path("spec") / "model" / "tt"
COMMAND = "make modelplots (signoff sim plots/plots.toml model --corner tt)"
LEVEL_DBFS = -6.0
TITLE = "Model with the blocks' tt parameters"


def say(message):
    print(f"model plots: {message}", flush=True)


def record(out):
    """Keep the sweep of a run of the model bench in doc/ and its bits in the build folder."""
    folder = out / RUN
    commit_file = out.with_suffix(".commit")
    commit = commit_file.read_text().strip() if commit_file.is_file() else "unknown"
    try:
        log = folder / "command.log"
        day = datetime.datetime.fromtimestamp(log.stat().st_mtime, datetime.timezone.utc).strftime("%Y-%m-%d")
        values = figures(log.read_text(errors="replace"))
        bits = read_bits(folder / "spectrum_bits.txt")
        with open(folder / "levels.csv", newline="") as handle:
            rows = list(csv.DictReader(handle))
        hertz, code = values["spectrum_hz"], int(values["cal_code"])
    except (MeasurementError, KeyError, OSError, ValueError) as error:
        raise SystemExit(f"model plots: no complete run in {folder}: {error}")
    name = f"{COMMAND} on {day} at commit {commit}"
    write_bits(BITS, bits, f"model bitstream of {name}, written by plots/model.py, calibrated code {code}",
               hertz, LEVEL_DBFS)
    with open(TABLE, "w", newline="") as handle:
        handle.write(f"# written by plots/model.py from {name}, sine at {values['sweep_hz']:.4f} Hz "
                     f"over {int(values['sweep_cycles'])} cycles at each level, "
                     "model with the parameters of the blocks at tt\n")
        writer = csv.DictWriter(handle, fieldnames=["level_dbfs", "sndr_db", "cal_code"])
        writer.writeheader()
        writer.writerows(rows)
    say(f"wrote {TABLE.relative_to(ROOT)}")


def plot_sweep():
    with open(TABLE, newline="") as handle:
        handle.readline()
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"model plots: no SNDR in {TABLE}")
    levels = [float(row["level_dbfs"]) for row in rows]
    values = [float(row["sndr_db"]) for row in rows]

    figure, axis = plt.subplots(figsize=(5.5, 3.8), dpi=100)
    axis.plot(levels, values, "o-", color="tab:blue", markersize=4)
    axis.axhline(62, color="black", linestyle="--", linewidth=0.8)
    axis.axvline(LEVEL_DBFS, color="grey", linestyle=":", linewidth=0.8)
    axis.text(-80, 63.5, "62 dB at -6 dBFS", fontsize=8)
    axis.set_xlabel("Input level at the pins (dBFS)")
    axis.set_ylabel("SNDR in 250 kHz (dB)")
    axis.set_title(TITLE, fontsize=10)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(SWEEP)
    plt.close(figure)
    say(f"wrote {SWEEP.relative_to(ROOT)} ({SWEEP.stat().st_size // 1024} kB)")


def main():
    if len(sys.argv) > 1:
        record(Path(sys.argv[1]))

    # Redraw the spectrum from the build folder and the sweep from doc/
    if BITS.is_file():
        bits, hertz, _ = read_packed(BITS)
        plot(SPECTRUM, bits, hertz, sndr_db(bipolar(bits), SAMPLE_RATE, BAND, hertz), TITLE)
    else:
        say(f"no bitstream in {BITS.relative_to(ROOT)}, so {SPECTRUM.relative_to(ROOT)} is left; "
            "`make modelplots` remakes both")
    plot_sweep()
    return 0


if __name__ == "__main__":
    sys.exit(main())
