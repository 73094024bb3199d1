# Modulator model

The model is a real-number SystemVerilog description of the whole modulator. It calibrates with the product's own controller (rtl/cal_ctrl.sv) against the oscillator model (model/relax_osc.sv), and then converts with the loop model (model/rcdsm_loop.sv) at the code it found. model/modulator_tb.sv wires the three together as the top cell does, drives the sensor and writes one bit a clock cycle. With the plusarg x2_file it also writes, beside each bit, the value of x2 at the decision that the bit carries. The model compiles in Icarus (`iverilog -g2012`). The benches run a Verilator build of it, because Icarus would need about 200 s for the 65536 cycles of one conversion (scaled from a run of 2000 cycles) and Verilator needs about 10 s. `make all` builds both into build/model/.

The sndr and agreement benches give the model its parameters from block simulations at the corner they run, as plusargs. Without plusargs the model takes the design values in its own source.

## Loop equations

All voltages are differential and every element is the one of a single side. The two DAC cells each sink I on one side and source it on the other, so the differential current into a virtual ground is 2 I. The opamp has one pole, so its output follows dx/dt = -ω_u (x / A0 + v_g), where v_g is the differential virtual ground.

| Stage | State equations |
|---|---|
| int1 | v_g1 = v_c1 + x1, dv_c1/dt = ((v_in - v_g1) / (R_in + R_s) - 2 d1 I1) / C1, dx1/dt = -ω_u (x1 / A0 + v_g1) |
| int2 | v_g2 = v_z + v_c2 + x2, i2 = (x1 - v_g2) / R2 + 2 d2 I2, dv_z/dt = (i2 - v_z / R_z) / C_z, dv_c2/dt = i2 / C2, dx2/dt = -ω_u (x2 / A0 + v_g2) |
| Output limit | x1 and x2 are held within ±V_swing |
| Comparator | at the rising clock edge, q = 1 when x2 + V_os > 0, valid t_cmp later; q holds while q_en is low |
| DAC | d1 (DAC1) and d2 (DAC2) are +1 while the latched bit is 1, else -1. Each switches max(T/2, t_cmp) plus its own delay for a rising or a falling bit after the rising edge, plus the extra delay of the delay sweep |

The bank is C1 = C2 = (31 + code) C_u. R_in = 2 R_u, R2 = 3 R_u and R_z = 0.6 R_u are the built ratios, and C_z, the MIM capacitor across each R_z, is taken as 3.4 C_u. v_c1 and v_c2 are the voltages across the banks and v_z the voltage across R_z. While lf_reset is high every state is held at zero, so the model does not follow the rail that the held DAC bit drives the integrators to during the search, and starts each conversion from zero. Both inversions of the active-RC stages are kept, so DAC1 subtracts from the input current of int1 while DAC2 adds to that of int2, and the bitstream is 1 for a positive input, as on the pins.

The oscillator model runs at T_osc = 4 r (τ1 + 1/ω_u) + 4 (t_d + 1/ω_u), with τ1 = R_in C_u (31 + code) and the tap ratio r = 1.50 of the relax cell's ladders.

## Integration

The loop is integrated with a fourth-order Runge-Kutta step of 0.5 ns (T/62.5). Every event, the comparator decision and each DAC edge, first brings the state up to its own time, so the DAC edges are placed exactly and do not fall onto the step grid. The sensor and the noise are sampled and held once a step.

`make model-step` converts a -6 dBFS sine at the model's design values with steps of 0.5 and 0.25 ns and fails when the SNDR moves by 0.5 dB or more. In the run of 2026-12-20 on commit 3713c51 (model) it gave 67.62 dB and 67.86 dB, a change of +0.23 dB. Note that the loop is chaotic, so any change of step gives a different bitstream, and part of that change is the spread of the SNDR figure itself.

## Parameters

The benches take each parameter from a short block deck at the corner that they run, with the same corner, netlists and extracted int1 that signoff hands every other bench.

