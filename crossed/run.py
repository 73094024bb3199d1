#!/usr/bin/env python3
"""Crossed-corner runs of the block benches"""

import csv
import datetime
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossed/crossed.toml"
LOCKED = ROOT / "signoff" / "modulator.limits.toml"
OUT = ROOT / "build" / "crossed"
DOC = ROOT / "doc" / "crossed.md"
# Simulations at a time, two unless CROSSED_PARALLEL sets it (each is one ngspice thread)
PARALLEL = int(os.environ.get("CROSSED_PARALLEL", "2"))

BLOCKS = {
    "opamp": "int1 and its ota",
    "stability": "int1, int2 and bias",
    "psrr": "int1",
    "supply": "relax and oscillator",
    "startup": "bias and oscillator",
    "comparator": "comparator",
    "dac": "dac",
    "system": "whole circuit, calibrating",
}


def say(message):
    print(f"crossed: {message}", flush=True)


def bench_of(row):
    return row["figure"].split(".")[0]


def jobs(config):
    corners = [corner["name"] for corner in config["corner"]]
    wanted = {}
    for row in config["spec"]:
        wanted.setdefault(bench_of(row), set()).update(row.get("corners", corners))
    return [(bench["name"], corner) for bench in config["bench"] for corner in corners
            if corner in wanted.get(bench["name"], ())]


def simulate(job):
    bench, corner = job
    out = OUT / bench / corner
    out.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", str(out)]
    say(f"running {bench} at {corner}")
    with open(OUT / f"{bench}.{corner}.log", "w") as log:
        result = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    say(f"finished {bench} at {corner} (exit {result.returncode})")
    return job


def read_run(out):
    """Values of each row and the status signoff gave it, by row name and by row text."""
    values, statuses = {}, {}
    try:
        with open(out / "spec" / "values.csv", newline="") as handle:
            for entry in csv.DictReader(handle):
                values.setdefault(entry["row"], []).append((float(entry["value"]), entry["netlist"]))
        lines = (out / "spec" / "table.md").read_text().splitlines()
    except (OSError, KeyError, ValueError) as error:
        say(f"no readable result in {out}: {error}")
        return values, statuses
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 8:
            statuses[cells[0]] = cells[7]
    return values, statuses


def show(readings):
    numbers = sorted(value for value, _ in readings)
    if len(numbers) == 1:
        return f"{numbers[0]:.4g}"
    return f"{numbers[0]:.4g} to {numbers[-1]:.4g} ({len(numbers)} values)"


def table(config, locked_names, done):
    corners = [corner["name"] for corner in config["corner"]]
    lines = ["| Block | Bench | Corner | Figure | Value | Unit | Works | Specification's row | Netlist |",
             "|---|---|---|---|---|---|---|---|---|"]
    failures = []
    for bench, corner in done:
        values, statuses = read_run(OUT / bench / corner)
        rows = [row for row in config["spec"] if bench_of(row) == bench]
        figures = list(dict.fromkeys(row["figure"] for row in rows))
        for figure in figures:
            group = [row for row in rows if row["figure"] == figure]
            readings = next((values[row["name"]] for row in group if row["name"] in values), [])
            status = {row["name"]: statuses.get(row["about"], "no result") for row in group}

            # judge working by the project's own limited rows, else by a printed figure
            own = [row for row in group if row["name"] not in locked_names and ("min" in row or "max" in row)]
            if own:
                works = all(status[row["name"]].startswith("met") for row in own)
            else:
                works = bool(readings)

            # take the specification's row only where it applies
            applying = [row for row in group if row["name"] in locked_names
                        and corner in row.get("corners", corners)]
            elsewhere = sorted({corner for row in group if row["name"] in locked_names
                                for corner in row.get("corners", corners)})
            if applying:
                specification = "; ".join(f"{row['name']}: {status[row['name']]}" for row in applying)
            elif elsewhere:
                specification = f"applies at {', '.join(elsewhere)} only"
            else:
                specification = "none"

            unit = group[0].get("unit", "")
            netlist = ", ".join(sorted({name for _, name in readings})) or "none"
            value = show(readings) if readings else "not printed"
            lines.append(f"| {BLOCKS.get(bench, bench)} | {bench} | {corner} | {figure.split('.')[1]} | {value} "
                         f"| {unit} | {'yes' if works else 'no'} | {specification} | {netlist} |")
            if not works or any(not status[row["name"]].startswith("met") for row in applying):
                failures.append(f"{bench} at {corner}: {figure.split('.')[1]} = {value} {unit}, "
                                f"works {'yes' if works else 'no'}, {specification}")
    return lines, failures


