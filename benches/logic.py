#!/usr/bin/env python3
"""Calibration controller logic bench"""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl/cal_ctrl.sv", ROOT / "rtl/cal_ctrl_cosim.sv"]
MODEL = [ROOT / "model/relax_osc.sv"]

# Testbench, its sources and the figure it ends on
RUNS = [
    ("cal_ctrl_tb", [ROOT / "benches/logic/cal_ctrl_tb.sv", RTL[0]] + MODEL, "failures"),
    ("cal_ctrl_reset_tb", [ROOT / "benches/logic/cal_ctrl_reset_tb.sv"] + RTL, "reset_unknowns"),
]


class BenchError(Exception):
    pass


def run(command, log):
    """Run one tool, keep its output in log and fail on a non-zero exit."""
    result = subprocess.run(command, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def simulate(work, top, sources, figure):
    """Compile and run one testbench and return the figure from its last line."""
    image = work / f"{top}.vvp"
    print(f"logic: compiling {top}", flush=True)
    run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image)] + [str(s) for s in sources],
        work / f"{top}.compile.log")

    print(f"logic: running {top}", flush=True)
    output = run(["vvp", "-n", str(image)], work / f"{top}.log")
    for line in output.splitlines():
        if not re.fullmatch(rf"{figure} = \d+", line) and "$finish called" not in line:
            print(f"logic: {line}")

    # The figure must be the testbench's last line before $finish
    lines = [line for line in output.splitlines() if not line.startswith("VCD")]
    values = [re.fullmatch(rf"{figure} = (\d+)", line) for line in lines]
    matches = [m for m in values if m]
    if len(matches) != 1 or not re.search(r"\$finish called", lines[-1]) or not values[-2]:
        raise BenchError(f"{top} printed no final '{figure} = N' line, see {work / (top + '.log')}")
    return int(matches[0].group(1))


def main():
    work_root = os.environ.get("SIGNOFF_DIR")
    if work_root:
        work = Path(work_root) / "logic"
        work.mkdir(parents=True, exist_ok=True)
    else:
        work = Path(tempfile.mkdtemp(prefix="logic-"))

    figures = {}
    try:
        for top, sources, figure in RUNS:
            figures[figure] = simulate(work, top, sources, figure)
    except (BenchError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for figure, value in figures.items():
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