| Parameter | Plusarg | Deck | How it is taken |
|---|---|---|---|
| R_u | r_unit_kohm | opamp and noise | one res_high_po unit on 0.1 V |
| R_in C_u | tau_unit_ns | integrators | int1 at codes 0 and 31, step through 500 Ohm, slope from 30 to 300 ns after the step, (τ(31) - τ(0)) / 31 |
| C_u | c_unit_ff | | R_in C_u / (2 R_u) |
| A0 | gain_db | opamp and noise | int1 in situ at code 14 with a DC servo, v(out)/v(vg) at 100 Hz |
| ω_u | ugb_mhz | opamp and noise | the same gain at 10 MHz, times 10 MHz |
| V_swing | swing_v | integrators | int1 at code 0 driven into its limit with ±0.3 V a side |
| I1, I2 | i1_ua, i2_ua | comparator and DAC | settled differential currents into held virtual grounds, halved |
| DAC delays | dac_delay_rise_ns, dac_delay_fall_ns, dac2_delay_rise_ns, dac2_delay_fall_ns | comparator and DAC | charge-equivalent delay of I1 and of I2 after the falling clock at the pin, for bits that rise and bits that fall |
| t_cmp | cmp_delay_ns | comparator and DAC | rising clock at the pin to q at half the supply, with ±1 mV alternating |
| V_os | cmp_offset_mv | comparator and DAC | mean of the switching levels on a ramp up and a ramp down of 31.25 uV a cycle, each midway between the highest input decided low and the lowest decided high |
| t_d | relax_delay_ns | oscillator | from the period at code 14 through the period equation, with the measured R_in C_u and ω_u |
| input noise | noise_nv | opamp and noise | .noise of the loop filter without the DAC, 500 Hz to 250 kHz, as a white density |
| DAC noise | dac_white_nv, dac_flicker0_nv to dac_flicker10_nv | opamp and noise | .noise with and without the DAC held at one bit, the difference fitted by one-pole sources at 100 Hz times 10^(k/2) and a white part |

The relax delay is taken from the period because the drive switches kick vd as it trips, so the time at which vd crosses the threshold is ill-defined. At tt vd crossed the upper threshold twice in one trip, 0.63 ns before the drive turned and 0.17 ns after it.

The comparator and DAC deck feeds the clock through 50 Ohm with 200 ps edges and the input through 100 Ohm a side. It runs with Gear integration, because with the trapezoidal rule the currents into the held virtual grounds ring after each edge. The input alternates by 1 mV for eight cycles and then ramps from -0.25 mV up and back down in 16 cycles each way. The ramp turns midway between two decisions, so the decisions on the way down see the same levels as those on the way up. The comparator offset is that of the schematic without mismatch, and its resolution is the ramp's 31.25 uV a cycle.

The charge-equivalent delay of a DAC edge is the time of the ideal step between the settled currents of the two bits that carries the same charge as the real current from 3 ns before to 12 ns after the falling clock (charge_delay in measure/charge.py). The settled currents are the means over the third quarter of each bit's period. The deck times three rising and three falling bits of each current while the input alternates, and fails when a bit does not change or the current at either end of the window lies more than a tenth of the step from its settled level. The model switches each DAC at its own delay for the direction of the bit, because a difference between the rising and the falling delay adds an error at the input that the loop does not shape (see DAC edges below).

The deck also gives two figures that the model does not take, and the sndr bench prints them at every corner: cmp_hysteresis_mv, the switching level on the ramp up less the one on the ramp down, and dac_delay_ns, the time from the falling clock to the last zero crossing of the differential I1.

### Noise estimate

ngspice's transient devices are silent and it has no periodic noise analysis, so the noise of the model is an estimate from .noise at the operating point. The loop filter's own noise (the input resistors, the opamp and the 500 Ohm source) enters as a white density at the sensor. The DAC's noise is taken with its bit held, and most of it is flicker noise of the current sources and of the bias cell's mirrors. In the converter the cell swaps its source and sink between the two sides at every bit, so the model multiplies the DAC noise by the bit, which moves most of the flicker noise out of the band. This is why the DAC noise held at one bit, about 150 uV in the band at tt, costs only about 2.5 dB of SNDR. The first sndr run, which added it at the input unchopped as a white density, gave 60.3 dB at tt (see the note on the DAC noise in the sndr bench).

## Benches

