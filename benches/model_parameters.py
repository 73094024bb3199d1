"""Block runs that give the modulator model its corner parameters, and runs of the model"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from measure import MeasurementError, read_wrdata, crossings, slope, time_constant, mean_in_window  # noqa: E402
from measure.charge import charge_delay  # noqa: E402
from measure.spectrum import read_bits  # noqa: E402
import system  # noqa: E402
from system import child_seconds, code_bits  # noqa: E402

MODEL = ROOT / "build" / "model" / "Vmodulator_tb"
PERIOD = 31.25e-9
BAND = 250e3
NOISE_LOW = 500.0
NOISE_HIGH = 10e6
FLICKER_CORNERS = tuple(100.0 * 10 ** (index / 2) for index in range(11))
TAP_RATIO = 1.50

HEAD = """.include {header}
.include {netlist}
.include {root}/build/netlist/oscillator.spice

vsupply vdd 0 {vdd}
vreference vref 0 0.5
vhigh high 0 {vdd}
vlow low 0 0
"""

# Transient control block of every deck
CONTROL = """.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{comment}option {options}
save {saves}
tran {step} {stop} 0 {largest}
wrdata {data} {saves}
.endc
.end
"""

# Opamp gain and bandwidth of int1 in situ at code 14, its input noise with and without the DAC,
# and one unit resistor
AC = """model parameters, opamp and noise of int1
{head}
vreset rst_n 0 {vdd}
vcommon sc 0 {half_vdd}
{loops}
* One unit resistor on 0.1 V
vunit unit 0 0.1
xunit unit 0 0 sky130_fd_pr__res_high_po w=1.41 l=42.2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vout_dm = v(x1p_dac)-v(x1n_dac)
let vout_dm_alone = v(x1p_alone)-v(x1n_alone)
let r_unit_kohm = 0.1/abs(i(vunit))/1e3
echo "output_dm_v = $&vout_dm"
echo "output_dm_alone_v = $&vout_dm_alone"
echo "r_unit_kohm = $&r_unit_kohm"
ac dec 10 10 1g
let gain_mag = db((v(x1p_dac)-v(x1n_dac))/(v(vg1p_dac)-v(vg1n_dac)))
meas ac gain_db find gain_mag at=100
meas ac gain_10meg find gain_mag at=10meg
let ugb_mhz = 10*10^(gain_10meg/20)
echo "gain_db = $&gain_db"
echo "ugb_mhz = $&ugb_mhz"
* KLU breaks .noise, so this deck keeps the default solver
noise v(x1p_dac,x1n_dac) vsensor_p_dac dec 6 {noise_low} {noise_high}
setplot noise1
wrdata noise_dac.txt inoise_spectrum
noise v(x1p_alone,x1n_alone) vsensor_p_alone dec 6 {noise_low} {noise_high}
setplot noise3
wrdata noise_alone.txt inoise_spectrum
.endc
.end
"""

# One loop filter at code 14, reset open, the DAC held at bit 0 with the clock low in one copy
AC_LOOP = """
* Loop filter {tag}, sensor through 500 Ohm a side and the signal on the p side only
xbias_{tag} vdd 0 vref rst_n low vcm_{tag} ib1_{tag} ib2_{tag} ibo_{tag} ibr_{tag} vbp_{tag} vbpc_{tag} vbn_{tag} vbnc_{tag} bias
vsensor_p_{tag} sp_{tag} sc dc 0 ac 1
rsensor_p_{tag} sp_{tag} inp_{tag} 500
rsensor_n_{tag} sc inn_{tag} 500
xint1_{tag} vdd 0 inp_{tag} inn_{tag} vg1p_{tag} vg1n_{tag} x1p_{tag} x1n_{tag} vcm_{tag} ib1_{tag} low high high high low low int1
xint2_{tag} vdd 0 x1p_{tag} x1n_{tag} vg2p_{tag} vg2n_{tag} x2p_{tag} x2n_{tag} vcm_{tag} ib2_{tag} low high high high low low int2
{dac}xcomparator_{tag} vdd 0 x2p_{tag} x2n_{tag} low clkb_{tag} q_{tag} high comparator
* DC servo on each differential output, far below 1 Hz
gi1_{tag} 0 sv1_{tag} x1p_{tag} x1n_{tag} 1u
cs1_{tag} sv1_{tag} 0 1k
rs1_{tag} sv1_{tag} 0 1e15
gs1p_{tag} vg1p_{tag} 0 sv1_{tag} 0 1u
gs1n_{tag} 0 vg1n_{tag} sv1_{tag} 0 1u
gi2_{tag} 0 sv2_{tag} x2p_{tag} x2n_{tag} 1u
cs2_{tag} sv2_{tag} 0 1k
rs2_{tag} sv2_{tag} 0 1e15
gs2p_{tag} vg2p_{tag} 0 sv2_{tag} 0 1u
gs2n_{tag} 0 vg2n_{tag} sv2_{tag} 0 1u
"""

AC_DAC = """xdac_{tag} vdd 0 low low vbp_{tag} vbpc_{tag} vbn_{tag} vbnc_{tag} vg1p_{tag} vg1n_{tag} vg2p_{tag} vg2n_{tag} bs_{tag} dac
cbs_{tag} bs_{tag} 0 100f
"""

# int1 time constants at codes 0 and 31 from the step response, then the output limit
INTEGRATORS = """model parameters, int1 time constants
{head}
vreset rst_n 0 {vdd}
vheld held 0 {half_vdd}
vclear clear 0 pwl(0 {vdd} {clear} {vdd} {clear_end} 0)

