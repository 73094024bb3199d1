#!/usr/bin/env python3
"""Model against transistors at a quarter of full scale"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from measure import read_wrdata, sample_at_edges, density  # noqa: E402
from model_parameters import (CONTROL, PERIOD, bench_main, code_bits, measure_parameters, run_model, run_ngspice,  # noqa: E402
                              say, settings)

BENCH = "agreement"
CODE = 12
CYCLES = 512
SETTLE_CYCLES = 32
INPUT = 0.125
RELEASE = 16.5 * PERIOD

LOOP = """agreement loop at a fixed code
{head}
vreset rst_n 0 {vdd}
xbias vdd 0 vref rst_n low vcm ib_ota1 ib_ota2 ib_osc ib_relax vbp vbpc vbn vbnc bias

* Sensor at a quarter of full scale, 500 Ohm a side
vsensor_p sensor_p 0 {{{half_vdd} + {half}}}
vsensor_n sensor_n 0 {{{half_vdd} - {half}}}
rsensor_p sensor_p inp 500
rsensor_n sensor_n inn 500

* Clock through 50 Ohm with 200 ps edges
vclock clock_source 0 pulse(0 {vdd} 0 200p 200p 15.425n 31.25n)
rclock clock_source clk 50

* Integrators held in reset, released on a falling clock edge
vclear lf_reset 0 pwl(0 {vdd} {release} {vdd} {release_end} 0)

xint1 vdd 0 inp inn vg1p vg1n x1p x1n vcm ib_ota1 {bits} lf_reset int1
xint2 vdd 0 x1p x1n vg2p vg2n x2p x2n vcm ib_ota2 {bits} lf_reset int2
xcomparator vdd 0 x2p x2n clk clkb q comparator
xdac vdd 0 q clkb vbp vbpc vbn vbnc vg1p vg1n vg2p vg2n bs dac
cbs bs 0 100f

{control}"""


def transistors(work, values):
    stop = RELEASE + (SETTLE_CYCLES + CYCLES + 1.5) * PERIOD
    deck = work / "agreement_loop.sp"
    control = CONTROL.format(comment="* Take the system bench's tolerances, device bypass and 3 ns step\n",
                             options="abstol=1e-10 vntol=1e-5 chgtol=1e-13 bypass=1", saves="v(clk) v(bs) v(inp) v(inn)",
                             step="0.1n", stop=stop, largest="3n", data="loop.txt")
    deck.write_text(LOOP.format(**values, half=INPUT / 2, bits=code_bits(CODE), release=RELEASE,
                                release_end=RELEASE + 200e-12, control=control))
    say(BENCH, f"running the transistor loop at code {CODE} for {stop * 1e6:.2f} us")
    run_ngspice(deck, work / "agreement_loop.log")
    data = read_wrdata(work / "loop.txt")
    time = data["time"]
    half = values["half_vdd"]
    start = RELEASE + SETTLE_CYCLES * PERIOD
    bits, _ = sample_at_edges(time, data["v(clk)"], data["v(bs)"], half, start, CYCLES)
    return density(bits)


def compare(work):
    ones_transistors = transistors(work, settings())
    parameters = measure_parameters(work, BENCH)
    code, bits = run_model(work, parameters, "agreement", BENCH, cycles=CYCLES, settle=SETTLE_CYCLES,
                           amplitude_v=0, offset_v=INPUT, held_code=CODE)
    ones_model = density(bits)
    say(BENCH, f"density {ones_transistors:.4f} on transistors and {ones_model:.4f} in the model at code {CODE}")
    print(f"density_transistors = {ones_transistors:.5f}")
    print(f"density_model = {ones_model:.5f}")
    print(f"model_cal_code = {code}")
    print(f"density_diff_pct = {abs(ones_model - ones_transistors) * 100:.4f}")


if __name__ == "__main__":
    sys.exit(bench_main(BENCH, compare))