The sndr bench (benches/sndr.py) runs the four block decks, then four conversions of 65536 cycles, each after its own calibration: a coherent sine of 50.29 kHz at -6 dBFS at the pins, the same with 3 ns more and 3 ns less loop delay, and -3 dBFS. measure/spectrum.py computes the SNDR in 0 to 250 kHz under a Hann window, leaving out the three bins next to DC and taking five bins as the signal. The bench prints sndr_db, which the sndr row holds to 62 dB at every corner, and sndr_late_db, sndr_early_db, sndr_m3dbfs_db, cal_code, relax_delay_ns, noise_uv, dac_noise_uv, cmp_offset_mv, cmp_hysteresis_mv, dac_delay_ns and the four DAC delays, which gate nothing.

The agreement bench (benches/agreement.py) runs the loop on transistors at code 12, where the search settles at tt (bias, int1, int2, comparator and DAC, clock through 50 Ohm with 200 ps edges, sensor at a quarter of full scale through 500 Ohm a side), released from reset on a falling clock edge. It runs at the loop decks' simulator options and largest step (LOOP_OPTIONS and LOOP_STEP in benches/system.py) and reads 512 bits after 32 cycles of settling. It then runs the block decks and the model at the same code and input. It prints these figures.

| Figure | Meaning | Row at tt |
|---|---|---|
| decisions_checked | rising clock edges from the integrators' release to the last bit of the record | |
| wrong_decisions | decisions against the sign of x2 at the rising clock, where \|x2\| exceeds DECISION_THRESHOLD (3 mV) | agreement_decisions, at most 0 |
| wrong_decision_mv | largest \|x2\| of a wrong decision, 0 when there is none | |
| bs_faults | bs edges later than UPDATE_WINDOW (3 ns) after a falling clock, and update windows that end with bs away from its decision | agreement_bs_edges, at most 0 |
| density_transistors, density_model, model_cal_code | densities of the two records, and the code that the model's own calibration finds | |
| density_diff_pct | difference of the two densities in % of full scale | model_agreement, at most 1 %FS |
| x2_peak_transistors_mv, x2_peak_model_mv | 99th percentile of \|x2\| at the decisions of the record | |
| x2_peak_diff_pct | \|x2_peak_transistors_mv / x2_peak_model_mv - 1\| in percent | model_shaping, at most 10% |
| x2_rms_transistors_mv, x2_rms_model_mv | rms of x2 at the decisions of the record | |

The decision check (check_decisions in measure/decisions.py) runs over the whole waveform after the release, so the record's bits are known to come from a loop that decided right. The density comes from the model with its noise sources, as it always has. The peak of x2 comes from the model without them, because the transistor transient is noiseless.

## Noise shaping against the transistors

The density sees only the loop's gain and offset. In scratch runs of the model with the tt parameters of the sndr bench on commit f124f89 (mean of four noise seeds each), halving I2 moved the density of the agreement run by 0.39 %FS while the SNDR fell from 65.81 to 52.58 dB, and 6 ns more loop delay left the density at 0.62109 while the SNDR fell to 61.46 dB. The model_shaping row therefore compares the swing of x2 at the decisions, which grows as the loop's noise shaping weakens. On transistors x2 is read at the rising clock at the pin, and the model writes the x2 it decided on beside each bit. Both sides use the 512 decisions of the record.

Without noise the loop falls into a limit cycle at a DC input, and offsets of some tens of microvolts choose which one (see the note on limit cycles in the agreement bench). The peak is therefore taken as the 99th percentile of \|x2\| (the five largest samples do not count), and the model's side is the mean of nine runs with the sensor 50 uV apart, from 0.1248 to 0.1252 V. That span is a fifth of one density step of 512 cycles (2 mV at the sensor). The transistors' side is one record, so it carries the whole spread of a single limit cycle, and the limit is set for that.

The limit comes from scratch runs of the model at code 12 without noise, 512 cycles after 32 of settling, with the tt parameters of `signoff sim signoff/modulator.toml sndr --corner tt` on commit 9a41da6 (2026-12-21, int1 extracted, other blocks schematic). Each loop below was run at 41 inputs 50 uV apart (0.124 to 0.126 V), and each record was compared with the nine-run mean of the unchanged model, 150.81 mV. The SNDR of each loop is the mean of four conversions of 65536 cycles with noise, at -6 dBFS and code 12 (65.96 dB for the unchanged model).

