# Modulator model

The model is a real-number SystemVerilog description of the whole modulator. It calibrates with the product's own controller (rtl/cal_ctrl.sv) against the oscillator model (model/relax_osc.sv), and then converts with the loop model (model/rcdsm_loop.sv) at the code it found. model/modulator_tb.sv wires the three together as the top cell does, drives the sensor and writes one bit a clock cycle. The model compiles in Icarus (`iverilog -g2012`). The benches run a Verilator build of it, because Icarus would need about 200 s for the 65536 cycles of one conversion (scaled from a run of 2000 cycles) and Verilator needs about 10 s. `make all` builds both into build/model/.

The sndr and agreement benches give the model its parameters from block simulations at the corner they run, as plusargs. Without plusargs the model takes the design values in its own source.

## Loop equations

All voltages are differential and every element is the one of a single side. The two DAC cells each sink I on one side and source it on the other, so the differential current into a virtual ground is 2 I. The opamp has one pole, so its output follows dx/dt = -ω_u (x / A0 + v_g), where v_g is the differential virtual ground.

| Stage | State equations |
|---|---|
| int1 | v_g1 = v_c1 + x1, dv_c1/dt = ((v_in - v_g1) / (R_in + R_s) - 2 d I1) / C1, dx1/dt = -ω_u (x1 / A0 + v_g1) |
| int2 | v_g2 = v_z + v_c2 + x2, i2 = (x1 - v_g2) / R2 + 2 d I2, dv_z/dt = (i2 - v_z / R_z) / C_z, dv_c2/dt = i2 / C2, dx2/dt = -ω_u (x2 / A0 + v_g2) |
| Output limit | x1 and x2 are held within ±V_swing |
| Comparator | at the rising clock edge, q = 1 when x2 + V_os > 0, valid t_cmp later |
| DAC | d = +1 while the latched bit is 1, else -1, switching max(T/2, t_cmp) + t_dac after the rising edge, plus the extra delay of the delay sweep |

The bank is C1 = C2 = (31 + code) C_u. R_in = 2 R_u, R2 = 3 R_u and R_z = 0.6 R_u are the built ratios, and C_z, the MIM capacitor across each R_z, is taken as 3.4 C_u. v_c1 and v_c2 are the voltages across the banks and v_z the voltage across R_z. While lf_reset is high every state is held at zero. Both inversions of the active-RC stages are kept, so DAC1 subtracts from the input current of int1 while DAC2 adds to that of int2, and the bitstream is 1 for a positive input, as on the pins.

The oscillator model runs at T_osc = 4 r (τ1 + 1/ω_u) + 4 (t_d + 1/ω_u), with τ1 = R_in C_u (31 + code) and the tap ratio r = 1.55 of the relax cell's ladders.

## Integration

The loop is integrated with a fourth-order Runge-Kutta step of 0.5 ns (T/62.5). Every event, the comparator decision and the DAC edge, first brings the state up to its own time, so the DAC edge is placed exactly and does not fall onto the step grid. The sensor and the noise are sampled and held once a step.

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
| t_dac | dac_delay_ns | comparator and DAC | falling clock at the pin to the last zero crossing of the differential I1 |
| t_cmp | cmp_delay_ns | comparator and DAC | rising clock at the pin to q at half the supply, with ±1 mV alternating |
| V_os | cmp_offset_mv | comparator and DAC | midway between the highest input decided low and the lowest decided high on a ramp of 62.5 uV a cycle |
| t_d | relax_delay_ns | oscillator | from the period at code 14 through the period equation, with the measured R_in C_u and ω_u |
| input noise | noise_nv | opamp and noise | .noise of the loop filter without the DAC, 500 Hz to 250 kHz, as a white density |
| DAC noise | dac_white_nv, dac_flicker0_nv to dac_flicker10_nv | opamp and noise | .noise with and without the DAC held at one bit, the difference fitted by one-pole sources at 100 Hz times 10^(k/2) and a white part |

The relax delay is taken from the period because the drive switches kick vd as it trips, so the time at which vd crosses the threshold is ill-defined. At tt vd crossed the upper threshold twice in one trip, 0.63 ns before the drive turned and 0.17 ns after it.

The comparator and DAC deck feeds the clock through 50 Ohm with 200 ps edges and the input through 100 Ohm a side. It runs with Gear integration, because with the trapezoidal rule the currents into the held virtual grounds ring after each edge. The comparator offset is that of the schematic without mismatch, and its resolution is the ramp's 62.5 uV a cycle.

### Noise estimate

ngspice's transient devices are silent and it has no periodic noise analysis, so the noise of the model is an estimate from .noise at the operating point. The loop filter's own noise (the input resistors, the opamp and the 500 Ohm source) enters as a white density at the sensor. The DAC's noise is taken with its bit held, and most of it is flicker noise of the current sources and of the bias cell's mirrors. In the converter the cell swaps its source and sink between the two sides at every bit, so the model multiplies the DAC noise by the bit, which moves most of the flicker noise out of the band. This is why the DAC noise held at one bit, about 150 uV in the band at tt, costs only about 2.5 dB of SNDR. The first sndr run, which added it at the input unchopped as a white density, gave 60.3 dB at tt (see the note on the DAC noise in the sndr bench).