* Drive through 500 Ohm a side, a small step and then a large one into the limit
vstep_p step_p 0 pwl(0 {half_vdd} {step} {half_vdd} {step_end} {{{half_vdd} + {swing}}} {push} {{{half_vdd} + {swing}}} {push_end} {{{half_vdd} + {push_swing}}})
vstep_n step_n 0 pwl(0 {half_vdd} {step} {half_vdd} {step_end} {{{half_vdd} - {swing}}} {push} {{{half_vdd} - {swing}}} {push_end} {{{half_vdd} - {push_swing}}})
{blocks}
{control}"""

# Comparator delay and offset, DAC currents and edge delay
QUANTIZER = """model parameters, comparator and DAC
{head}
vreset rst_n 0 {vdd}
xbias vdd 0 vref rst_n low vcm ib1 ib2 ib_osc ib_relax vbp vbpc vbn vbnc bias

* Clock through 50 Ohm with 200 ps edges
vclock clock_source 0 pulse(0 {vdd} 0 200p 200p 15.425n 31.25n)
rclock clock_source clk 50

* Input through 100 Ohm a side, alternating 1 mV and then a slow ramp
vinput_p input_p 0 pwl({input_p})
vinput_n input_n 0 pwl({input_n})
rinput_p input_p cinp 100
rinput_n input_n cinn 100
xcomparator vdd 0 cinp cinn clk clkb q high comparator

* DAC into held virtual grounds, the first stage at the sensor common mode and the second at vcm
xdac vdd 0 q clkb vbp vbpc vbn vbnc o1p o1n o2p o2n bs dac
vo1p o1p 0 {half_vdd}
vo1n o1n 0 {half_vdd}
vo2p o2p vcm 0
vo2n o2n vcm 0
cbs bs 0 100f

{control}"""

QUANTIZER_SAVES = "v(clk) v(q) v(cinp) v(cinn) i(vo1p) i(vo1n) i(vo2p) i(vo2n)"
ALTERNATING_CYCLES = 8
RAMP_CYCLES = 16
RAMP_MV = 0.25
# Charge window of a DAC edge, before and after the falling clock
DAC_WINDOW = (3e-9, 12e-9)

# Relax delay in the oscillator at code 14, on its own bias, started from its operating point
OSCILLATOR = """model parameters, relax delay
{head}
vreset rst_n 0 {vdd}
venable en 0 pwl(0 0 {enable} 0 {enable_end} {vdd})
xbias vdd 0 vref rst_n en vcm ib1 ib2 ibo ibr vbp vbpc vbn vbnc bias
xoscillator vdd 0 en ibo ibr vcm low high high high low osc oscillator
cosc osc 0 10f

