#!/usr/bin/env python3
"""Transistor loop spectrum against the model"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from measure import MeasurementError, check_decisions, density, read_wrdata, sample_at_edges  # noqa: E402
from measure.spectrum import added_noise_sndr, band_power, bipolar, coherent_frequency, sndr_db  # noqa: E402
from model_parameters import FLICKER_CORNERS, measure_parameters, run_model  # noqa: E402
from system import (DECISION_THRESHOLD, LOOP_OPTIONS, LOOP_STEP, PERIOD, SPAN, UPDATE_WINDOW,  # noqa: E402
                    child_seconds, code_bits, run_ngspice, settings)

BENCH = "spectrum"

# Calibrated code of each corner
# The system bench at its present settings may move a code by one, so the table names its search.
CODES = {"tt": 12, "ss_cold": 3, "ff_hot": 26}
CODE_SOURCE = ("the system bench's calibration search in the CI run of commit 8d002c8 "
               "(device bypass, reltol 1e-3, 3 ns step)")

SAMPLE_RATE = 1 / PERIOD
BAND = 250e3
HIGH_BAND = (0.5e6, 2e6)
WANTED_HZ = 90e3
LEVEL_DBFS = -6.0
R_SOURCE = 500
R_IN = 20e3
RELEASE = 1e-6
CLEAR = 2e-6
SETTLE_CYCLES = 128
START = CLEAR + SETTLE_CYCLES * PERIOD

# The model runs this many records of the transistor record's length, for its spread
MODEL_RECORDS = 32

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
rsensor_p sensor_p inp {r_source}
rsensor_n sensor_n inn {r_source}

* Clock through 50 Ohm with 200 ps edges
vclock clock_source 0 pulse(0 {vdd} 0 200p 200p 15.425n 31.25n)
rclock clock_source clk 50

* Loop at a fixed code, oscillator current steered off
xbias vdd 0 vref rst_n low vcm ib_ota1 ib_ota2 ib_osc ib_relax vbp vbpc vbn vbnc bias
xint1 vdd 0 inp inn vg1p vg1n x1p x1n vcm ib_ota1 {bits} clear int1
xint2 vdd 0 x1p x1n vg2p vg2n x2p x2n vcm ib_ota2 {bits} clear int2
xcomparator vdd 0 x2p x2n clk clkb q high comparator
xdac vdd 0 q clkb vbp vbpc vbn vbnc vg1p vg1n vg2p vg2n bs dac
cbs bs 0 100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option {options}
save {saves}
tran 0.1n {stop} 0 {largest}
wrdata loop.txt {saves}
.endc
.end
"""

SAVES = "v(clk) v(bs) v(q) v(inp) v(inn) v(x1p) v(x1n) v(x2p) v(x2n)"


def say(message):
    print(f"{BENCH}: {message}", flush=True)


def dbfs(power):
    return 10 * np.log10(power / 0.5)


def amplitude(times, values, hertz):
    """Peak of the sine at hertz fitted to values by least squares."""
    phase = 2 * np.pi * hertz * times
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(times)])
    weights, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return float(np.hypot(weights[0], weights[1]))


def spectral(bits, hertz):
    """SNDR, in-band noise power and noise power between 0.5 and 2 MHz of one record."""
    samples = bipolar(bits)
    return (sndr_db(samples, SAMPLE_RATE, BAND, hertz), band_power(samples, SAMPLE_RATE, 0, BAND, hertz),
            band_power(samples, SAMPLE_RATE, *HIGH_BAND, hertz))


def model_records(work, parameters, label, cycles, hertz, source, code):
    """Spectral figures of each record of one model run at the held code."""
    total = MODEL_RECORDS * cycles
    model_code, bits = run_model(work, parameters, label, BENCH, cycles=total, settle=SETTLE_CYCLES,
                                 amplitude_v=f"{source:.6f}", frequency_hz=f"{hertz:.6f}", held_code=code)
    np.savetxt(work / f"model_{label}_bitstream.txt", bits[:cycles].astype(int), fmt="%d")
    figures = np.array([spectral(record, hertz) for record in bits.reshape(MODEL_RECORDS, cycles)])
    return model_code, figures


