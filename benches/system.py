#!/usr/bin/env python3
"""Whole-circuit system bench"""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import (MeasurementError, read_wrdata, frequency, slope, time_constant,  # noqa: E402
                     sample_at_edges, density, density_error_pct, mean_in_window)

PERIOD = 1 / 32e6
CYCLES = 512
SETTLE_CYCLES = 32
RESET_RELEASE = 11e-6
STOP = 67e-6
TARGET_HZ = 2e6
NOMINAL_CODE = 14
SPAN = 1.0
INPUT = 0.125

# Design time constants at the nominal 44.7 bank units, from the kit's typical R_u and C_u
TAU1 = 77.9e-9
TAU2 = 116.8e-9

CONVERT = """system calibrate and convert
.include {header}
.include {netlist}
.include {root}/build/netlist/oscillator.spice
.include {root}/build/netlist/rcdsm.spice

* Supply ramp and reference
vsupply vdd 0 pwl(0 0 1u {vdd})
vreference vref 0 pwl(0 0 1u 0.5)

* Sensor at a quarter of full scale, 500 Ohm a side
vsensor_p sensor_p 0 {{vdd/2 + {half}}}
vsensor_n sensor_n 0 {{vdd/2 - {half}}}
rsensor_p sensor_p inp 500
rsensor_n sensor_n inn 500

* Clock through 50 Ohm with 200 ps edges
vclock clock_source 0 pulse(0 {vdd} 0 200p 200p 15.425n 31.25n)
rclock clock_source clk 50

* Reset held 10 us after the supply is valid
vreset rst_n 0 pwl(0 0 {release} 0 {release_end} {vdd})

xdut vdd 0 inp inn vref clk rst_n bs eoc cal_fail code0 code1 code2 code3 code4 rcdsm

* Pin loads
cbs bs 0 100f
ceoc eoc 0 100f
cfail cal_fail 0 100f
ccode0 code0 0 100f
ccode1 code1 0 100f
ccode2 code2 0 100f
ccode3 code3 0 100f
ccode4 code4 0 100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option klu
* Loosen the absolute tolerances to 10 uV and 100 pA, far below the mV and uA signals, because they
* cut the run time of the whole circuit by about 40%
option abstol=1e-10 vntol=1e-5 chgtol=1e-13
save v(clk) v(bs) v(inp) v(inn) v(eoc) v(cal_fail) v(code0) v(code1) v(code2) v(code3) v(code4) i(vsupply)
tran 0.1n {stop} 0 1n
wrdata convert.txt v(clk) v(bs) v(inp) v(inn) v(eoc) v(cal_fail) v(code0) v(code1) v(code2) v(code3) v(code4) i(vsupply)
.endc
.end
"""

MEASURE = """system oscillator and integrator time constants
.include {header}
.include {netlist}
.include {root}/build/netlist/oscillator.spice

vsupply vdd 0 {vdd}
vreference vref 0 0.5
vreset rst_n 0 pwl(0 0 2u 0 2.01u {vdd})
vhigh high 0 {vdd}
vlow low 0 0

* Start the integrators at vcm with no reset
* With its reset closed an integrator can latch with its outputs near ground, so the bench sets the
* initial state instead and leaves lf_reset open.
.ic {ics}

* Integrator drive, 500 Ohm a side
vstep_p step_p 0 pwl(0 {half_vdd} {step} {half_vdd} {step_end} {{{half_vdd} + 0.1}})
vstep_n step_n 0 pwl(0 {half_vdd} {step} {half_vdd} {step_end} {{{half_vdd} - 0.1}})
{blocks}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option klu
save {saves}
tran 0.1n 14u 0 0.5n
wrdata measure.txt {saves}
.endc
.end
"""