{control}"""

OSC_ENABLE = 0.1e-6
# Time the periods from 2.5 us, because relax holds its state until the copy's common mode is back
# from the low rail, 1.5 us after the enable at ss_cold, and the first period after that runs 4% short
OSC_SETTLED = 2.5e-6
OSC_STOP = 5.3e-6
OSC_CODE = 14


def say(bench, message):
    print(f"{bench}: {message}", flush=True)


def settings():
    values = system.settings()
    values["half_vdd"] = values["vdd"] / 2
    values["head"] = HEAD.format(**values)
    return values


def bench_main(bench, body):
    """Run a command bench in its folder, and fail on any measurement that cannot be made."""
    work = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        body(work)
    except (MeasurementError, KeyError, ValueError) as error:
        say(bench, f"failed: {error}")
        return 1
    say(bench, f"{child_seconds() / 60:.2f} CPU-minutes in ngspice and the model")
    return 0


def run_ngspice(deck_path, log_path):
    system.run_ngspice(deck_path, log_path)
    return Path(log_path).read_text(errors="replace")


def printed(text, name):
    """Last value echoed as 'name = value' in an ngspice log."""
    values = []
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() == name:
            try:
                values.append(float(parts[1].split()[0]))
            except (ValueError, IndexError):
                raise MeasurementError(f"unreadable value of {name}: {line.strip()}") from None
    if not values or not math.isfinite(values[-1]):
        raise MeasurementError(f"no value of {name} in the log")
    return values[-1]


def band_rms(frequency, density, low, high):
    """Root of the integrated square of a noise density between two frequencies."""
    grid = np.logspace(np.log10(low), np.log10(high), 400)
    power = np.interp(np.log10(grid), np.log10(frequency), density ** 2)
    return float(np.sqrt(np.trapezoid(power, grid)))


def flicker_fit(frequency, density):
    """Densities of the model's one-pole noise sources and of its white source that fit a spectrum."""
    corners = np.array(FLICKER_CORNERS)
    basis = 1 / (1 + (frequency[:, None] / corners[None, :]) ** 2)
    basis = np.hstack([basis, np.ones((frequency.size, 1))])

    # Weigh each point by its own level, so the fit holds in relative terms over five decades
    weights = 1 / density ** 2
    solution, _ = optimize.nnls(basis * weights[:, None], density ** 2 * weights)
    fitted = np.sqrt(basis @ solution)
    worst = float(np.max(np.abs(fitted / density - 1)))
    return np.sqrt(solution[:-1]), float(np.sqrt(solution[-1])), worst


def measure_ac(work, values, bench):
    deck = work / "parameters_ac.sp"
    loops = (AC_LOOP.format(tag="dac", dac=AC_DAC.format(tag="dac")) + AC_LOOP.format(tag="alone", dac=""))
    deck.write_text(AC.format(**values, loops=loops, noise_low=NOISE_LOW, noise_high=NOISE_HIGH))
    say(bench, "running the opamp and noise deck")
    text = run_ngspice(deck, work / "parameters_ac.log")
    for name in ("output_dm_v", "output_dm_alone_v"):
        output = printed(text, name)
        if abs(output) > 0.05:
            raise MeasurementError(f"int1 output {output * 1e3:.1f} mV from zero, the servo did not hold it")

    # Split the input noise into the loop filter's own and the DAC's
    with_dac = read_wrdata(work / "noise_dac.txt")
    alone = read_wrdata(work / "noise_alone.txt")
    frequency = with_dac["frequency"]
    if frequency.size != alone["frequency"].size or np.any(frequency != alone["frequency"]):
        raise MeasurementError("the two noise runs have different frequencies")
    own = alone["inoise_spectrum"]
    dac = np.sqrt(np.maximum(with_dac["inoise_spectrum"] ** 2 - own ** 2, (0.01 * own) ** 2))
    noise_uv = band_rms(frequency, own, NOISE_LOW, BAND) * 1e6
    dac_uv = band_rms(frequency, dac, NOISE_LOW, BAND) * 1e6
    flicker, white, worst = flicker_fit(frequency, dac)
    say(bench, f"input noise in {NOISE_LOW:.0f} Hz to {BAND / 1e3:.0f} kHz: {noise_uv:.2f} uV of the loop filter, "
               f"{dac_uv:.2f} uV of the DAC held at one bit; the DAC fit is within {worst * 100:.1f}%")
    if worst > 0.25:
        raise MeasurementError(f"the fit of the DAC noise misses a point by {worst * 100:.0f}%")
    parameters = {"r_unit_kohm": printed(text, "r_unit_kohm"), "gain_db": printed(text, "gain_db"),
                  "ugb_mhz": printed(text, "ugb_mhz"), "noise_uv": noise_uv, "dac_noise_uv": dac_uv,
                  "noise_nv": noise_uv * 1e3 / math.sqrt(BAND - NOISE_LOW), "dac_white_nv": white * 1e9}
    for index, value in enumerate(flicker):
        parameters[f"dac_flicker{index}_nv"] = value * 1e9
    return parameters


