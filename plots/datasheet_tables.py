#!/usr/bin/env python3
"""Datasheet tables from a signoff run"""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DATASHEET = ROOT / "doc" / "datasheet.md"
LIMITS = ROOT / "signoff" / "modulator.limits.toml"
OWN = ROOT / "signoff" / "modulator.toml"
CORNERS = ["tt", "ss_cold", "ff_hot"]
BANDWIDTH = 250e3

TRANSISTORS = "int1 extracted, other blocks schematic"
NETLISTS = {
    "sndr": "model, parameters from block runs (int1 extracted, other blocks schematic)",
    "sndr_stretch": "model, parameters from block runs (int1 extracted, other blocks schematic)",
    "model_agreement": "model against transistors (int1 extracted, other blocks schematic)",
    "model_shaping": "model without noise against transistors (int1 extracted, other blocks schematic)",
    "logic_bench": "RTL and oscillator model in Icarus",
    "logic_reset": "RTL in Icarus",
    "flow_slack": "routed controller, sky130_fd_sc_hd",
    "flow_violations": "routed controller, sky130_fd_sc_hd",
    "int1_psrr": "int1 extracted, its loads schematic",
    "int1_gain": "int1 extracted, its loads schematic",
    "int1_ugb": "int1 extracted, its loads schematic",
    "int1_ugb_layout": "int1, Magic's own extraction",
}

# Conditions of a row that its name leaves out
CONDITIONS = {
    "int1_psrr": "dac attached, its two bit states averaged (zero input)",
}


def say(message):
    print(f"datasheet_tables: {message}", flush=True)


def read_values(path):
    """Values of each row at each corner, in the order signoff wrote them."""
    if not path.is_file():
        raise SystemExit(f"datasheet_tables: missing {path}")
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            where = record["where"]
            corner = where.split()[0].rstrip(",")
            values.setdefault(record["row"], {}).setdefault(corner, []).append((where, float(record["value"])))
    return values


def read_figures(log):
    """Every 'name = number' line of a bench's log, in order."""
    if not log.is_file():
        raise SystemExit(f"datasheet_tables: missing {log}")
    figures = []
    for line in log.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"(\w+) = (-?[0-9.]+(?:e[-+]?\d+)?)", line.strip())
        if match:
            figures.append((match.group(1), float(match.group(2))))
    return figures


def figure(figures, name, index=0):
    found = [value for key, value in figures if key == name]
    if len(found) <= index:
        raise SystemExit(f"datasheet_tables: no figure {name} (#{index + 1}) in a bench log")
    return found[index]


def number(value):
    return f"{value:.4g}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']}")
    if "max" in row:
        parts.append(f"at most {row['max']}")
    return ", ".join(parts) if parts else "no limit"


def cell(entries):
    """One corner of a row: its value, or the span of its values and how many there are."""
    if not entries:
        return ""
    numbers = [value for _, value in entries]
    label = entries[0][0]
    statistic = label.split(",", 1)[1].strip() if "," in label else ""
    if len(numbers) == 1:
        return number(numbers[0]) + (f" ({statistic})" if statistic else "")
    count = f"{len(numbers)} values" + (f", each the {statistic}" if statistic else "")
    return f"{number(min(numbers))} to {number(max(numbers))} ({count})"


def supply_codes(run):
    """The codes at which the supply bench timed the oscillator, as a condition of its row."""
    codes = [int(figure(read_figures(run / "modulator" / "spec" / "supply" / corner / "run.log"), "cal_code"))
             for corner in CORNERS]
    return (f"at code 14 and at the calibrated code ({codes[0]}, {codes[1]} and {codes[2]} at tt, ss_cold and ff_hot), "
            "the worse of the two")


def rows_table(run):
    limits = tomllib.loads(LIMITS.read_text())["spec"] + tomllib.loads(OWN.read_text()).get("spec", [])
    conditions = dict(CONDITIONS, osc_supply=supply_codes(run))
    values = read_values(run / "modulator" / "spec" / "values.csv")
    int1 = read_values(run / "int1" / "spec" / "values.csv")
    lines = ["| Row | Limit | Unit | tt | ss_cold | ff_hot | Netlists |", "|---|---|---|---|---|---|---|"]
    for row in limits:
        name = row["name"]
        found = values.get(name, {})
        stretch = row.get("stretch") and "stretch" not in row["about"]
        about = row["about"] + (f", {conditions[name]}" if name in conditions else "") + (" (stretch)" if stretch else "")
        corners = [cell(found.get(corner, [])) for corner in CORNERS]
        if not any(corners):
            corners = ["not measured"] + [""] * (len(CORNERS) - 1)
        lines.append(f"| {about} | {limit_text(row)} | {row.get('unit', '')} | " + " | ".join(corners)
                     + f" | {NETLISTS.get(name, TRANSISTORS)} |")
    ugb = int1.get("int1_ugb", {})
    lines.append("| First-integrator opamp unity-gain bandwidth, slow and cold at 1.62 V, on Magic's own extraction "
                 "(signoff/int1.toml) | at least 64 | MHz | " + " | ".join(cell(ugb.get(c, [])) for c in CORNERS)
                 + f" | {NETLISTS['int1_ugb_layout']} |")
    return lines