BLOCK = """
* Code {code}, with the next stage of int1 as three R_u to vcm and a comparator after int2
xbias_{tag} vdd 0 vref rst_n high vcm_{tag} ib1_{tag} ib2_{tag} ibo_{tag} ibr_{tag} vbp_{tag} vbpc_{tag} vbn_{tag} vbnc_{tag} bias
xoscillator_{tag} vdd 0 high ibo_{tag} ibr_{tag} vcm_{tag} {bits} osc_{tag} oscillator
rin1p_{tag} step_p in1p_{tag} 500
rin1n_{tag} step_n in1n_{tag} 500
xint1_{tag} vdd 0 in1p_{tag} in1n_{tag} vg1p_{tag} vg1n_{tag} x1p_{tag} x1n_{tag} vcm_{tag} ib1_{tag} {bits} low int1
rin2p_{tag} step_p in2p_{tag} 500
rin2n_{tag} step_n in2n_{tag} 500
xint2_{tag} vdd 0 in2p_{tag} in2n_{tag} vg2p_{tag} vg2n_{tag} x2p_{tag} x2n_{tag} vcm_{tag} ib2_{tag} {bits} low int2
xload_{tag} vdd 0 x2p_{tag} x2n_{tag} clkload clkload_{tag} qload_{tag} comparator
xr1p_{tag}a x1p_{tag} r1p_{tag}a 0 sky130_fd_pr__res_high_po w=1.41 l=42.2
xr1p_{tag}b r1p_{tag}a r1p_{tag}b 0 sky130_fd_pr__res_high_po w=1.41 l=42.2
xr1p_{tag}c r1p_{tag}b vcm_{tag} 0 sky130_fd_pr__res_high_po w=1.41 l=42.2
xr1n_{tag}a x1n_{tag} r1n_{tag}a 0 sky130_fd_pr__res_high_po w=1.41 l=42.2
xr1n_{tag}b r1n_{tag}a r1n_{tag}b 0 sky130_fd_pr__res_high_po w=1.41 l=42.2
xr1n_{tag}c r1n_{tag}b vcm_{tag} 0 sky130_fd_pr__res_high_po w=1.41 l=42.2
"""


def say(message):
    print(f"system: {message}", flush=True)


def run_ngspice(deck_path, log_path):
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck_path)], stdout=log, stderr=subprocess.STDOUT,
                                cwd=deck_path.parent)
    text = Path(log_path).read_text(errors="replace")
    if result.returncode != 0 or "simulation(s) aborted" in text or "\nError" in text:
        raise MeasurementError(f"ngspice failed on {deck_path.name}, see {log_path}")


def code_bits(code):
    return " ".join("high" if (code >> bit) & 1 else "low" for bit in range(5))


def settings(work):
    return {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
            "root": ROOT, "vdd": float(os.environ["SIGNOFF_VDD"])}


def convert(work):
    values = settings(work)
    vdd = values["vdd"]
    deck = work / "convert.sp"
    deck.write_text(CONVERT.format(**values, half=INPUT / 2, release=RESET_RELEASE,
                                   release_end=RESET_RELEASE + 200e-12, stop=STOP))
    vvp = work / "cal_ctrl.vvp"
    if not vvp.exists():
        vvp.symlink_to(ROOT / "build" / "rtl" / "cal_ctrl.vvp")
    say("running calibrate and convert")
    run_ngspice(deck, work / "convert.log")
    data = read_wrdata(work / "convert.txt")
    time = data["time"]
    half = vdd / 2

    # Calibration result
    eoc_edges = time[data["v(eoc)"] > half]
    if eoc_edges.size == 0:
        raise MeasurementError("eoc never rose")
    eoc_time = eoc_edges[0]
    final = -1
    code = sum(1 << bit for bit in range(5) if data[f"v(code{bit})"][final] > half)
    failed = data["v(cal_fail)"][final] > half
    say(f"eoc rose at {eoc_time * 1e6:.2f} us with code {code}, cal_fail {int(failed)}")

    # Bitstream over the conversion window
    start = eoc_time + SETTLE_CYCLES * PERIOD
    bits, edges = sample_at_edges(time, data["v(clk)"], data["v(bs)"], half, start, CYCLES)
    stop = edges[-1] + PERIOD
    pins = (mean_in_window(time, data["v(inp)"], edges[0], stop)
            - mean_in_window(time, data["v(inn)"], edges[0], stop))
    ones = density(bits)
    supply_current = -mean_in_window(time, data["i(vsupply)"], edges[0], stop)
    say(f"density {ones:.4f} over {CYCLES} cycles from {edges[0] * 1e6:.2f} us, {pins * 1e3:.2f} mV at the pins")
    print(f"cal_code = {code}")
    print(f"cal_fail = {int(failed)}")
    print(f"cal_time_us = {(eoc_time - RESET_RELEASE) * 1e6:.3f}")
    print(f"density_error_pct = {density_error_pct(ones, pins, SPAN):.4f}")
    print(f"power_mw = {supply_current * vdd * 1e3:.4f}")
    return code