def measure_integrators(work, values, bench):
    clear, step, push = 50e-9, 60e-9, 420e-9
    stop = 1.0e-6
    codes = (0, 31)
    # Place int1 as the system bench does, on its own bias and loaded by R2 of int2
    blocks = "".join(system.INTEGRATOR.format(name="int1", tag=f"code{code}", code=code, stage="1",
                                              bits=code_bits(code), load=system.INT1_LOAD.format(tag=f"code{code}"))
                     for code in codes)
    saves = " ".join(f"v(in_p_code{code}) v(in_n_code{code}) v(out_p_code{code}) v(out_n_code{code})"
                     for code in codes)
    deck = work / "parameters_integrators.sp"
    control = CONTROL.format(comment="", options="klu", saves=saves, step="0.2n", stop=stop, largest="2n",
                             data="integrators.txt")
    deck.write_text(INTEGRATORS.format(**values, blocks=blocks, control=control, clear=clear,
                                       clear_end=clear + 1e-9, step=step, step_end=step + 1e-9, swing=0.05, push=push,
                                       push_end=push + 1e-9, push_swing=0.3))
    say(bench, "running int1 at codes 0 and 31")
    run_ngspice(deck, work / "parameters_integrators.log")
    data = read_wrdata(work / "integrators.txt")
    time = data["time"]

    # Time constant from the slope, then R_in C_u from the difference of the two codes
    taus = {}
    for code in codes:
        drive = mean_in_window(time, data[f"v(in_p_code{code})"] - data[f"v(in_n_code{code})"], step + 30e-9,
                               step + 300e-9)
        ramp = slope(time, data[f"v(out_p_code{code})"] - data[f"v(out_n_code{code})"], step + 30e-9, step + 300e-9)
        taus[code] = time_constant(drive, ramp)
        say(bench, f"int1 at code {code}: time constant {taus[code] * 1e9:.2f} ns")
    unit_ns = (taus[31] - taus[0]) / 31 * 1e9
    if not 0.5 < unit_ns < 5:
        raise MeasurementError(f"R_in C_u of {unit_ns:.3f} ns is not believable")

    # Output limit with the large drive, from the code with the faster ramp
    out = data["v(out_p_code0)"] - data["v(out_n_code0)"]
    swing = abs(mean_in_window(time, out, stop - 100e-9, stop))
    late = abs(mean_in_window(time, out, stop - 200e-9, stop - 100e-9))
    if abs(swing - late) > 0.01 or swing < 0.3:
        raise MeasurementError(f"int1 output not at its limit by the end ({late:.3f} V, then {swing:.3f} V)")
    return {"tau_unit_ns": unit_ns, "tau_code0_ns": taus[0] * 1e9, "swing_v": swing}


