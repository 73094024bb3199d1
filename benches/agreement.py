#!/usr/bin/env python3
"""Model against transistors at a quarter of full scale"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from measure import read_samples, read_wrdata, sample_at_edges, density  # noqa: E402
from model_parameters import (CONTROL, PERIOD, bench_main, code_bits, measure_parameters, run_model, run_ngspice,  # noqa: E402
                              say, settings)
from system import LOOP_OPTIONS, LOOP_STEP, report_decisions  # noqa: E402

BENCH = "agreement"
CODE = 12
CYCLES = 512
SETTLE_CYCLES = 32
INPUT = 0.125
RELEASE = 16.5 * PERIOD
# Average the model's peak over nine inputs 50 uV apart, far inside one step of the 512-cycle density.
# The noiseless loop at a DC input falls into a limit cycle that offsets of some tens of microvolts
# choose, and one such cycle alone sets the peak only to within several percent.
MODEL_INPUTS = tuple(INPUT + step * 50e-6 for step in range(-4, 5))
PEAK_PERCENTILE = 99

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
xcomparator vdd 0 x2p x2n clk clkb q high comparator
xdac vdd 0 q clkb vbp vbpc vbn vbnc vg1p vg1n vg2p vg2n bs dac
cbs bs 0 100f

{control}"""


def swing(x2):
    """Peak and rms of x2 at the decisions in mV, the peak as a high percentile of |x2|."""
    return float(np.percentile(np.abs(x2), PEAK_PERCENTILE)) * 1e3, float(np.sqrt(np.mean(x2 ** 2))) * 1e3


def transistors(work, values):
    stop = RELEASE + (SETTLE_CYCLES + CYCLES + 1.5) * PERIOD
    deck = work / "agreement_loop.sp"
    control = CONTROL.format(comment="* Take the simulator options of the loop decks\n", options=LOOP_OPTIONS,
                             saves="v(clk) v(bs) v(q) v(x2p) v(x2n)", step="0.1n", stop=stop, largest=LOOP_STEP,
                             data="loop.txt")
    deck.write_text(LOOP.format(**values, half=INPUT / 2, bits=code_bits(CODE), release=RELEASE,
                                release_end=RELEASE + 200e-12, control=control))
    say(BENCH, f"running the transistor loop at code {CODE} for {stop * 1e6:.2f} us")
    run_ngspice(deck, work / "agreement_loop.log")
    data = read_wrdata(work / "loop.txt")
    time = data["time"]
    half = values["half_vdd"]
    x2 = data["v(x2p)"] - data["v(x2n)"]
    start = RELEASE + SETTLE_CYCLES * PERIOD
    bits, edges = sample_at_edges(time, data["v(clk)"], data["v(bs)"], half, start, CYCLES)

    # Check every decision from the reset's release to the last bit of the record
    report_decisions(BENCH, time, data["v(clk)"], x2, data["v(q)"], data["v(bs)"], half, RELEASE, edges[-1] + PERIOD / 2)

    # Each bit sampled at a rising edge carries the decision of the edge before it
    return bits, np.interp(edges - PERIOD, time, x2)


def model_quiet(parameters):
    """Parameters with every noise source of the model off, as in the noiseless transient."""
    quiet = dict(parameters)
    for name in quiet:
        if name in ("noise_nv", "dac_white_nv") or name.startswith("dac_flicker"):
            quiet[name] = 0.0
    return quiet


def compare(work):
    bits_transistors, x2_transistors = transistors(work, settings())
    ones_transistors = density(bits_transistors)
    parameters = measure_parameters(work, BENCH)
    fixed = dict(cycles=CYCLES, settle=SETTLE_CYCLES, amplitude_v=0, offset_v=INPUT, held_code=CODE)
    code, bits = run_model(work, parameters, "agreement", BENCH, **fixed)
    ones_model = density(bits)
    say(BENCH, f"density {ones_transistors:.4f} on transistors and {ones_model:.4f} in the model at code {CODE}")
    print(f"density_transistors = {ones_transistors:.5f}")
    print(f"density_model = {ones_model:.5f}")
    print(f"model_cal_code = {code}")
    print(f"density_diff_pct = {abs(ones_model - ones_transistors) * 100:.4f}")

    # Peak swing of x2 against the model without noise, over the same cycles
    peaks, squares = [], []
    for index, level in enumerate(MODEL_INPUTS):
        x2_file = work / f"x2_quiet{index}.txt"
        run_model(work, model_quiet(parameters), f"quiet{index}", BENCH, x2_file=x2_file,
                  **dict(fixed, offset_v=f"{level:.6f}"))
        peak, rms = swing(read_samples(x2_file, CYCLES))
        peaks.append(peak)
        squares.append(rms ** 2)
    peak_model = float(np.mean(peaks))
    rms_model = float(np.sqrt(np.mean(squares)))
    peak_transistors, rms_transistors = swing(x2_transistors)
    say(BENCH, f"x2 at the decisions, {PEAK_PERCENTILE}th percentile of |x2|: {peak_transistors:.2f} mV on transistors, "
               f"{peak_model:.2f} mV in the model without noise ({min(peaks):.2f} to {max(peaks):.2f} mV over "
               f"{len(peaks)} inputs); rms {rms_transistors:.2f} and {rms_model:.2f} mV")
    print(f"x2_peak_transistors_mv = {peak_transistors:.3f}")
    print(f"x2_peak_model_mv = {peak_model:.3f}")
    print(f"x2_peak_diff_pct = {abs(peak_transistors / peak_model - 1) * 100:.3f}")
    print(f"x2_rms_transistors_mv = {rms_transistors:.3f}")
    print(f"x2_rms_model_mv = {rms_model:.3f}")


if __name__ == "__main__":
    sys.exit(bench_main(BENCH, compare))