def measure(work, code):
    values = settings(work)
    vdd = values["vdd"]
    codes = {"cal": code} if code == NOMINAL_CODE else {"cal": code, "nom": NOMINAL_CODE}
    blocks = "".join(BLOCK.format(tag=tag, code=value, bits=code_bits(value)) for tag, value in codes.items())
    blocks += "vclkload clkload 0 0\n"
    saves = " ".join(f"v(osc_{tag}) v(in1p_{tag}) v(in1n_{tag}) v(x1p_{tag}) v(x1n_{tag}) "
                     f"v(in2p_{tag}) v(in2n_{tag}) v(x2p_{tag}) v(x2n_{tag})" for tag in codes)
    step = 8e-6
    ics = " ".join(f"v(x{stage}{side}_{tag})={vdd / 2}" for tag in codes for stage in "12" for side in "pn")
    deck = work / "measure.sp"
    deck.write_text(MEASURE.format(**values, blocks=blocks, saves=saves, step=step, step_end=step + 1e-9,
                                   half_vdd=vdd / 2, ics=ics))
    say(f"running oscillator and step responses at codes {sorted(set(codes.values()))}")
    run_ngspice(deck, work / "measure.log")
    data = read_wrdata(work / "measure.txt")
    time = data["time"]
    results = {}
    for tag in codes:
        hertz = frequency(time, data[f"v(osc_{tag})"], vdd / 2, skip=2, start=5e-6)
        taus = []
        for stage, nominal in (("1", TAU1), ("2", TAU2)):
            drive = mean_in_window(time, data[f"v(in{stage}p_{tag})"] - data[f"v(in{stage}n_{tag})"],
                                   step + 20e-9, step + 80e-9)
            ramp = slope(time, data[f"v(x{stage}p_{tag})"] - data[f"v(x{stage}n_{tag})"],
                         step + 20e-9, step + 80e-9)
            taus.append(time_constant(drive, ramp) / nominal)
        results[tag] = (hertz, taus)
        say(f"code {codes[tag]}: {hertz / 1e6:.4f} MHz, int1 tau {taus[0] * TAU1 * 1e9:.2f} ns, "
            f"int2 tau {taus[1] * TAU2 * 1e9:.2f} ns")
    nominal = results.get("nom", results["cal"])
    print(f"freq_error_pct = {(results['cal'][0] / TARGET_HZ - 1) * 100:.4f}")
    print(f"freq_uncal_pct = {(nominal[0] / TARGET_HZ - 1) * 100:.4f}")
    for ratio in results["cal"][1]:
        print(f"rc_error_pct = {(ratio - 1) * 100:.4f}")
    for ratio in nominal[1]:
        print(f"rc_uncal_pct = {(ratio - 1) * 100:.4f}")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        code = convert(work)
        measure(work, code)
    except (MeasurementError, KeyError) as error:
        say(f"failed: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