def quantizer_inputs(half_vdd):
    """Piecewise-linear sources of the comparator input, p and n, the start of the ramps and their turn."""
    levels = [1e-3 if cycle % 2 == 0 else -1e-3 for cycle in range(ALTERNATING_CYCLES)]
    points = [(0.0, levels[0])]

    # Change the input late in each cycle, well before the next decision
    for cycle in range(1, ALTERNATING_CYCLES):
        change = (cycle - 0.4) * PERIOD
        points += [(change, levels[cycle - 1]), (change + 0.2e-9, levels[cycle])]

    # Ramp up and mirror the ramp back down about a turn midway between two decisions
    # The decisions on the way down then see the levels of those on the way up, so a comparator
    # without hysteresis reads none.
    ramp_start = (ALTERNATING_CYCLES - 0.4) * PERIOD
    rising = ramp_start + 0.2e-9
    turn = (ALTERNATING_CYCLES + RAMP_CYCLES - 0.5) * PERIOD
    peak = -RAMP_MV * 1e-3 + 2 * RAMP_MV * 1e-3 * (turn - rising) / (RAMP_CYCLES * PERIOD)
    points += [(ramp_start, levels[-1]), (rising, -RAMP_MV * 1e-3), (turn, peak),
               (2 * turn - rising, -RAMP_MV * 1e-3)]
    source_p = " ".join(f"{t:.5e} {half_vdd + v / 2:.7f}" for t, v in points)
    source_n = " ".join(f"{t:.5e} {half_vdd - v / 2:.7f}" for t, v in points)
    return source_p, source_n, ramp_start, turn


def switching_level(time, data, q, rises, half, start, stop, upward):
    """Input level at which the comparator switches on one ramp, from the decisions either side of it."""
    decisions = []
    for edge in rises[(rises > start) & (rises < stop)]:
        level = np.interp(edge, time, data["v(cinp)"] - data["v(cinn)"])
        decisions.append((level, np.interp(edge + PERIOD / 2, time, q) > half))
    lows = [level for level, bit in decisions if not bit]
    highs = [level for level, bit in decisions if bit]
    direction = "up" if upward else "down"
    if not lows or not highs or max(lows) - min(highs) > 0.3e-3:
        raise MeasurementError(f"the comparator did not switch cleanly on the ramp {direction}")
    return (max(lows) + min(highs)) / 2


def dac_charge_delays(time, current, falls, q, half):
    """Charge-equivalent delays of the rising and falling bits of one DAC current, after the falling clock."""
    delays = {True: [], False: []}
    for previous, edge in zip(falls[1:-1], falls[2:]):
        bit = np.interp(edge - DAC_WINDOW[0], time, q) > half
        if bit == (np.interp(previous - DAC_WINDOW[0], time, q) > half):
            raise MeasurementError(f"the bit did not change at the falling edge at {edge * 1e9:.2f} ns")
        initial = mean_in_window(time, current, previous + 0.5 * PERIOD, previous + 0.75 * PERIOD)
        final = mean_in_window(time, current, edge + 0.5 * PERIOD, edge + 0.75 * PERIOD)
        delays[bit].append(charge_delay(time, current, edge, edge - DAC_WINDOW[0], edge + DAC_WINDOW[1],
                                        initial, final))
    if not delays[True] or not delays[False]:
        raise MeasurementError("the DAC saw no rising or no falling bit")
    return float(np.mean(delays[True])), float(np.mean(delays[False]))


