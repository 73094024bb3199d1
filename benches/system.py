#!/usr/bin/env python3
"""Whole-circuit system bench"""

import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import (MeasurementError, read_wrdata, crossings, slope, time_constant,  # noqa: E402
                     sample_at_edges, density, density_error_pct, mean_in_window, trial_counts, check_decisions)

PERIOD = 1 / 32e6
CYCLES = 512
SETTLE_CYCLES = 32
RESET_RELEASE = 11e-6
# The supply current in reset is taken once the bias cell has settled, which the startup bench
# shows within 4 us of the ramp's start at every corner
RESET_HELD_FROM = 6e-6
# Cycles that the quantizer runs before eoc, with the integrators still in reset
QUANTIZER_SETTLE = 64
# Ceiling of the calibrate-and-convert run, which stops by itself once the window after eoc is in
STOP = 80e-6
TARGET_HZ = 2e6
NOMINAL_CODE = 14
SPAN = 1.0
INPUT = 0.125

# Design time constants at the nominal 44.7 bank units, from the kit's typical R_u and C_u
TAU1 = 77.9e-9
TAU2 = 116.8e-9

# Simulator options of every deck that simulates the loop or a latch
# reltol 1e-4 keeps the quantizer's decisions right, where the default 1e-3 let it decide against
# x2. Device bypass stays off, because with it the loop at ff_hot settled ten times slower than the
# reference after its reset opened, with every decision right (see the note on the simulator
# settings of the loop). Absolute tolerances of 10 uV and 100 pA lie far below the mV and uA signals.
LOOP_OPTIONS = "klu abstol=1e-10 vntol=1e-5 chgtol=1e-13 reltol=1e-4 bypass=0"
LOOP_STEP = "3n"

# Hold the calibrate-and-convert deck to a 1 ns step, because with 3 ns the relax trips came late
# and the search's oscillator ran 0.4 to 0.5% fast against the reference
CONVERT_STEP = "1n"

# Decision check: x2 within 3 mV of zero is not judged, and bs must settle within 3 ns of the falling clock
# x2 moves by up to 5.3 V/us at a rising edge, and the latch samples it 0.3 to 0.5 ns after the clock
# pin crosses vdd/2, so its sign is certain only beyond about 3 mV. The DAC moves bs 0.4 to 0.9 ns
# after the falling clock.
DECISION_THRESHOLD = 3e-3
UPDATE_WINDOW = 3e-9

# Simulator settings of the calibrate-and-convert deck
SETTINGS = f"""set num_threads=1
set wr_singlescale
set wr_vecnames
* Keep the default trtol of 7, which ngspice lowers to 1 when the controller's XSPICE devices are
* present; the other benches run at 7. The lower value cost 40% more time points.
set xtrtol=7
option {LOOP_OPTIONS}
"""

CONVERT = """system calibrate and convert
.include {header}
.include {netlist}
.include {root}/build/netlist/oscillator.spice
.include {root}/build/netlist/rcdsm.spice

* Supply ramp and reference
vsupply vdd 0 pwl(0 0 1u {vdd})
vreference vref 0 pwl(0 0 1u 0.5)

* Sensor at a quarter of full scale, 500 Ohm a side, its common mode on the vcm pin
vsensor_p sensor_p vcm {half}
vsensor_n vcm sensor_n {half}
rsensor_p sensor_p inp 500
rsensor_n sensor_n inn 500

* Clock through 50 Ohm with 200 ps edges
vclock clock_source 0 pulse(0 {vdd} 0 200p 200p 15.425n 31.25n)
rclock clock_source clk 50

* Reset held 10 us after the supply is valid
vreset rst_n 0 pwl(0 0 {release} 0 {release_end} {vdd})

xdut vdd 0 inp inn vref clk rst_n bs eoc cal_fail cal_limit code0 code1 code2 code3 code4 vcm rcdsm

* Pin loads
cbs bs 0 100f
ceoc eoc 0 100f
cfail cal_fail 0 100f
climit cal_limit 0 100f
ccode0 code0 0 100f
ccode1 code1 0 100f
ccode2 code2 0 100f
ccode3 code3 0 100f
ccode4 code4 0 100f

.control
{settings}save {saves}

* Stop once the settling cycles and the conversion window after eoc are in
stop when v(eoc) > {half_vdd}
tran 0.1n {stop} 0 {largest}
let eoc_time = time[length(time) - 1]
if eoc_time < {stop_early}
  let window_end = eoc_time + {window}
  echo "convert: eoc, converting to $&window_end s"
  delete all
  stop when time > $&window_end
  resume
end
wrdata convert.txt {saves}
.endc
.end
"""