| Loop | SNDR (dB) | Figure, mean | Figure, lowest and highest record |
|---|---|---|---|
| unchanged | 65.96 | -0.1% | -6.2%, +7.7% |
| I2 2% low / 2% high | 65.52 / 65.85 | -0.8% / +0.3% | -9.4%, +11.2% |
| I1 2% low / 2% high | 66.02 / 65.75 | -1.1% / +1.4% | -7.4%, +10.1% |
| loop delay 0.25 ns shorter / longer | 65.68 / 65.40 | -0.5% / +0.1% | -9.0%, +7.6% |
| A0 of 60 dB | 66.01 | -1.0% | -22.0%, +10.2% |
| f_u of 95 MHz / 115 MHz | 65.59 / 65.80 | -0.8% / -1.1% | -7.5%, +9.1% |
| I2 24%, 25% and 26% low | 62.75, 62.82, 62.24 | +39.5% to +43.7% | +4.2%, +79.4% |
| loop delay 3.3, 3.5 and 3.7 ns longer | 62.67, 62.82, 62.54 | +27.8% to +37.7% | +8.0%, +53.3% |

Every loop that is 3 dB worse through I2 or the loop delay moves the mean figure by 28 to 44%, which is more than the limit of 10% plus the spread of the unchanged model's records (-6.2% to +7.7%). Record by record, 2.4% of the 246 records of the worse loops stayed within 10%, and 1.0% of the 410 records of the ten loops near the design went past it. The same records ranked the other figures that were tried, each at the limit that gave it the fewest errors.

| Figure | Best limit | Near records past it | Worse records within it |
|---|---|---|---|
| 99th percentile of \|x2\| (the row) | 9.5% | 1.0% | 1.2% |
| largest \|x2\| | 13% | 0.2% | 0.8% |
| rms of x2 | 6% | 5.4% | 13.4% |
| bitstream noise in 0.5 to 2 MHz | 2.1 dB | 18.5% | 16.3% |

The largest \|x2\| does about as well, but one odd cycle (the tail of the settling after the release, or a latch flip) sets it alone, so the row takes the percentile. Note that the row sees the loop filter's dynamics only. Noise that the transient does not simulate, and a loop that is worse only at other corners, stay outside it.

The model in these runs still switched both DACs at one delay, as on commit 9a41da6. Its figures against the transistors at the present commit are in the results below.

## Planted faults

tests/faults/dac_i2_half.patch draws int2's DAC source, sink and cascodes with half their fingers, so I2 falls to 2.28 uA at tt. Applied to a copy of commit 3713c51 and run with `signoff sim signoff/modulator.toml sndr --corner tt` after `make netlist`, it gave sndr_db = 53.02 dB against the row's 62 dB.

tests/faults/model_rz_dropped.patch leaves the voltage across R_z out of int2's virtual ground in the loop equations, so the model loses the R_z path and the zero that holds the loop stable with its half-period DAC delay. It is built with `make model` and must fail model_shaping. Both faults were applied with `git apply` to copies of commit de6f9f8 and run with `signoff sim signoff/modulator.toml agreement --corner tt` on 2026-12-21. The run without a fault is the one of commit a3c5624, whose benches and model de6f9f8 keeps.

| Figure | No fault | model_rz_dropped | dac_i2_half |
|---|---|---|---|
| x2_peak_transistors_mv | 142.43 | 142.43 | 451.63 |
| x2_peak_model_mv (range over the nine inputs) | 149.84 (146.92 to 155.28) | 1009.09 (679.20 to 1513.02) | 537.35 (325.88 to 688.89) |
| x2_peak_diff_pct | 4.95 | 85.89 | 15.95 |
| density_diff_pct | 0 | 0.195 | 0.195 |
| wrong_decisions, bs_faults | 0, 0 | 0, 0 | 0, 0 |