def skipped(config, done, selected):
    corners = [corner["name"] for corner in config["corner"]]
    notes = []
    for bench in config["bench"]:
        missing = [corner for corner in corners if (bench["name"], corner) not in done]
        if not missing:
            continue
        if bench["name"] not in selected:
            notes.append(f"- {bench['name']} was not selected in this run.")
            continue
        reasons = sorted({row["reason"] for row in config["spec"]
                          if bench_of(row) == bench["name"] and "corners" in row})
        notes.append(f"- {bench['name']} is not run at {', '.join(missing)}, because {'; '.join(reasons)}.")
    return notes


def commit():
    """The commit that was run, marked when the work tree differs from it"""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        return "unknown (no git repository)"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + (" with local changes" if dirty else "")


def write_doc(config, lines, failures, notes, day):
    corner_lines = ["| Corner | Process | Supply (V) | Temperature (C) | Resistors and capacitors |",
                    "|---|---|---|---|---|"]
    for corner in config["corner"]:
        corner_lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {corner['temp']} "
                            f"| {corner['res']} |")
    failure_lines = [f"- {failure}" for failure in failures] or ["- none"]
    text = "\n".join([
        "# Crossed corners",
        "",
        "This file is written by crossed/run.py, which `make crossed` runs. Do not edit it by hand.",
        "",
        "The locked corners pair slow transistors with cold and fast transistors with hot. The crossed corners "
        "below take the other pairings that the specification's ranges allow, and each block's shortest bench "
        "runs once at each of them through `signoff sim` with the configuration crossed/crossed.toml, which CI "
        "does not run. Every status below is signoff's own. A figure works when the bench printed it and, where "
        "the configuration holds it to a limit of the project's own (the comparator and the dac), when signoff "
        "found that row met. The specification's row is shown only at the corners where it applies. The psrr bench runs one sample without mismatch, "
        "so its figure only shows that int1 holds its operating point there, and the specification's row on it "
        "is judged under mismatch at tt.",
        "",
        *corner_lines,
        "",
        "## Results",
        "",
        f"Run of {day} on commit {commit()} by `make crossed`, at most {PARALLEL} simulations at a time. The last column names the netlist "
        "that each figure comes from.",
        "",
        *lines,
        "",
        "## Failures",
        "",
        *failure_lines,
        "",
        "## Not run",
        "",
        *(notes or ["- every bench ran at every crossed corner"]),
        "",
    ])
    DOC.write_text(text)


def main():
    config = tomllib.loads((ROOT / CONFIG).read_text())
    locked_names = {row["name"] for row in tomllib.loads(LOCKED.read_text())["spec"]}
    selected = set(sys.argv[1:]) or {bench["name"] for bench in config["bench"]}
    work = [job for job in jobs(config) if job[0] in selected]
    OUT.mkdir(parents=True, exist_ok=True)
    day = datetime.date.today().isoformat()
    say(f"{len(work)} runs, {PARALLEL} at a time")

    # run PARALLEL simulations at a time
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        done = list(pool.map(simulate, work))

    # write the record, failures included
    lines, failures = table(config, locked_names, done)
    write_doc(config, lines, failures, skipped(config, set(done), selected), day)
    say(f"wrote {DOC.relative_to(ROOT)} with {len(failures)} failures")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
