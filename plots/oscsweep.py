#!/usr/bin/env python3
"""Oscillator frequency against code"""

import argparse
import csv
import datetime
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "plots/plots.toml"
OUT = ROOT / "build" / "plots" / "oscillator"
CORNERS = ("tt", "ss_cold", "ff_hot")
TABLE = ROOT / "doc" / "oscillator_sweep.csv"
RECORD = ROOT / "doc" / "oscillator_sweep.md"


def say(message):
    print(f"oscsweep: {message}", flush=True)


def simulate(corner):
    out = OUT / corner
    out.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", CONFIG, "oscillator", "--corner", corner, "-j", "1", "--out", str(out)]
    say(f"running {corner}")
    with open(OUT / f"{corner}.log", "w") as log:
        process = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)

        # Wait on this child alone so its CPU time and its simulators' are its own
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    minutes = (usage.ru_utime + usage.ru_stime) / 60
    say(f"finished {corner} (exit {process.returncode}, {minutes:.1f} CPU-minutes)")
    return corner, process.returncode, minutes


def read_values(corner):
    """Frequency by code from signoff's values of one corner."""
    frequencies = {}
    path = OUT / corner / "spec" / "values.csv"
    try:
        with open(path, newline="") as handle:
            for entry in csv.DictReader(handle):
                if entry["row"] != "osc_frequency":
                    continue
                where = dict(part.split("=") for part in entry["where"].split()[1:])
                frequencies[int(float(where["code"]))] = float(entry["value"])
    except (OSError, KeyError, ValueError) as error:
        say(f"no readable values for {corner}: {error}")
    return frequencies


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return result.stdout.strip() + (" with uncommitted changes" if dirty else "")


def write_record(results, frequencies, codes, day, revision):
    with open(TABLE, "w", newline="") as handle:
        handle.write(f"# written by plots/oscsweep.py (make oscsweep) on {day} at commit {revision}, "
                     "int1 extracted, relax and bias schematic\n")
        writer = csv.writer(handle)
        writer.writerow(["code", *(f"{corner}_mhz" for corner in CORNERS)])
        for code in codes:
            writer.writerow([code, *(f"{frequencies[corner][code]:.4f}" if code in frequencies[corner] else ""
                                     for corner in CORNERS)])

    header = "| Code | " + " | ".join(f"{corner} (MHz)" for corner in CORNERS) + " |"
    lines = [header, "|---" * (len(CORNERS) + 1) + "|"]
    for code in codes:
        cells = [f"{frequencies[corner][code]:.4f}" if code in frequencies[corner] else "failed"
                 for corner in CORNERS]
        lines.append(f"| {code} | " + " | ".join(cells) + " |")
    run_lines = ["| Corner | Exit | CPU minutes |", "|---|---|---|"]
    run_lines += [f"| {corner} | {code} | {minutes:.1f} |" for corner, code, minutes in results]
    text = "\n".join([
        "# Oscillator frequency against code",
        "",
        "This file and doc/oscillator_sweep.csv are written by plots/oscsweep.py, which `make oscsweep` runs. "
        "Do not edit them by hand.",
        "",
        "The oscillator runs alone on its own bias cell at a fixed code, starting from the operating point, "
        "and its frequency is timed over eight periods from the seventh rising edge, as in the supply "
        "testbench. The deck is plots/oscillator.sp, run through `signoff sim plots/plots.toml oscillator "
        "--corner CORNER`, which simulates the extracted int1 inside the oscillator and the relax and bias "
        "cells as schematics. The calibration counts 128 cycles of 32 MHz at 2 MHz.",
        "",
        f"Run of {day} at commit {revision}, one simulation per code and at most two at a time.",
        "",
        *lines,
        "",
        *run_lines,
        "",
    ])
    RECORD.write_text(text)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("-j", "--jobs", type=int, default=2, help="corners run side by side")
    arguments = parser.parse_args()
    OUT.mkdir(parents=True, exist_ok=True)
    day = datetime.date.today().isoformat()
    revision = commit()

    # Run the corners, at most two simulations at a time
    with ThreadPoolExecutor(max_workers=min(arguments.jobs, 2)) as pool:
        results = list(pool.map(simulate, CORNERS))

    # Record every corner, failures included
    frequencies = {corner: read_values(corner) for corner in CORNERS}
    rows = tomllib.loads((ROOT / CONFIG).read_text())["spec"]
    codes = next(row["at"]["code"] for row in rows if row["name"] == "osc_frequency")
    write_record(results, frequencies, codes, day, revision)
    say(f"wrote {RECORD.relative_to(ROOT)} and {TABLE.relative_to(ROOT)}")
    failed = [corner for corner, code, _ in results
              if code != 0 or any(value not in frequencies[corner] for value in codes)]
    if failed:
        say(f"failed at {', '.join(failed)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
