#!/usr/bin/env python3
"""Crossed-corner runs of the block benches"""

import csv
import datetime
import json
import os
import re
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
RECORD = OUT / "run.json"
TARGET = 128
LIMIT_PERCENT = 2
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
    failures, outside = [], []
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

            # hold a figure to a locked limit that applies at other corners only, to state where it lies outside
            for row in group:
                if row["name"] not in locked_names or corner in row.get("corners", corners):
                    continue
                beyond = [number for number, _ in readings
                          if ("min" in row and number < row["min"]) or ("max" in row and number > row["max"])]
                if beyond:
                    bound = " and ".join(part for part in (f"at least {row['min']}" if "min" in row else "",
                                                           f"at most {row['max']}" if "max" in row else "") if part)
                    outside.append(f"{bench} at {corner}: {figure.split('.')[1]} = {value} {unit}, outside "
                                   f"{row['name']} ({bound} {unit}), which applies at {', '.join(elsewhere)} only")
    return lines, failures, outside


def searches(config, done):
    """The search of each system run: trials, final code and count, and whether it ended on a bank end."""
    lines = ["| Corner | Trials (code: count) | Final code | Final count | Off 128 | Bank end | cal_fail "
             "| Wrong decisions | bs faults |",
             "|---|---|---|---|---|---|---|---|---|"]
    ends = []
    for bench, corner in done:
        if bench != "system":
            continue
        log = OUT / bench / corner / "spec" / bench / corner / "command.log"
        text = log.read_text(errors="replace") if log.is_file() else ""
        printed = dict(re.findall(r"^(\w+) = (-?[0-9.]+)$", text, re.M))
        trials = re.findall(r"^trial\d+_code = (\d+)\ntrial\d+_count = (\d+)$", text, re.M)
        if "cal_code" not in printed or not trials:
            lines.append(f"| {corner} | no search in {log.relative_to(ROOT)} | | | | | | | |")
            continue
        code = int(printed["cal_code"])
        final = [int(count) for trial_code, count in trials if int(trial_code) == code]
        count = final[-1] if final else None
        off = f"{(count - TARGET) / TARGET * 100:+.2f}%" if count is not None else "no trial at the final code"
        end = code in (0, 31)
        if end:
            ends.append((corner, code, count))
        lines.append(f"| {corner} | {', '.join(f'{c}: {n}' for c, n in trials)} | {code} | {count} | {off} "
                     f"| {'yes' if end else 'no'} | {printed.get('cal_fail', 'not printed')} "
                     f"| {printed.get('wrong_decisions', 'not printed')} | {printed.get('bs_faults', 'not printed')} |")
    return lines, ends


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


def write_doc(config, lines, failures, outside, search, ends, notes, record):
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
        "is judged under mismatch at tt. signoff names a run schematic when any block in it is a schematic. In "
        "every bench that holds int1 it is its extraction, folded as for the locked corners, and the other "
        "blocks are schematics.",
        "",
        *corner_lines,
        "",
        "## Results",
        "",
        f"Run of {record['day']} on commit {record['commit']} by `make crossed`, at most {record['parallel']} "
        "simulations at a time. The last column names the netlist that each figure comes from.",
        "",
        *lines,
        "",
        "## Searches",
        "",
        "The calibration search of the system bench at each corner, as its counter saw it, and the checks of "
        "its conversion's quantizer decisions and bs edges. A search that ends "
        f"on code 0 or 31 with its final count more than {LIMIT_PERCENT}% from {TARGET} raises cal_limit, "
        "because the RC product then lies beyond the bank.",
        "",
        *search,
        "",
        *([f"Searches that end on a bank end: "
           + ", ".join(f"{corner} on code {code} with a final count of {count}" for corner, code, count in ends)
           + "."] if ends else ["No search ends on a bank end."]),
        "",
        "## Failures",
        "",
        *failure_lines,
        "",
        "## Outside a limit that applies at other corners",
        "",
        "These figures lie outside a limit of the specification that is locked to other corners, so no row fails "
        "on them here.",
        "",
        *([f"- {entry}" for entry in outside] or ["- none"]),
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
    arguments = sys.argv[1:]

    # --report rewrites the record from the runs already in build/crossed, which run.json names
    if arguments[:1] == ["--report"]:
        if not RECORD.is_file():
            say(f"no {RECORD.relative_to(ROOT)}, so there is no run to report")
            return 1
        record = json.loads(RECORD.read_text())
        selected = set(record["selected"])
        work = [job for job in jobs(config) if job[0] in selected]
        done = [job for job in work if (OUT / job[0] / job[1]).is_dir()]
        say(f"reporting {len(done)} runs of commit {record['commit']}")
    else:
        selected = set(arguments) or {bench["name"] for bench in config["bench"]}
        work = [job for job in jobs(config) if job[0] in selected]
        OUT.mkdir(parents=True, exist_ok=True)
        record = {"day": datetime.date.today().isoformat(), "commit": commit(), "parallel": PARALLEL,
                  "selected": sorted(selected)}
        RECORD.write_text(json.dumps(record, indent=1) + "\n")
        say(f"{len(work)} runs, {PARALLEL} at a time")

        # run PARALLEL simulations at a time
        with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
            done = list(pool.map(simulate, work))

    # write the record, failures included
    lines, failures, outside = table(config, locked_names, done)
    search, ends = searches(config, done)
    write_doc(config, lines, failures, outside, search, ends, skipped(config, set(done), selected), record)
    say(f"wrote {DOC.relative_to(ROOT)} with {len(failures)} failures and {len(outside)} figures outside "
        "limits of other corners")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