CONVERT_SAVES = ("v(clk) v(xdut.clkb) v(xdut.osc) v(bs) v(inp) v(inn) v(eoc) v(cal_fail) v(cal_limit) "
                 "v(code0) v(code1) v(code2) v(code3) v(code4) i(vsupply) v(xdut.x2p) v(xdut.x2n) v(xdut.q) v(vcm)")

MEASURE = """system {title}
.include {header}
.include {netlist}
.include {root}/build/netlist/oscillator.spice

vsupply vdd 0 {vdd}
vreference vref 0 0.5
vreset rst_n 0 pwl(0 0 {release} 0 {release_end} {vdd})
vhigh high 0 {vdd}
vlow low 0 0
vheld held 0 {half_vdd}

* Hold the integrators in reset until the step, so they start from their operating point
vclear clear 0 pwl(0 {vdd} {clear} {vdd} {clear_end} 0)

* Integrator drive, 500 Ohm a side
vstep_p step_p 0 pwl(0 {half_vdd} {step} {half_vdd} {step_end} {{{half_vdd} + {swing}}})
vstep_n step_n 0 pwl(0 {half_vdd} {step} {half_vdd} {step_end} {{{half_vdd} - {swing}}})

{blocks}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Hold reltol at 1e-4 with a 1 ns step and no device bypass, as the supply bench times the relax trips
option klu reltol=1e-4 bypass=0
save {saves}
tran 0.1n {stop} 0 1n
wrdata {data} {saves}
.endc
.end
"""

OSCILLATOR = """
* Oscillator at the nominal code on a bias cell of its own
xbias_osc vdd 0 vref rst_n high vcm_osc ib1_osc ib2_osc ibo_osc ibr_osc vbp_osc vbpc_osc vbn_osc vbnc_osc bias
xoscillator vdd 0 high ibo_osc ibr_osc vcm_osc {bits} osc oscillator
cosc osc 0 10f
"""

# Each integrator sits on a bias cell of its own, loaded by its next stage
INTEGRATOR = """
* {name} at code {code}
xbias_{tag} vdd 0 vref rst_n low vcm_{tag} ib1_{tag} ib2_{tag} ibo_{tag} ibr_{tag} vbp_{tag} vbpc_{tag} vbn_{tag} vbnc_{tag} bias
rin_p_{tag} step_p in_p_{tag} 500
rin_n_{tag} step_n in_n_{tag} 500
x{name}_{tag} vdd 0 in_p_{tag} in_n_{tag} vg_p_{tag} vg_n_{tag} out_p_{tag} out_n_{tag} vcm_{tag} ib{stage}_{tag} {bits} clear {name}
{load}
"""

# R2 of int2 into its virtual ground, held by a bench source so that it draws nothing from vcm
INT1_LOAD = """xr2p_{tag}a out_p_{tag} r2p_{tag}a 0 sky130_fd_pr__res_high_po w=1.41 l=42.2
xr2p_{tag}b r2p_{tag}a r2p_{tag}b 0 sky130_fd_pr__res_high_po w=1.41 l=42.2
xr2p_{tag}c r2p_{tag}b held 0 sky130_fd_pr__res_high_po w=1.41 l=42.2
xr2n_{tag}a out_n_{tag} r2n_{tag}a 0 sky130_fd_pr__res_high_po w=1.41 l=42.2
xr2n_{tag}b r2n_{tag}a r2n_{tag}b 0 sky130_fd_pr__res_high_po w=1.41 l=42.2
xr2n_{tag}c r2n_{tag}b held 0 sky130_fd_pr__res_high_po w=1.41 l=42.2"""

# The comparator after int2, its clock held low
INT2_LOAD = "xload_{tag} vdd 0 out_p_{tag} out_n_{tag} low clkload_{tag} qload_{tag} high comparator"