model_rz_dropped fails model_shaping by far, while the density stays within the locked row. The slip cost the model of commit 9a41da6 about 20 dB (46.19 dB in scratch runs as in the table of the previous section). dac_i2_half also fails model_shaping, but not reliably. It halves I2 in the transistors and, through the block decks, in the model, so both sides swing three to four times wider than the design and the model tracks the transistors. Near instability the limit cycles spread much further, and the model's nine runs alone span 326 to 689 mV, so another record could fall within 10%. On commit 9a41da6, with one DAC delay, the same fault gave 20.78%. The sndr row is the one that catches that fault.

## Results

The figures below are model figures, with parameters from the extracted int1 and the schematics of the other blocks. They come from `signoff sim signoff/modulator.toml sndr --corner CORNER` and `signoff sim signoff/modulator.toml agreement --corner tt` on 2026-12-21, on commit a3c5624. The sndr row is met at every corner and the stretch row of 68 dB is missed at every corner.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| sndr_db, -6 dBFS | 65.25 | 64.31 | 65.38 |
| sndr_late_db, 3 ns more loop delay | 62.72 | 62.20 | 64.36 |
| sndr_early_db, 3 ns less loop delay | 65.91 | 65.90 | 65.76 |
| sndr_m3dbfs_db, -3 dBFS | 65.60 | 64.54 | 65.28 |
| cal_code of the model | 12 | 3 | 26 |
| Code of the system bench's search, transistors (CI run of commit 5d6aa09) | 13 | 3 | 26 |
| Code of the system bench's search, transistors (CI run of commit 8d002c8) | 12 | 3 | 26 |

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| R_u (kOhm) | 9.997 | 10.975 | 8.874 |
| C_u (fF) | 88.56 | 101.29 | 76.85 |
| R_in C_u (ns) | 1.771 | 2.223 | 1.364 |
| A0 (dB) | 65.9 | 67.3 | 57.4 |
| f_u (MHz) | 105.5 | 98.7 | 115.9 |
| V_swing (V) | 1.77 | 1.60 | 1.93 |
| I1 / I2 (uA) | 12.51 / 4.55 | 11.38 / 4.12 | 14.16 / 5.17 |
| t_cmp (ns) | 0.57 | 0.84 | 0.44 |
| V_os / hysteresis (uV) | 3.4 / 0.2 | 3.4 / 0.2 | 3.4 / 0.2 |
| Oscillator period at code 14 (ns) | 519.0 | 652.6 | 401.1 |
| t_d (ns) | 2.41 | 3.96 | 1.64 |
| Input noise of the loop filter, 500 Hz to 250 kHz (uV) | 13.8 | 12.7 | 14.2 |
| DAC noise with the bit held, 500 Hz to 250 kHz (uV) | 151 | 145 | 174 |

The relax cell's comparator has since been made slower and nearly independent of the supply (see the note on the oscillator supply shift at the calibrated code). With it, `signoff sim signoff/modulator.toml sndr` on 2026-12-22 gave an oscillator period at code 14 of 520.0, 643.1 and 406.0 ns and t_d of 6.71, 6.68 and 5.99 ns at tt, ss_cold and ff_hot, and the model's calibration settled on codes 12, 3 and 25.

The comparator offset and hysteresis are set by the ramp's levels, not measured. Both ramps decide high from 12.4 uV and low from -18.9 uV at every corner, so the schematic's offset and hysteresis both lie within one step of 31.25 uV.