## Benches

The sndr bench (benches/sndr.py) runs the four block decks, then four conversions of 65536 cycles, each after its own calibration: a coherent sine of 50.29 kHz at -6 dBFS at the pins, the same with 3 ns more and 3 ns less loop delay, and -3 dBFS. measure/spectrum.py computes the SNDR in 0 to 250 kHz under a Hann window, leaving out the three bins next to DC and taking five bins as the signal. The bench prints sndr_db, which the sndr row holds to 62 dB at every corner, and sndr_late_db, sndr_early_db, sndr_m3dbfs_db, cal_code, relax_delay_ns, noise_uv and dac_noise_uv, which gate nothing.

The agreement bench (benches/agreement.py) runs the loop on transistors at code 12, where the search settles at tt (bias, int1, int2, comparator and DAC, clock through 50 Ohm with 200 ps edges, sensor at a quarter of full scale through 500 Ohm a side), released from reset on a falling clock edge. It takes the system bench's simulator options and reads 512 bits after 32 cycles of settling. It then runs the block decks and the model at the same code and input, and prints density_diff_pct, the difference of the two densities in % of full scale, which the model_agreement row holds to 1 %FS at tt. It also prints the code that the model's own calibration finds.

The planted fault tests/faults/dac_i2_half.patch draws int2's DAC source, sink and cascodes with half their fingers, so I2 falls to 2.28 uA at tt. Applied to a copy of commit 3713c51 and run with `signoff sim signoff/modulator.toml sndr --corner tt` after `make netlist`, it gave sndr_db = 53.02 dB against the row's 62 dB.

## Results

The figures below are model figures, with parameters from the extracted int1 and the schematics of the other blocks. They come from `signoff sim signoff/modulator.toml sndr --corner CORNER` and `signoff sim signoff/modulator.toml agreement --corner tt` on 2026-12-20, on commit 3713c51. The sndr row is met at every corner and the stretch row of 68 dB is missed at every corner.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| sndr_db, -6 dBFS | 65.60 | 64.78 | 65.36 |
| sndr_late_db, 3 ns more loop delay | 63.15 | 62.13 | 64.24 |
| sndr_early_db, 3 ns less loop delay | 66.92 | 66.80 | 65.90 |
| sndr_m3dbfs_db, -3 dBFS | 65.81 | 64.97 | 66.08 |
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
| t_dac / t_cmp (ns) | 0.63 / 0.57 | 0.90 / 0.84 | 0.50 / 0.44 |
| V_os (uV) | 6 | 6 | 6 |
| Oscillator period at code 14 (ns) | 519.0 | 652.6 | 401.1 |
| t_d (ns) | 2.41 | 3.96 | 1.64 |
| Input noise of the loop filter, 500 Hz to 250 kHz (uV) | 13.8 | 12.7 | 14.2 |
| DAC noise with the bit held, 500 Hz to 250 kHz (uV) | 151 | 145 | 174 |

A scratch run of the model with the tt parameters and every noise source off gave 67.9 dB at code 12, and 68.2 dB with the loop filter's noise alone. The DAC's noise estimate therefore costs about 2.5 dB, and the quantization noise alone sits just under the stretch row. The comparator offset is the ramp's resolution, not a measured offset.

In the CI runs up to commit 5d6aa09 the model's calibration settled one code below the search on transistors at tt. The isolated oscillator deck runs at 519.0 ns at code 14, as the system bench's own measurement deck does (its freq_uncal_pct of -3.66% at tt is 518.9 ns), and the period equation then places code 13 at 508 ns, a count of 130, and code 12 at 497 ns, a count of 127. The whole-circuit run of the system bench settled on code 13 within 0.33% of 2 MHz, so the oscillator in that deck ran about 1.5% faster at code 13 than the isolated deck and the equation give. That deck then ran with the truncation-error tolerance that ngspice lowers to 1 when XSPICE devices are present. With the default of 7 restored, the CI run of commit 8d002c8 measured 1.9741 MHz at code 13 (506.6 ns, a count of 130), 0.3% from the equation, and settled on code 12 as the model does. The setting was the only change before eoc, so the gap came from the simulator's settings and not from the circuit (see the note on the system bench's run time).

The agreement bench runs at code 12. In the CI run of commit 8d002c8 it gave a density of 0.62109 on transistors and 0.62109 in the model, so density_diff_pct = 0 against the row's 1 %FS, and the model's own calibration found code 12. At code 13, in the CI run of commit 5d6aa09, the two densities were 0.62109 and 0.62305 (0.195 %FS, one bit in 512).

In the runs of commit 3713c51 one sndr run took 1.24 to 1.36 CPU-minutes a corner, of which the four block decks took 55 to 70 s, and the agreement run took 3.52 CPU-minutes, of which the transistor loop took 2.6 minutes. Both benches print their own total at the end. With two runs side by side the decks took up to 40% longer.