MEASURE_RELEASE = 1e-6
CLEAR = 3e-6
STEP = 3.1e-6
SWING = 0.05
SLOPE_WINDOW = (30e-9, 300e-9)
OSC_START = 1.5e-6
# Nine rising edges after OSC_START down to 1.2 MHz. The oscillator at the nominal code runs at
# about 1.38 MHz when the RC product is 45% high, the top of the bank's range. With fast
# transistors, 85 C and high passives, 7.5 us gave only eight edges.
MEASURE_STOP = 9e-6
# The integrators need only their slope window, so they run in a deck of their own that ends with it
INTEGRATOR_STOP = STEP + SLOPE_WINDOW[1] + 50e-9


def say(message):
    print(f"system: {message}", flush=True)


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_ngspice(deck_path, log_path):
    start = child_seconds()

    # Pass on the controller's and the deck's progress lines while the run goes on
    command = ["stdbuf", "-oL", "-eL", "ngspice", "-b", str(deck_path)]
    with open(log_path, "w") as log:
        with subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, cwd=deck_path.parent,
                              text=True, errors="replace") as process:
            for line in process.stdout:
                log.write(line)
                for tag in ("cal_ctrl:", "convert:"):
                    if tag in line:
                        print(f"{deck_path.stem}: {line[line.index(tag):].strip()}", flush=True)
        returncode = process.returncode
    text = Path(log_path).read_text(errors="replace")
    if returncode != 0 or "simulation(s) aborted" in text or "\nError" in text:
        raise MeasurementError(f"ngspice failed on {deck_path.name}, see {log_path}")
    print(f"{deck_path.stem}: {child_seconds() - start:.1f} s of CPU time", flush=True)


def code_bits(code):
    return " ".join("high" if (code >> bit) & 1 else "low" for bit in range(5))


def settings():
    return {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
            "root": ROOT, "vdd": float(os.environ["SIGNOFF_VDD"])}


def code_at(data, times, half):
    bits = np.array([np.interp(times, data["time"], data[f"v(code{bit})"]) > half for bit in range(5)])
    return (bits * (1 << np.arange(5))[:, None]).sum(axis=0)


def search_trials(data, half, eoc_time):
    """Count and code of every trial, ending each trial where the code moves or eoc rises."""
    time = data["time"]
    clock_edges = crossings(time, data["v(xdut.clkb)"], half, rising=True)
    clock_edges = clock_edges[(clock_edges > RESET_RELEASE) & (clock_edges < eoc_time)]
    codes = code_at(data, clock_edges + PERIOD / 2, half)
    ends = list(clock_edges[1:][np.diff(codes) != 0] + PERIOD / 2) + [eoc_time]
    trials = trial_counts(time, data["v(xdut.clkb)"], data["v(xdut.osc)"], half, ends)

    # Drop an end that saw no new oscillator edge, as when the last decision moves the code back
    trials = [trial for index, trial in enumerate(trials) if index == 0 or trial["last"] != trials[index - 1]["last"]]
    for trial in trials:
        trial["code"] = int(code_at(data, np.array([trial["last"]]), half)[0])
    return trials


