#!/usr/bin/env python3
"""Transistor loop spectrum bench"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from measure import MeasurementError, read_wrdata, sample_at_edges, density  # noqa: E402
from measure.spectrum import coherent_frequency  # noqa: E402
from system import SETTINGS, run_ngspice, code_bits, settings, PERIOD, SPAN  # noqa: E402

CODE = 13
WANTED_HZ = 90e3
LEVEL_DBFS = -6.0
R_SOURCE = 500
R_IN = 20e3
RELEASE = 1e-6
CLEAR = 2e-6
START = CLEAR + 128 * PERIOD

DECK = """spectrum of the loop at a fixed code
.include {header}
.include {netlist}

vsupply vdd 0 {vdd}
vreference vref 0 0.5
vhigh high 0 {vdd}
vlow low 0 0

* Bias released from its fast settle as at power-up
vreset rst_n 0 pwl(0 0 {release} 0 {release_end} {vdd})

* Integrators held at their common mode until the loop starts
vclear clear 0 pwl(0 {vdd} {clear} {vdd} {clear_end} 0)

* Sensor sine, 500 Ohm a side
vsensor_p sensor_p 0 sin({half_vdd} {side} {hertz})
vsensor_n sensor_n 0 sin({half_vdd} {{-{side}}} {hertz})
rsensor_p sensor_p inp 500
rsensor_n sensor_n inn 500

* Clock through 50 Ohm with 200 ps edges
vclock clock_source 0 pulse(0 {vdd} 0 200p 200p 15.425n 31.25n)
rclock clock_source clk 50

* Loop at a fixed code, oscillator current steered off
xbias vdd 0 vref rst_n low vcm ib_ota1 ib_ota2 ib_osc ib_relax vbp vbpc vbn vbnc bias
xint1 vdd 0 inp inn vg1p vg1n x1p x1n vcm ib_ota1 {bits} clear int1
xint2 vdd 0 x1p x1n vg2p vg2n x2p x2n vcm ib_ota2 {bits} clear int2
xcomparator vdd 0 x2p x2n clk clkb q comparator
xdac vdd 0 q clkb vbp vbpc vbn vbnc vg1p vg1n vg2p vg2n bs dac
cbs bs 0 100f

"""

# Take the options of the calibrate-and-convert deck as they are
CONTROL = """.control
""" + SETTINGS + """save {saves}
tran 0.1n {stop} 0 {largest}
wrdata convert.txt {saves}
.endc
.end
"""

# The same without device bypass, the system bench's former settings
FORMER = CONTROL.replace("option bypass=1", "option bypass=0")

# Largest step of each: 3 ns as the system bench has it, 1 ns as it had it
LARGEST = {"system": "3n", "former": "1n"}

SAVES = "v(clk) v(bs) v(inp) v(inn) v(q) v(clkb) v(x2p) v(x2n) v(xdac.a) v(xdac.qb)"


def say(message):
    print(f"spectrum: {message}", flush=True)


def amplitude(times, values, hertz):
    """Peak of the sine at hertz fitted to values by least squares."""
    phase = 2 * np.pi * hertz * times
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(times)])
    weights, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return float(np.hypot(weights[0], weights[1]))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cycles", type=int, default=8192)
    parser.add_argument("--settings", choices=("system", "former"), default="system")
    arguments = parser.parse_args()
    cycles = arguments.cycles
    control = CONTROL if arguments.settings == "system" else FORMER
    if control is FORMER and "option bypass=1" not in CONTROL:
        say("failed: the system bench's control block no longer holds the settings that are replaced")
        return 1
    stop = START + (cycles + 8) * PERIOD
    work = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    values = settings()
    vdd = values["vdd"]
    hertz = coherent_frequency(1 / PERIOD, cycles, WANTED_HZ)

    # Scale the source so the pins see the level through the source and input resistors
    peak = SPAN / 2 * 10 ** (LEVEL_DBFS / 20)
    side = peak / 2 * (R_IN + R_SOURCE) / R_IN

    deck = work / "loop.sp"
    deck.write_text((DECK + control).format(**values, half_vdd=vdd / 2, side=side, hertz=hertz, bits=code_bits(CODE),
                                release=RELEASE, release_end=RELEASE + 200e-12, clear=CLEAR,
                                clear_end=CLEAR + 1e-9, stop=stop, largest=LARGEST[arguments.settings],
                                saves=SAVES))
    try:
        say(f"running {cycles} cycles at code {CODE}, {hertz / 1e3:.4f} kHz, to {stop * 1e6:.2f} us, "
            f"{arguments.settings} settings")
        run_ngspice(deck, work / "loop.log")
        data = read_wrdata(work / "convert.txt")
        time = data["time"]

        # Bitstream at the rising clock edges
        bits, edges = sample_at_edges(time, data["v(clk)"], data["v(bs)"], vdd / 2, START, cycles)
        np.savetxt(work / "bitstream.txt", bits.astype(int), fmt="%d")
        np.savetxt(work / "edges.txt", edges, fmt="%.6e")

        # Input level at the pins over the same edges
        pins = np.interp(edges, time, data["v(inp)"] - data["v(inn)"])
        level = 20 * np.log10(amplitude(edges, pins, hertz) / (SPAN / 2))
    except MeasurementError as error:
        say(f"failed: {error}")
        return 1
    say(f"wrote {cycles} bits from {edges[0] * 1e6:.3f} us, density {density(bits):.4f}")
    print(f"input_dbfs = {level:.3f}")
    print(f"input_hz = {hertz:.4f}")
    print(f"code = {CODE}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