def run_models(work, cycles, hertz, source, code):
    parameters = measure_parameters(work, BENCH)

    # Silence every noise source of the model for the noiseless run
    # The model reads the first of two equal plusargs, so the parameters themselves are zeroed.
    quiet = dict(parameters, noise_nv=0.0, dac_white_nv=0.0)
    quiet.update({f"dac_flicker{index}_nv": 0.0 for index in range(len(FLICKER_CORNERS))})

    say(f"running the model at code {code}, {MODEL_RECORDS} records of {cycles} cycles without noise and with it")
    model_code, noiseless = model_records(work, quiet, "noiseless", cycles, hertz, source, code)
    _, noisy = model_records(work, parameters, "noisy", cycles, hertz, source, code)
    r_in = 2 * parameters["r_unit_kohm"] * 1e3
    print(f"model_cal_code = {model_code}")
    print(f"model_input_dbfs = {20 * np.log10(source * r_in / (r_in + R_SOURCE) / (SPAN / 2)):.3f}")
    print(f"noise_uv = {parameters['noise_uv']:.4f}")
    print(f"dac_noise_uv = {parameters['dac_noise_uv']:.4f}")
    return noiseless, noisy


def run_transistors(work, cycles, hertz, side, code):
    values = settings()
    vdd = values["vdd"]
    stop = START + (cycles + 8) * PERIOD
    deck = work / "loop.sp"
    deck.write_text(DECK.format(**values, half_vdd=vdd / 2, side=side, hertz=hertz, r_source=R_SOURCE,
                                bits=code_bits(code), release=RELEASE, release_end=RELEASE + 200e-12, clear=CLEAR,
                                clear_end=CLEAR + 1e-9, stop=stop, options=LOOP_OPTIONS, largest=LOOP_STEP,
                                saves=SAVES))
    say(f"running {cycles} cycles of the transistor loop at code {code}, {hertz / 1e3:.4f} kHz, "
        f"to {stop * 1e6:.2f} us")
    before = child_seconds()
    run_ngspice(deck, work / "loop.log")
    print(f"loop_cpu_min = {(child_seconds() - before) / 60:.2f}")
    data = read_wrdata(work / "loop.txt")
    time = data["time"]
    half = vdd / 2

    # Bitstream at the rising clock edges
    bits, edges = sample_at_edges(time, data["v(clk)"], data["v(bs)"], half, START, cycles)
    np.savetxt(work / "bitstream.txt", bits.astype(int), fmt="%d")
    say(f"wrote {cycles} bits from {edges[0] * 1e6:.3f} us, density {density(bits):.4f}")

    # Input level at the pins over the same edges
    pins = np.interp(edges, time, data["v(inp)"] - data["v(inn)"])
    print(f"input_dbfs = {20 * np.log10(amplitude(edges, pins, hertz) / (SPAN / 2)):.3f}")

    # Integrator outputs at the decisions
    for name in ("x1", "x2"):
        output = np.interp(edges, time, data[f"v({name}p)"] - data[f"v({name}n)"])
        print(f"{name}_rms_mv = {np.sqrt(np.mean(output ** 2)) * 1e3:.2f}")
        print(f"{name}_peak_mv = {np.max(np.abs(output)) * 1e3:.2f}")

    # Check every decision from the release of the integrators to the end of the run
    x2 = data["v(x2p)"] - data["v(x2n)"]
    check = check_decisions(time, data["v(clk)"], x2, data["v(q)"], data["v(bs)"], half, CLEAR, time[-1] - PERIOD,
                            DECISION_THRESHOLD, UPDATE_WINDOW)
    say(f"{check['decisions']} decisions checked, {check['wrong']} wrong beyond {DECISION_THRESHOLD * 1e3:.0f} mV, "
        f"{check['unjudged']} within it, {check['edges_outside']} bs edges outside the update window, "
        f"{check['missed']} windows ending away from their decision")
    print(f"decisions = {check['decisions']}")
    print(f"wrong_decisions = {check['wrong']}")
    print(f"wrong_worst_mv = {check['worst_v'] * 1e3:.2f}")
    print(f"unjudged_decisions = {check['unjudged']}")
    print(f"bs_edges_outside = {check['edges_outside']}")
    print(f"bs_windows_missed = {check['missed']}")
    print(f"bs_faults = {check['edges_outside'] + check['missed']}")
    return bits


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cycles", type=int, default=int(os.environ.get("SPECTRUM_CYCLES", 8192)))
    cycles = parser.parse_args().cycles
    work = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner not in CODES:
        say(f"failed: no calibrated code for corner '{corner}'")
        return 1
    code = CODES[corner]
    hertz = coherent_frequency(SAMPLE_RATE, cycles, WANTED_HZ)

    # Scale the source so that the pins see the level through the source and nominal input resistors
    peak = SPAN / 2 * 10 ** (LEVEL_DBFS / 20)
    side = peak / 2 * (R_IN + R_SOURCE) / R_IN
    say(f"code {code} from {CODE_SOURCE}")
    say(f"simulator options {LOOP_OPTIONS}, largest step {LOOP_STEP}")
    print(f"code = {code}")
    print(f"cycles = {cycles}")
    print(f"input_hz = {hertz:.4f}")
    print(f"source_mv = {2 * side * 1e3:.4f}")
    print(f"model_records = {MODEL_RECORDS}")
    try:
        noiseless, noisy = run_models(work, cycles, hertz, 2 * side, code)
        bits = run_transistors(work, cycles, hertz, side, code)
        sndr, in_band, high = spectral(bits, hertz)
    except (MeasurementError, KeyError, ValueError) as error:
        say(f"failed: {error}")
        return 1

    # Transistor record against the model's first record and its spread
    print(f"sndr_db = {sndr:.3f}")
    print(f"inband_dbfs = {dbfs(in_band):.3f}")
    print(f"high_dbfs = {dbfs(high):.3f}")
    print(f"model_sndr_db = {noiseless[0, 0]:.3f}")
    print(f"model_inband_dbfs = {dbfs(noiseless[0, 1]):.3f}")
    print(f"model_high_dbfs = {dbfs(noiseless[0, 2]):.3f}")
    print(f"model_sndr_mean_db = {noiseless[:, 0].mean():.3f}")
    print(f"model_sndr_sigma_db = {noiseless[:, 0].std(ddof=1):.3f}")
    print(f"model_sndr_min_db = {noiseless[:, 0].min():.3f}")
    print(f"model_sndr_max_db = {noiseless[:, 0].max():.3f}")
    print(f"model_high_mean_dbfs = {dbfs(noiseless[:, 2].mean()):.3f}")
    print(f"model_noisy_sndr_mean_db = {noisy[:, 0].mean():.3f}")

    # Add the model's noise to the transistor record as an in-band noise power
    added = noisy[:, 1].mean() - noiseless[:, 1].mean()
    try:
        estimate = added_noise_sndr(sndr, in_band, added)
    except MeasurementError as error:
        say(f"failed: {error}")
        return 1
    print(f"added_noise_dbfs = {dbfs(added):.3f}")
    print(f"sndr_noise_estimate_db = {estimate:.3f}")
    say(f"SNDR {sndr:.2f} dB on transistors, {noiseless[0, 0]:.2f} dB in the model; "
        f"{child_seconds() / 60:.2f} CPU-minutes in ngspice and the model")
    print(f"bench_cpu_min = {child_seconds() / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