def measure_quantizer(work, values, bench):
    source_p, source_n, ramp_start, turn = quantizer_inputs(values["half_vdd"])
    stop = 2 * turn - ramp_start + PERIOD
    deck = work / "parameters_quantizer.sp"
    control = CONTROL.format(comment="* Gear integration keeps the currents into the held outputs from ringing at each edge\n",
                             options="klu method=gear", saves=QUANTIZER_SAVES, step="0.02n", stop=stop, largest="0.2n",
                             data="quantizer.txt")
    deck.write_text(QUANTIZER.format(**values, input_p=source_p, input_n=source_n, control=control))
    say(bench, "running the comparator and DAC deck")
    run_ngspice(deck, work / "parameters_quantizer.log")
    data = read_wrdata(work / "quantizer.txt")
    time = data["time"]
    half = values["half_vdd"]
    rises = crossings(time, data["v(clk)"], half, rising=True)
    falls = crossings(time, data["v(clk)"], half, rising=False)
    q = data["v(q)"]

    # Decision delay while the input alternates, from the second decision on
    delays = []
    for edge in rises[1:ALTERNATING_CYCLES]:
        after = crossings(time, q, half, rising=True)
        after = np.concatenate([after, crossings(time, q, half, rising=False)])
        after = after[(after > edge) & (after < edge + PERIOD / 2)]
        if after.size != 1:
            raise MeasurementError(f"the comparator did not toggle once after the edge at {edge * 1e9:.2f} ns")
        delays.append(after[0] - edge)
    cmp_delay = float(np.mean(delays))

    # DAC edge delay from the falling clock to the last zero crossing of the differential I1
    # The switch gates kick the current across zero for a few picoseconds ahead of the edge.
    i1 = data["i(vo1p)"] - data["i(vo1n)"]
    i2 = data["i(vo2p)"] - data["i(vo2n)"]
    zero = np.concatenate([crossings(time, i1, 0.0, rising=True), crossings(time, i1, 0.0, rising=False)])
    dac_delays = []
    for edge in falls[1:ALTERNATING_CYCLES]:
        near = zero[(zero > edge) & (zero < edge + PERIOD / 2)]
        if near.size == 0 or near.max() - near.min() > 0.5e-9:
            raise MeasurementError(f"I1 did not switch cleanly after the falling edge at {edge * 1e9:.2f} ns")
        dac_delays.append(near.max() - edge)
    dac_delay = float(np.mean(dac_delays))

    # Settled currents in the last quarter of each period while the input alternates
    settled1, settled2 = [], []
    for edge in falls[1:ALTERNATING_CYCLES]:
        settled1.append(abs(mean_in_window(time, i1, edge + 0.5 * PERIOD, edge + 0.75 * PERIOD)) / 2)
        settled2.append(abs(mean_in_window(time, i2, edge + 0.5 * PERIOD, edge + 0.75 * PERIOD)) / 2)

    # Charge-equivalent delays of both DAC currents for rising and falling bits
    rise1, fall1 = dac_charge_delays(time, i1, falls[:ALTERNATING_CYCLES], q, half)
    rise2, fall2 = dac_charge_delays(time, i2, falls[:ALTERNATING_CYCLES], q, half)

    # Switching levels on the ramps up and down, each midway between the highest level decided low
    # and the lowest decided high
    # Near the threshold the decision remembers the last one by some tens of microvolts.
    upward = switching_level(time, data, q, rises, half, ramp_start + PERIOD, turn, True)
    downward = switching_level(time, data, q, rises, half, turn, 2 * turn - ramp_start - PERIOD, False)
    return {"cmp_delay_ns": cmp_delay * 1e9, "dac_delay_ns": dac_delay * 1e9,
            "cmp_offset_mv": -(upward + downward) / 2 * 1e3, "cmp_hysteresis_mv": (upward - downward) * 1e3,
            "i1_ua": float(np.mean(settled1)) * 1e6, "i2_ua": float(np.mean(settled2)) * 1e6,
            "dac_delay_rise_ns": rise1 * 1e9, "dac_delay_fall_ns": fall1 * 1e9,
            "dac2_delay_rise_ns": rise2 * 1e9, "dac2_delay_fall_ns": fall2 * 1e9}


def measure_oscillator(work, values, bench):
    control = CONTROL.format(comment="* Hold reltol at 1e-4 with a 1 ns step and no device bypass, as the system bench times the relax trips\n",
                             options="reltol=1e-4 bypass=0", saves="v(osc)", step="0.1n", stop=OSC_STOP,
                             largest="1n", data="oscillator.txt")
    deck = work / "parameters_oscillator.sp"
    deck.write_text(OSCILLATOR.format(**values, enable=OSC_ENABLE, enable_end=OSC_ENABLE + 1e-9, control=control))
    say(bench, f"running the oscillator at code {OSC_CODE}")
    run_ngspice(deck, work / "parameters_oscillator.log")
    data = read_wrdata(work / "oscillator.txt")
    edges = crossings(data["time"], data["v(osc)"], values["half_vdd"], rising=True)
    edges = edges[edges > OSC_SETTLED]
    if edges.size < 3:
        raise MeasurementError(f"only {edges.size} oscillator edges after {OSC_SETTLED * 1e6:.1f} us")
    return {"osc_period_ns": (edges[-1] - edges[0]) / (edges.size - 1) * 1e9}