In the runs of commit 3713c51, with one DAC delay at the zero crossing, the model gave 65.60, 64.78 and 65.36 dB at tt, ss_cold and ff_hot, and a scratch run with the tt parameters and every noise source off gave 67.9 dB at code 12, and 68.2 dB with the loop filter's noise alone. The DAC's noise estimate costs about 2.5 dB, and the quantization noise alone sits just under the stretch row. In the CI run of commit bcdb096, with the four DAC delays and the relax delay timed without device bypass, the model gave 64.81, 63.99 and 65.28 dB, and its calibration settled on codes 12, 3 and 25 (relax delay 1.630 ns at ff_hot, where the transistors' search counted 126 at code 25 and 128 at code 26 and kept 26).

### DAC edges

| Delay after the falling clock (ns) | tt | ss_cold | ff_hot |
|---|---|---|---|
| I1, last zero crossing (dac_delay_ns) | 0.631 | 0.896 | 0.499 |
| I1, rising bit | 0.654 | 0.928 | 0.524 |
| I1, falling bit | 0.637 | 0.901 | 0.514 |
| I2, rising bit | 0.661 | 0.932 | 0.536 |
| I2, falling bit | 0.647 | 0.904 | 0.530 |
| I1, rising less falling (ps) | 17 | 27 | 9 |
| I2, rising less falling (ps) | 14 | 28 | 6 |

Every charge-equivalent delay lies 6 to 37 ps after the zero crossing that the model took before. As a loop delay that is negligible, because 3 ns more loop delay costs 1.0 to 2.5 dB. The difference between rising and falling bits is not, because the loop does not shape it. In scratch runs of the model with the parameters of commit f124f89 (eight noise seeds, -6 dBFS), the measured delays gave 65.49 dB at tt and 64.82 dB at ss_cold, against 66.00 and 65.45 dB with the zero crossing for every edge, so the model now takes the four delays (see the note on one DAC delay for both edges). The same deck run by hand outside signoff gave 14.8 ps for I1 at tt, and so did a copy with 97 cycles of random bits (14.8 ps) and one with a largest step of 0.05 ns (14.7 ps), so the figure carries a few picoseconds of simulator spread but does not depend on the bit pattern or the step.

### Calibrated code

In the CI runs up to commit 5d6aa09 the model's calibration settled one code below the search on transistors at tt. The isolated oscillator deck runs at 519.0 ns at code 14, as the system bench's own measurement deck does (its freq_uncal_pct of -3.66% at tt is 518.9 ns), and the period equation then places code 13 at 508 ns, a count of 130, and code 12 at 497 ns, a count of 127. The whole-circuit run of the system bench settled on code 13 within 0.33% of 2 MHz, so the oscillator in that deck ran about 1.5% faster at code 13 than the isolated deck and the equation give. That deck then ran with the truncation-error tolerance that ngspice lowers to 1 when XSPICE devices are present. With the default of 7 restored, the CI run of commit 8d002c8 measured 1.9741 MHz at code 13 (506.6 ns, a count of 130), 0.3% from the equation, and settled on code 12 as the model does. The setting was the only change before eoc, so the gap came from the simulator's settings and not from the circuit (see the note on the system bench's run time).

### Agreement

The agreement bench runs at code 12. In the run of commit a3c5624 it checked 544 decisions and found none against x2 beyond 3 mV (9 lay within it) and no bs edge out of place. The density was 0.62109 on transistors and in the model, so density_diff_pct = 0, and the model's own calibration found code 12. The 99th percentile of |x2| was 142.43 mV on transistors and 149.84 mV in the model (146.92 to 155.28 mV over its nine inputs), so x2_peak_diff_pct = 4.95% against the limit of 10%. The rms was 67.79 and 68.01 mV. In the CI run of commit 8d002c8, at the former simulator options, the densities were 0.62109 and 0.62109, and at code 13, in the CI run of commit 5d6aa09, 0.62109 and 0.62305 (0.195 %FS, one bit in 512).

### Run time

Both benches print their own total at the end. In the runs of commit a3c5624, with a load average of 9 to 11 on 8 cores, these were the CPU times.

| Run | CPU minutes | Of which |
|---|---|---|
| sndr, tt / ss_cold / ff_hot | 1.22 / 1.08 / 1.15 | 43 to 49 s in the four block decks |
| agreement, tt | 4.52 | 221 s in the transistor loop, 49 s in the block decks |
| agreement with model_rz_dropped, tt (commit de6f9f8) | 5.16 | 257 s in the transistor loop |
| agreement with dac_i2_half, tt (commit de6f9f8) | 4.58 | 215 s in the transistor loop |

In the runs of commit 3713c51, at the former options, the transistor loop took 2.6 of the agreement run's 3.52 CPU-minutes. At the loop decks' options it took 3.6 to 4.3 minutes in these runs, and 9.2 minutes in a run of commit 9a41da6 with more simulations side by side. The planted fault model_rz_dropped runs the whole bench once more. The ramp down of the comparator deck costs no measurable time, because the ramps became shorter: four runs of the former and the new deck one after the other took 17.4 and 15.8 s against 12.8 and 15.4 s.