def convert(work):
    values = settings()
    vdd = values["vdd"]
    deck = work / "convert.sp"
    window = (SETTLE_CYCLES + CYCLES + 3) * PERIOD
    deck.write_text(CONVERT.format(**values, settings=SETTINGS, half=INPUT / 2, half_vdd=vdd / 2, release=RESET_RELEASE,
                                   release_end=RESET_RELEASE + 200e-12, stop=STOP, stop_early=STOP - window,
                                   window=window, saves=CONVERT_SAVES, largest=CONVERT_STEP))
    vvp = work / "cal_ctrl.vvp"
    if not vvp.exists():
        vvp.symlink_to(ROOT / "build" / "rtl" / "cal_ctrl.vvp")
    say("running calibrate and convert: reset to 11 us, the search, eoc and 547 cycles, "
        "35 to 55 minutes of one core")
    run_ngspice(deck, work / "convert.log")
    data = read_wrdata(work / "convert.txt")
    time = data["time"]
    half = vdd / 2

    # Calibration result
    eoc_edges = time[data["v(eoc)"] > half]
    if eoc_edges.size == 0:
        raise MeasurementError("eoc never rose")
    eoc_time = eoc_edges[0]
    code = int(code_at(data, np.array([time[-1]]), half)[0])
    failed = data["v(cal_fail)"][-1] > half
    limited = data["v(cal_limit)"][-1] > half
    say(f"eoc rose at {eoc_time * 1e6:.2f} us with code {code}, cal_fail {int(failed)}, cal_limit {int(limited)}")
    print(f"cal_code = {code}")
    print(f"cal_fail = {int(failed)}")
    print(f"cal_limit = {int(limited)}")
    print(f"cal_time_us = {(eoc_time - RESET_RELEASE) * 1e6:.3f}")

    # Trials as the counter saw them
    trials = search_trials(data, half, eoc_time)
    for number, trial in enumerate(trials, 1):
        say(f"trial {number}: code {trial['code']}, count {trial['count']}, "
            f"{trial['hertz'] / 1e6:.4f} MHz over eight periods from {trial['first'] * 1e6:.3f} us")
        print(f"trial{number}_code = {trial['code']}")
        print(f"trial{number}_count = {trial['count']}")
    final = [trial for trial in trials if trial["code"] == code]
    if failed or not final:
        raise MeasurementError(f"no trial ran at the final code {code}, so its frequency is unknown")
    print(f"freq_error_pct = {(final[-1]['hertz'] / TARGET_HZ - 1) * 100:.4f}")

    # Bitstream over the conversion window
    start = eoc_time + SETTLE_CYCLES * PERIOD
    bits, edges = sample_at_edges(time, data["v(clk)"], data["v(bs)"], half, start, CYCLES)
    stop = edges[-1] + PERIOD
    pins = (mean_in_window(time, data["v(inp)"], edges[0], stop)
            - mean_in_window(time, data["v(inn)"], edges[0], stop))
    ones = density(bits)
    say(f"density {ones:.4f} over {CYCLES} cycles from {edges[0] * 1e6:.2f} us, {pins * 1e3:.2f} mV at the pins")
    print(f"density_error_pct = {density_error_pct(ones, pins, SPAN):.4f}")

    # Supply current in reset once the bias has settled, during the search, and while converting
    phases = {"reset": (RESET_HELD_FROM, RESET_RELEASE - 0.2e-6),
              "search": (RESET_RELEASE + 0.5e-6, eoc_time - (QUANTIZER_SETTLE + 1) * PERIOD),
              "convert": (edges[0], stop)}
    currents = {phase: -mean_in_window(time, data["i(vsupply)"], begin, end) for phase, (begin, end) in phases.items()}
    print(f"power_mw = {currents['convert'] * vdd * 1e3:.4f}")
    for phase, (begin, end) in phases.items():
        say(f"supply current {currents[phase] * 1e3:.3f} mA {phase} ({begin * 1e6:.2f} to {end * 1e6:.2f} us)")
        print(f"supply_{phase}_ma = {currents[phase] * 1e3:.4f}")

    # Common-mode pin under the sensor and the converting loop
    pin = data["v(vcm)"]
    inside = (time >= edges[0]) & (time <= stop)
    pin_error = mean_in_window(time, pin, edges[0], stop) - vdd / 2
    ripple = pin[inside].max() - pin[inside].min()
    say(f"vcm pin {pin_error * 1e3:+.2f} mV from vdd/2 while converting, {ripple * 1e3:.2f} mV peak to peak")
    print(f"vcm_pin_error_mv = {pin_error * 1e3:.3f}")
    print(f"vcm_pin_ripple_mv = {ripple * 1e3:.3f}")

    # Every decision from eoc to the last sampled bit
    report_decisions("system", time, data["v(clk)"], data["v(xdut.x2p)"] - data["v(xdut.x2n)"], data["v(xdut.q)"],
                     data["v(bs)"], half, eoc_time, edges[-1] + PERIOD / 4)
    return code