def calibration_table(run):
    lines = ["| Corner | Code | Trials (code: count) | Time to eoc | Frequency error, code 14 | Frequency error, calibrated "
             "| RC error of int1 and int2, code 14 | RC error of int1 and int2, calibrated |",
             "|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        figures = read_figures(run / "modulator" / "spec" / "system" / corner / "command.log")
        code = int(figure(figures, "cal_code"))
        trials = []
        index = 1
        while any(key == f"trial{index}_code" for key, _ in figures):
            trials.append(f"{int(figure(figures, f'trial{index}_code'))}: {int(figure(figures, f'trial{index}_count'))}")
            index += 1
        calibrated = [figure(figures, "rc_error_pct", i) for i in range(2)]
        nominal = [figure(figures, "rc_uncal_pct", i) for i in range(2)]
        lines.append(f"| {corner} | {code} | {', '.join(trials)} | {figure(figures, 'cal_time_us'):.1f} us "
                     f"| {figure(figures, 'freq_uncal_pct'):+.2f}% | {figure(figures, 'freq_error_pct'):+.2f}% "
                     f"| {nominal[0]:+.2f}%, {nominal[1]:+.2f}% | {calibrated[0]:+.2f}%, {calibrated[1]:+.2f}% |")
    return lines


def model_table(run):
    names = [("sndr_db", "SNDR at -6 dBFS", "dB"), ("sndr_late_db", "SNDR with 3 ns more loop delay", "dB"),
             ("sndr_early_db", "SNDR with 3 ns less loop delay", "dB"), ("sndr_m3dbfs_db", "SNDR at -3 dBFS", "dB"),
             ("cal_code", "Code found by the model's own calibration", ""),
             ("noise_uv", "Input-referred noise of the loop filter in band, estimate from .noise", "uVrms"),
             ("dac_noise_uv", "DAC noise with the bit held, in band, estimate from .noise", "uVrms")]
    logs = {corner: read_figures(run / "modulator" / "spec" / "sndr" / corner / "command.log") for corner in CORNERS}
    lines = ["| Figure | Unit | tt | ss_cold | ff_hot |", "|---|---|---|---|---|"]
    for key, label, unit in names:
        lines.append(f"| {label} | {unit} | " + " | ".join(number(figure(logs[c], key)) for c in CORNERS) + " |")
    return lines


def spectrum_estimate(corner):
    """Transistor SNDR with the model's noise, as make spectrum recorded it for a corner."""
    record = ROOT / "doc" / f"spectrum_{corner}.md"
    if not record.is_file():
        raise SystemExit(f"datasheet_tables: missing {record}")
    text = record.read_text()
    match = re.search(r"^\| SNDR with the model's noise \| (-?[0-9.]+) dB, estimate \|", text, re.M)
    if not match:
        raise SystemExit(f"datasheet_tables: no transistor estimate with noise in {record}")
    commit = re.search(r"^\| Commit \| (\w+) \|", text, re.M)
    return float(match.group(1)), commit.group(1) if commit else "unknown"


def fom_s(sndr_db, power_mw):
    """Schreier's figure of merit, with the power in W."""
    return sndr_db + 10 * math.log10(BANDWIDTH / (power_mw * 1e-3))


def power_table(run):
    """Supply current in each phase, power while converting, and the figure of merit at each corner."""
    logs = {corner: read_figures(run / "modulator" / "spec" / "system" / corner / "command.log") for corner in CORNERS}
    sndr = {corner: read_figures(run / "modulator" / "spec" / "sndr" / corner / "command.log") for corner in CORNERS}
    estimates = {corner: spectrum_estimate(corner) for corner in CORNERS}
    lines = ["| Figure | Unit | tt | ss_cold | ff_hot | Source |", "|---|---|---|---|---|---|"]
    phases = [("supply_reset_ma", "Supply current in reset, bias settled"),
              ("supply_search_ma", "Supply current during the search"),
              ("supply_convert_ma", "Supply current while converting")]
    for key, label in phases:
        lines.append(f"| {label} | mA | " + " | ".join(f"{figure(logs[c], key):.3f}" for c in CORNERS)
                     + f" | system bench, {TRANSISTORS} |")
    power = {corner: figure(logs[corner], "power_mw") for corner in CORNERS}
    lines.append("| Power while converting | mW | " + " | ".join(f"{power[c]:.3f}" for c in CORNERS)
                 + f" | system bench, {TRANSISTORS} |")
    model = {corner: figure(sndr[corner], "sndr_db") for corner in CORNERS}
    lines.append("| FoM_S with the model's SNDR | dB | "
                 + " | ".join(f"{fom_s(model[c], power[c]):.1f}" for c in CORNERS)
                 + " | sndr bench (model) and system bench (transistors) |")
    commits = sorted({commit for _, commit in estimates.values()})
    lines.append("| FoM_S with the transistor SNDR estimate | dB | "
                 + " | ".join(f"{fom_s(estimates[c][0], power[c]):.1f}" for c in CORNERS)
                 + f" | make spectrum of commit {', '.join(commits)} (noiseless transistors with the model's noise) "
                 "and system bench |")
    return lines


def replace_block(text, name, lines, source):
    begin = f"<!-- begin {name} -->"
    end = f"<!-- end {name} -->"
    if begin not in text or end not in text:
        raise SystemExit(f"datasheet_tables: doc/datasheet.md has no {name} block")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    body = [f"<!-- generated by plots/datasheet_tables.py from {source}; edit the script, not the table -->"] + lines
    return head + begin + "\n" + "\n".join(body) + "\n" + end + tail


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="build/signoff of a whole signoff run of both configurations")
    parser.add_argument("source", help="the run, as the tables should name it")
    arguments = parser.parse_args()

    text = DATASHEET.read_text()
    say(f"reading {arguments.run}")
    text = replace_block(text, "rows", rows_table(arguments.run), arguments.source)
    text = replace_block(text, "calibration", calibration_table(arguments.run), arguments.source)
    text = replace_block(text, "model", model_table(arguments.run), arguments.source)
    text = replace_block(text, "power", power_table(arguments.run), arguments.source)
    DATASHEET.write_text(text)
    say("wrote doc/datasheet.md")
    return 0


if __name__ == "__main__":
    sys.exit(main())
