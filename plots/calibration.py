#!/usr/bin/env python3
"""Calibration search trajectory"""

import csv
import datetime
import json
import re
import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "doc" / "calibration_trials.csv"
PICTURE = ROOT / "doc" / "calibration.png"
CORNERS = ("tt", "ss_cold", "ff_hot")
TARGET = 128
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


def say(message):
    print(f"calibration: {message}", flush=True)


def run_name(report):
    """Commit and date of the run that wrote report, from the checkout it sits in."""
    project = report.resolve().parents[3]
    result = subprocess.run(["git", "-C", str(project), "rev-parse", "--short", "HEAD"],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"calibration: {project} is not a git checkout, so the run cannot be named")
    day = datetime.date.fromtimestamp(report.stat().st_mtime).isoformat()
    return f"signoff run signoff/modulator.toml of commit {result.stdout.strip()} on {day}"


def read_run(report):
    """Trials of the system bench at each corner, from the logs beside report.json."""
    if json.loads(report.read_text()).get("name") != "modulator":
        raise SystemExit(f"calibration: {report} is not a report of signoff/modulator.toml")
    trials = []
    for corner in CORNERS:
        log = report.parent / "spec" / "system" / corner / "command.log"
        try:
            text = log.read_text()
        except OSError as error:
            raise SystemExit(f"calibration: cannot read {log}: {error}")
        codes = dict(re.findall(r"^trial(\d+)_code = (\d+)$", text, re.M))
        counts = dict(re.findall(r"^trial(\d+)_count = (\d+)$", text, re.M))
        final = re.search(r"^cal_code = (\d+)$", text, re.M)
        if not codes or codes.keys() != counts.keys() or not final:
            raise SystemExit(f"calibration: {log} holds no complete search")
        for number in sorted(codes, key=int):
            trials.append((corner, int(number), int(codes[number]), int(counts[number]), int(final.group(1))))
        say(f"{corner}: {len(codes)} trials, final code {final.group(1)}")
    return trials


def write_table(trials, name):
    with open(TABLE, "w", newline="") as handle:
        handle.write(f"# written by plots/calibration.py from the system bench logs of {name}, "
                     "int1 extracted, other blocks schematic\n")
        writer = csv.writer(handle)
        writer.writerow(["corner", "trial", "code", "count", "final_code"])
        writer.writerows(trials)
    say(f"wrote {TABLE.relative_to(ROOT)}")


def read_table():
    with open(TABLE, newline="") as handle:
        handle.readline()
        return list(csv.DictReader(handle))


def plot(rows):
    figure, (code_axis, count_axis) = plt.subplots(2, 1, sharex=True, figsize=(5.5, 4.6), dpi=100)
    for corner in CORNERS:
        mine = [row for row in rows if row["corner"] == corner]
        if not mine:
            raise SystemExit(f"calibration: no trials for {corner} in {TABLE}")
        numbers = [int(row["trial"]) for row in mine]
        final = int(mine[0]["final_code"])
        code_axis.plot(numbers, [int(row["code"]) for row in mine], "o-", color=COLOURS[corner])
        count_axis.plot(numbers, [int(row["count"]) for row in mine], "o-", color=COLOURS[corner],
                        label=f"{corner}, final code {final}")

    # Label the axes and the target count
    code_axis.set_title("SAR search on transistors, int1 extracted", fontsize=10)
    code_axis.set_ylabel("Code")
    code_axis.set_ylim(-1, 32)
    code_axis.set_yticks(range(0, 33, 4))
    count_axis.axhline(TARGET, color="black", linewidth=0.8, linestyle="--")
    count_axis.text(0.85, TARGET + 1.5, "128 (2 MHz)", fontsize=8)
    count_axis.set_ylabel("Count of 32 MHz cycles")
    count_axis.legend(fontsize=8, loc="upper right")
    count_axis.set_xlabel("Trial")
    count_axis.set_xticks(range(1, max(int(row["trial"]) for row in rows) + 1))
    for axis in (code_axis, count_axis):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(PICTURE)
    plt.close(figure)
    say(f"wrote {PICTURE.relative_to(ROOT)} ({PICTURE.stat().st_size // 1024} kB)")


def main():
    # Refresh the table from a run when its report is given
    if len(sys.argv) > 1:
        report = Path(sys.argv[1])
        if not report.is_file():
            raise SystemExit(f"calibration: no report at {report}")
        write_table(read_run(report), run_name(report))
    rows = read_table()
    plot(rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