def report_decisions(bench, time, clock, x2, q, bs, half, start, stop):
    """Check the quantizer's decisions and the DAC's bs edges, and print their counts."""
    result = check_decisions(time, clock, x2, q, bs, half, start, stop, DECISION_THRESHOLD, UPDATE_WINDOW)
    print(f"{bench}: {result['decisions']} decisions checked, {result['wrong']} against x2 (largest "
        f"{result['worst_v'] * 1e3:.1f} mV), {result['unjudged']} within {DECISION_THRESHOLD * 1e3:.0f} mV, "
        f"{result['edges_outside']} bs edges outside the update window, {result['missed']} bits not followed",
          flush=True)
    print(f"decisions_checked = {result['decisions']}")
    print(f"wrong_decisions = {result['wrong']}")
    print(f"wrong_decision_mv = {result['worst_v'] * 1e3:.3f}")
    print(f"bs_faults = {result['edges_outside'] + result['missed']}")


def measure(work, code):
    values = settings()
    vdd = values["vdd"]
    codes = {"cal": code} if code == NOMINAL_CODE else {"cal": code, "nom": NOMINAL_CODE}
    common = dict(**values, release=MEASURE_RELEASE, release_end=MEASURE_RELEASE + 200e-12, clear=CLEAR,
                  clear_end=CLEAR + 1e-9, step=STEP, step_end=STEP + 1e-9, half_vdd=vdd / 2, swing=SWING)

    # Oscillator at the nominal code
    deck = work / "measure_oscillator.sp"
    deck.write_text(MEASURE.format(**common, title="oscillator at the nominal code", data="oscillator.txt",
                                   blocks=OSCILLATOR.format(bits=code_bits(NOMINAL_CODE)), saves="v(osc)",
                                   stop=MEASURE_STOP))
    say(f"running the oscillator at code {NOMINAL_CODE}")
    run_ngspice(deck, work / "measure_oscillator.log")
    oscillator = read_wrdata(work / "oscillator.txt")

    # Oscillator at the nominal code over eight periods after its bias has settled
    edges = crossings(oscillator["time"], oscillator["v(osc)"], vdd / 2, rising=True)
    edges = edges[edges >= OSC_START]
    if edges.size < 9:
        raise MeasurementError(f"only {edges.size} oscillator edges after {OSC_START} s")
    hertz = 8 / (edges[8] - edges[0])
    say(f"code {NOMINAL_CODE}: {hertz / 1e6:.4f} MHz over eight periods from {edges[0] * 1e6:.3f} us")
    print(f"freq_uncal_pct = {(hertz / TARGET_HZ - 1) * 100:.4f}")

    # Integrators at the calibrated and nominal codes
    blocks = ""
    saves = []
    for label, value in codes.items():
        for stage, name, load in (("1", "int1", INT1_LOAD), ("2", "int2", INT2_LOAD)):
            tag = f"{name}_{label}"
            blocks += INTEGRATOR.format(name=name, tag=tag, code=value, stage=stage, bits=code_bits(value),
                                        load=load.format(tag=tag))
            saves += [f"v(in_p_{tag})", f"v(in_n_{tag})", f"v(out_p_{tag})", f"v(out_n_{tag})"]
    deck = work / "measure_integrators.sp"
    deck.write_text(MEASURE.format(**common, title="integrator time constants", data="integrators.txt",
                                   blocks=blocks, saves=" ".join(saves), stop=INTEGRATOR_STOP))
    say(f"running the integrators at codes {sorted(set(codes.values()))}")
    run_ngspice(deck, work / "measure_integrators.log")
    data = read_wrdata(work / "integrators.txt")
    time = data["time"]

    # Time constants from the slope once R_z's step has settled
    start, stop = STEP + SLOPE_WINDOW[0], STEP + SLOPE_WINDOW[1]
    for label, value in codes.items():
        for name, nominal in (("int1", TAU1), ("int2", TAU2)):
            tag = f"{name}_{label}"
            drive = mean_in_window(time, data[f"v(in_p_{tag})"] - data[f"v(in_n_{tag})"], start, stop)
            ramp = slope(time, data[f"v(out_p_{tag})"] - data[f"v(out_n_{tag})"], start, stop)
            ratio = time_constant(drive, ramp) / nominal
            say(f"code {value}: {name} time constant {ratio * nominal * 1e9:.2f} ns against {nominal * 1e9:.1f} ns")
            figure = "rc_error_pct" if label == "cal" else "rc_uncal_pct"
            print(f"{figure} = {(ratio - 1) * 100:.4f}")
            if label == "cal" and len(codes) == 1:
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