def relax_delay_ns(parameters, code):
    """Relax delay t_d that gives the measured period in T_osc = 4 r (tau1 + 1/w_u) + 4 (t_d + 1/w_u)."""
    lag_ns = 1e3 / (2 * math.pi * parameters["ugb_mhz"])
    tau_ns = parameters["tau_unit_ns"] * (31 + code)
    return parameters["osc_period_ns"] / 4 - TAP_RATIO * (tau_ns + lag_ns) - lag_ns


def measure_parameters(work, bench):
    """Every model parameter at this corner, from the blocks."""
    values = settings()
    parameters = {}
    parameters.update(measure_ac(work, values, bench))
    parameters.update(measure_integrators(work, values, bench))
    parameters.update(measure_quantizer(work, values, bench))
    parameters.update(measure_oscillator(work, values, bench))
    parameters["c_unit_ff"] = parameters["tau_unit_ns"] / (2 * parameters["r_unit_kohm"]) * 1e3

    # Take t_d from the period, because the drive switches kick vd as it trips and leave the
    # threshold crossing itself ill-defined
    parameters["relax_delay_ns"] = relax_delay_ns(parameters, OSC_CODE)
    if not 0 < parameters["relax_delay_ns"] < 10:
        raise MeasurementError(f"a relax delay of {parameters['relax_delay_ns']:.2f} ns is not believable")
    for name, value in parameters.items():
        say(bench, f"parameter {name} = {value:.5g}")
    return parameters


def model_arguments(parameters):
    """Plusargs of the model from the measured parameters."""
    names = ["r_unit_kohm", "c_unit_ff", "i1_ua", "i2_ua", "gain_db", "ugb_mhz", "swing_v", "dac_delay_rise_ns",
             "dac_delay_fall_ns", "dac2_delay_rise_ns", "dac2_delay_fall_ns", "cmp_offset_mv", "cmp_delay_ns",
             "noise_nv", "dac_white_nv", "tau_unit_ns", "relax_delay_ns"]
    names += [f"dac_flicker{index}_nv" for index in range(len(FLICKER_CORNERS))]
    arguments = [f"+{name}={parameters[name]:.6g}" for name in names]
    arguments.append(f"+tap_ratio={TAP_RATIO}")
    return arguments


def run_model(work, parameters, label, bench, **settings_):
    """Calibrate and convert once, and return the calibrated code and the bits."""
    if not MODEL.exists():
        raise MeasurementError(f"no model build at {MODEL}, run make all")
    bits_file = work / f"bits_{label}.txt"
    arguments = model_arguments(parameters) + [f"+bits_file={bits_file}"]
    arguments += [f"+{name}={value}" for name, value in settings_.items()]
    log_path = work / f"model_{label}.log"
    with open(log_path, "w") as log:
        log.write(" ".join([str(MODEL)] + arguments) + "\n")
        log.flush()
        result = subprocess.run([str(MODEL)] + arguments, stdout=log, stderr=subprocess.STDOUT, cwd=work)
    text = log_path.read_text(errors="replace")
    if result.returncode != 0 or "bits written" not in text:
        raise MeasurementError(f"the model run {label} failed, see {log_path}")
    code = int(printed(text, "cal_code"))
    if printed(text, "cal_fail") != 0:
        raise MeasurementError(f"the model's calibration failed in run {label}")
    cycles = int(settings_.get("cycles", 65536))
    say(bench, f"model run {label}: calibrated code {code}")
    return code, read_bits(bits_file, cycles)
