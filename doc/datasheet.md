# tailored-rc-deltasigma datasheet

tailored-rc-deltasigma is a second-order continuous-time delta-sigma modulator for the sensor channel of a mixed-signal SoC on SKY130. It samples at 32 MHz with an oversampling ratio of 64, so its signal band is 250 kHz, and it is specified for 62 dB SNDR at -6 dBFS. Full scale is 1 Vpp differential at the input pins. It gives a 1-bit stream, which you decimate in the SoC's logic.

The loop filter is active-RC, so its coefficients are ratios of R·C products to the clock period, and these move by about ±25% over process and temperature. The modulator therefore tunes its own RC time constant at every power-up. A relaxation oscillator built from a copy of the first integrator runs at 2 MHz when the RC product is nominal. A SAR controller counts 32 MHz clock cycles over eight oscillator periods, compares the count with 128, and sets a 5-bit MIM bank that is shared by the oscillator and both integrators. The code is then held on the output pins and the oscillator is powered down, so nothing but the modulator runs while it converts.

```
 inp/inn --R_in-->[ int1 ]--x1--R2-->[ int2 ]--x2-->[ comparator ]--q-->[ dac ]--> bs
 (sensor)           ^ I1               ^ I2          StrongARM,          latch on
                    |                  |             NOR SR latch        clk fall
                    +------------------+----------------------------------+
 clk --> clock buffer (in the comparator) --> comparator, dac latch, cal_ctrl
 vref --> bias (V-to-I, filtered mirrors, vcm = vdd/2) --> every block, vcmbuf --> vcm pin
 oscillator (copy of int1 + relax) --osc--> cal_ctrl --code[4:0]--> int1, int2, oscillator, pins
                                            cal_ctrl --> eoc, cal_fail, cal_limit, osc_en, lf_reset, q_en
```

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, can be shared with the SoC's logic |
| inp, inn | input | sensor, 1 Vpp differential full scale, common mode vdd/2 ± 50 mV |
| vref | input | 0.5 V reference, equal to the full-scale differential peak |
| clk | input | 32 MHz sampling clock |
| rst_n | input | power-up reset, active low, low until 10 us after vdd and vref are valid |
| vcm | output | vdd/2 for the sensor's common mode, buffered |
| bs | output | bitstream, 1 for a positive input, valid while eoc is high |
| eoc | output | calibration finished, high until the next reset |
| cal_fail | output | the oscillator gave no edge for 2048 cycles in a trial, and the nominal code 14 is loaded |
| cal_limit | output | the search ended on code 0 or 31 with its final count more than 2% from 128, so the RC product lies beyond the bank |
| code[4:0] | output | bank code, 16 in reset, the code under trial during the search, then the calibrated code held until the next reset |

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| Clock | 32 MHz within ±1%, high time 12.6 to 17.6 ns, edges of 200 ps, jitter below 16 ps rms (see Clock) |
| Reference | 0.5 V, tracked by every bias current, so full scale follows vref |
| Sensor | differential, source impedance of 500 Ohm a side in every testbench, common mode vdd/2 ± 50 mV |
| Output load | 100 fF on bs, eoc, cal_fail, cal_limit and each code pin |
| Reset | rst_n low while the supply ramps and for 10 us after it is valid |

The dac's currents follow vdd, so the supply ripple that reaches int1 through the dac grows with the input's DC level.

### Clock

The search counts clk cycles over eight oscillator periods, so it tunes the RC product to a fixed number of clock periods. A clock that is 1% fast therefore leaves every RC product 1% short of its nominal value in seconds. The loop's coefficients are ratios of RC products to the clock period, so they hold, and the signal band scales with the clock as in any sampled modulator. The specification's RC row is taken in seconds, however, and the RC budget (see RC accuracy) leaves 1.03% of its ±5% for the clock, so keep the clock within ±1% of 32 MHz. A clock error also moves the point where the search meets a bank end. The crossed corners that end on code 31 counted 129 there and 127 at code 30 (doc/crossed.md), so a clock 3.1% slower than 32 MHz would leave a count of 125 at code 31 and raise cal_limit.

The comparator samples on the rising edge and the DAC switches on the falling edge, so the high time of the clock sets the loop delay, which the coefficients assume to be half a period. The model keeps 62 dB at every locked corner with the loop delay 3 ns shorter, and with it 3 ns longer at tt and ff_hot, but gives 61.35 dB at ss_cold with 3 ns more (see SNDR on the model). Keep the high time between 12.6 and 17.6 ns, a duty cycle of 40 to 56%. The upper end is interpolated between the model's runs at the nominal delay and 3 ns more, which give 62.2 dB at ss_cold with 2 ns more. Every testbench drives clk through 50 Ohm with 200 ps edges, and slower edges were not simulated. Clock jitter moves the DAC's switching instant, and with about one transition every two cycles the jitter noise in band lies at 4·(T/σ)² below a -6 dBFS sine (T = 31.25 ns). That is 72 dB at 16 ps rms, 10 dB under the specified SNDR. This figure is an estimate, because neither the model nor the transistor benches add jitter.

### Digital pins

Every digital pin swings from vss to vdd. The inputs clk and rst_n each drive one CMOS inverter, whose threshold lies near vdd/2, so drive them rail to rail from logic on the same supply. Every testbench does so. The outputs are CMOS inverters, each loaded by 100 fF in the testbenches. The times below are measured in the system bench from the pin's crossing of vdd/2 to the crossing of the clock edge that caused it (CI runs of commits 9b6b01a and 18186f8, which gave the same spans, int1 extracted, other blocks schematic).

| Pin | Changes | tt | ss_cold | ff_hot | Sample it |
|---|---|---|---|---|---|
| bs | after the falling edge of clk | 0.75 to 0.79 ns | 1.06 to 1.16 ns | 0.59 to 0.61 ns | on the rising edge of clk, while eoc is high |
| eoc, cal_fail, cal_limit, code[4:0] | after the rising edge of clk | 1.72 to 2.23 ns | 2.04 to 2.85 ns | 1.58 to 2.04 ns | on the falling edge of clk, or at any time once eoc is high |

rst_n can be asserted at any time, and it clears the controller at once. Its release is timed by the controller's flow as an input that arrives 6.25 ns after the rising clock edge, so release it from a flip-flop clocked on the rising edge of clk. The controller's testbench releases it at random phases, and every search then completed.

While rst_n is low the code pins read 16 and eoc, cal_fail and cal_limit are low. During the search the code pins show each trial's code for about 4.4 us, and the final decision moves them once more 64 cycles before eoc. Read the code only while eoc is high. cal_fail and cal_limit are set with that final decision and are valid from eoc.

## Operation

When rst_n is released the controller enables the oscillator, closes the integrators' reset switches and waits 128 clock cycles (4 us). The oscillator holds still until its integrator's common mode has settled and gives its first edge 0.8 to 1.6 us after its enable (scratch runs of the sndr bench's oscillator deck at the three corners, recorded in the note on the relax chatter at start-up), inside the wait. The oscillator holds its state until the common mode of its integrator copy has settled and gives its first edge 0.8 to 1.6 us after the enable at the locked corners, well inside the wait. It then tries bits 4 to 0 of the code, starting from code 16. Each trial skips one oscillator period, counts clock cycles over the next eight and keeps the bit when the count is below 128, because a fast oscillator means a small RC product and needs more bank capacitance. A sixth trial counts the neighbouring code and keeps whichever count lies nearer 128, so the quantization error is half a code. Through the wait and the search the quantizer is stopped (the controller's q_en is low), so q and bs hold and the comparator and the DAC draw no switching current. When the search ends the oscillator is disabled and the quantizer starts, while the integrators' reset stays closed for 64 cycles (2 us) so that the loop leaves the rails where the held bit drove it. eoc then rises, the reset switches open and the modulator converts. A calibration takes the time to eoc in the calibration table below, 32.6 us at tt and 34.9 us at ss_cold after rst_n rises. Ignore bs until eoc is high.

Each integrator bank holds 31 fixed units and binary groups of 1 to 16 units of 87.1 fF, and nominal RC lies at 44.7 units (between codes 13 and 14). The bank therefore corrects an RC product from 28% low to 45% high. Beyond these ends the search stops on code 31 or 0 and the error that remains is not corrected. The three locked corners settle on codes 3 to 25 and the six crossed corners below on codes 1 to 31, and each of them ends with its final count within 2 of 128, so no simulated corner lies beyond the bank.

### Flags

If a trial sees no oscillator edge for 2048 cycles, the search stops, the nominal code 14 is loaded and cal_fail rises, and eoc follows after the same 64 cycles. The modulator then converts with its uncalibrated coefficients, whose RC products lie up to 31% from nominal at the locked corners. Pulse rst_n low to calibrate again. If cal_fail rises again, treat the channel as failed, because the oscillator or its bias does not run. An oscillator that still runs, but with a period of 16 us or more at code 0 and under 64 us at code 16, raises neither flag and leaves code 1.

If the search ends on code 0 or 31 with its final count more than 2% from 128 (a count below 126 or above 130), cal_limit rises with the final decision. The RC product then lies beyond the bank's reach, by about the count's distance from 128, and the loop converts with coefficients that are off by as much. No run has converted in that state, so no SNDR is given for it. Check first that clk is within its ±1%, because a clock error moves every count one for one. Then calibrate again with a pulse on rst_n, which helps when the temperature has moved since the last calibration. If cal_limit stays high, the die lies outside the process and temperature range of this datasheet, and you should treat its output as out of specification. cal_fail and cal_limit are cleared by the next reset.

## Common-mode output

Connect your sensor's common-mode reference to the vcm pin. It is a buffered copy of the bias cell's vdd/2 divider, so the sensor can draw current from it without moving the modulator's own common mode, which moved by less than 1 uV when the pin's load changed by 100 uA. The buffer runs whenever vdd and vref are present, reset included, so the pin has settled before rst_n rises. The system bench takes its sensor's common mode from this pin. Do not decouple the pin, because its phase margin falls with load capacitance (48.7 degrees at 200 pF and 10.6 degrees at 10 nF at ss_cold, scratch deck, schematic). The description of the buffer (doc/blocks/vcmbuf.md) gives its design and testbench.

| Figure | Value | Run |
|---|---|---|
| Voltage at no load | vdd/2 - 2.1 to - 0.4 mV over the corners, and at tt under mismatch vdd/2 - 2.08 mV with a sigma of 1.38 mV | vcm bench at each corner, vcm_offset bench with 10 samples at tt |
| Range that the rows hold | vdd/2 ± 50 mV, of which ±35 mV at the corners with every load and ±15 mV for mismatch at 3 sigma | rows vcm_error and vcm_mismatch |
| Load current | up to 100 uA out of or into the pin (10 kOhm or more to either rail), with the pin at vdd/2 - 3.3 to + 0.3 mV | vcm bench |
| Output resistance at 1 Hz | 14 to 23 Ohm at no load, 2.7 to 6.4 Ohm at 100 uA | vcm bench |
| Load capacitance | 0 to 100 pF, phase margin 62.7 to 66.0 degrees at 100 pF and 82.3 to 86.0 degrees at 0 pF | vcm bench |
| Settling within 5 mV | 3.1 to 4.2 us from the start of a 1 us supply ramp, 1.6 to 2.7 us after a step of 100 or 200 uA | vcm bench |
| Excursion in a load step with 10 ns edges | 106 to 156 mV for 100 uA, 194 to 210 mV for 200 uA | vcm bench |
| Supply current | 34 uA at tt, 24 to 41 uA over the corners | vcm bench |

These figures come from `signoff sim` of the vcm benches on commit 4a68a79 (int1 extracted, bias, vcmbuf and dac schematic). The rows of the CI run are in the table below.

## Performance

Each row of the specification is listed below with its figure at each corner. The netlists column says what was simulated. In the transistor rows int1 is the extraction of its Magic layout and every other block (int2, dac, comparator, relax, bias, vcmbuf, clock buffer) is a schematic with junction areas and estimated wire loads. The model rows run the real-number model with parameters that the same bench takes from block simulations of those netlists at that corner. Where a row holds several values at a corner (both integrators, every loop, both bank ends or mismatch samples) their span is given. Mismatch rows give the statistic that the row judges. The controller's rows come from one run that no analog corner bears on, and stand in the tt column.

<!-- begin rows -->
<!-- generated by plots/datasheet_tables.py from the CI run of 2026-12-22 on a clean clone of commit cab60d1 (.ci/run, SIGNOFF OPEN for the modulator, SIGNOFF PASS for int1); edit the script, not the table -->
| Row | Limit | Unit | tt | ss_cold | ff_hot | Netlists |
|---|---|---|---|---|---|---|
| Calibrated oscillator frequency error from 2 MHz, transistors | at least -4, at most 4 | % | 0.2765 | 0.4118 | 0.9261 | int1 extracted, other blocks schematic |
| Calibrated oscillator frequency error, stretch | at least -2, at most 2 | % | 0.2765 | 0.4118 | 0.9261 | int1 extracted, other blocks schematic |
| Oscillator frequency error at the mid code before calibration, reported beside the calibrated error (stretch) | no limit | % | -3.849 | -22.26 | 23.16 | int1 extracted, other blocks schematic |
| Integrator RC product after calibration against nominal, each integrator, transistors | at least -5, at most 5 | % | -2.471 to -0.1428 (2 values) | -2.76 to -0.3988 (2 values) | -2.372 to 0.2449 (2 values) | int1 extracted, other blocks schematic |
| Integrator RC product at the mid code before calibration, reported beside the calibrated error (stretch) | no limit | % | 2.006 to 4.42 (2 values) | 28.26 to 30.95 (2 values) | -21.3 to -18.97 (2 values) | int1 extracted, other blocks schematic |
| Bitstream density error at a DC input of a quarter of full scale after calibration, typical, transistors | at least -1, at most 1 | %FS | 0.1095 |  |  | int1 extracted, other blocks schematic |
| Bitstream density error at a DC input of a quarter of full scale after calibration, every corner, transistors | at least -1, at most 1 | %FS | 0.1095 | 0.0829 | 0.1469 | int1 extracted, other blocks schematic |
| Power while modulating, typical, 1.8 V, 27 C, transistors | at most 7 | mW | 2.023 |  |  | int1 extracted, other blocks schematic |
| Oscillator frequency shift at a fixed code across 1.62 to 1.98 V, transistors, at code 14 and at the calibrated code (12, 3 and 26 at tt, ss_cold and ff_hot), the worse of the two | at most 1 | % | 0.2375 | 0.5299 | 0.04924 | int1 extracted, other blocks schematic |
| First-integrator differential PSRR at 100 kHz under mismatch, typical, extracted, dac attached, its two bit states averaged (zero input) | at least 50 | dB | 71.88 to 92.67 (20 values) |  |  | int1 extracted, its loads schematic |
| First-integrator opamp DC gain, slow and cold at 1.62 V, extracted | at least 60 | dB |  | 67.47 to 67.66 (2 values) |  | int1 extracted, its loads schematic |
| First-integrator opamp unity-gain bandwidth, slow and cold at 1.62 V, extracted | at least 64 | MHz |  | 97.32 to 97.55 (2 values) |  | int1 extracted, its loads schematic |
| Phase margin of every differential feedback loop, transistors | at least 50 | deg | 60.84 to 69.34 (4 values) | 72.99 to 79.03 (4 values) | 53.24 to 61.27 (4 values) | int1 extracted, other blocks schematic |
| Phase margin of every common-mode and bias feedback loop, transistors | at least 45 | deg | 48.93 to 108.4 (6 values) | 57.56 to 95.33 (6 values) | 49.67 to 96.66 (6 values) | int1 extracted, other blocks schematic |
| Time from the supply ramp to settled bias and a running oscillator, transistors | at most 10 | us | 2.858 | 3.877 | 2.4 | int1 extracted, other blocks schematic |
| SNDR at -6 dBFS in 250 kHz after calibration, model with corner parameters | at least 62 | dB | 65.41 | 63.96 | 65.45 | model, parameters from block runs (int1 extracted, other blocks schematic) |
| SNDR at -6 dBFS in 250 kHz after calibration, model, stretch | at least 68 | dB | 65.41 | 63.96 | 65.45 | model, parameters from block runs (int1 extracted, other blocks schematic) |
| Model against transistors, bitstream density over 512 cycles at a quarter of full scale | at most 1 | %FS | 0 |  |  | model against transistors (int1 extracted, other blocks schematic) |
| Failures of the self-checking controller bench around the model | at most 0 |  | 0 |  |  | RTL and oscillator model in Icarus |
| Unknown outputs after reset in Icarus | at most 0 |  | 0 |  |  | RTL in Icarus |
| Worst setup and hold slack of the routed controller at slow and fast corners, 32 MHz, 5% derate | at least 0 | ns | 0.091 |  |  | routed controller, sky130_fd_sc_hd |
| Routing violations of the controller after the stock flow | at most 0 |  | 0 |  |  | routed controller, sky130_fd_sc_hd |
| Quantizer decisions against the sign of x2 beyond 3 mV, every clock edge from eoc to the last bit of the system run, transistors | at most 0 |  | 0 | 0 | 0 | int1 extracted, other blocks schematic |
| bs edges later than 3 ns after the falling clock, and update windows that end away from their decision, system run, transistors | at most 0 |  | 0 | 0 | 0 | int1 extracted, other blocks schematic |
| Relax window width against two V_th under mismatch, one sigma, transistors | at most 0.267 | % | 0.3124 (sigma of 10 samples) |  |  | int1 extracted, other blocks schematic |
| Oscillator copy of int1 against int1, time constant under mismatch, 3 sigma, transistors | at least -0.75, at most 0.75 | % | -0.2754 to 0.09892 (2 values, each the 3sigma of 10 samples) |  |  | int1 extracted, other blocks schematic |
| Common-mode pin against vdd/2 at no load, at 100 uA out of and into the pin, and after the supply ramp, transistors | at least -35, at most 35 | mV | -2.281 to -0.7828 (5 values) | -1.387 to 0.3324 (5 values) | -3.257 to -1.325 (4 values) | int1 extracted, other blocks schematic |
| Common-mode pin against vdd/2 under mismatch at no load, 3 sigma, transistors | at least -15, at most 15 | mV | -6.226 to 2.069 (2 values, each the 3sigma of 10 samples) |  |  | int1 extracted, other blocks schematic |
| Output resistance of the common-mode pin at 1 Hz, at no load and at 100 uA either way, transistors | at most 50 | Ohm | 2.687 to 14.2 (3 values) | 2.817 to 22.55 (3 values) | 3.129 to 18.5 (3 values) | int1 extracted, other blocks schematic |
| Phase margin of the common-mode buffer at 0 and 100 pF on the pin, at no load and at 100 uA either way, transistors | at least 45 | deg | 66.01 to 95.76 (6 values) | 62.7 to 97.67 (6 values) | 63.26 to 93.51 (6 values) | int1 extracted, other blocks schematic |
| Common-mode pin within 5 mV of its final value, counted from the start of the 1 us supply ramp, at 0 and 100 pF, transistors | at most 10 | us | 3.206 to 3.407 (2 values) | 4.152 to 4.201 (2 values) | 3.126 to 3.452 (2 values) | int1 extracted, other blocks schematic |
| Common-mode pin within 5 mV of its new value after a 100 uA step of the sensor current either way, at 0 and 100 pF, transistors | at most 10 | us | 1.864 to 2.223 (4 values) | 2.068 to 2.749 (4 values) | 1.584 to 1.905 (4 values) | int1 extracted, other blocks schematic |
| Supply current of the common-mode buffer at no load, its bias leg included, transistors | at most 55 | uA | 34.21 | 23.76 | 41.03 | int1 extracted, other blocks schematic |
| Integrators back within 50 mV of their common mode after a 1 us supply dip to 0.3 V with the reset closed, within one search trial, transistors | at most 4 | us |  | 1.398 |  | int1 extracted, other blocks schematic |
| Quantizer decisions against the sign of x2 beyond 3 mV, every clock edge from the integrators' release to the last bit of the agreement run, transistors | at most 0 |  | 0 |  |  | int1 extracted, other blocks schematic |
| bs edges later than 3 ns after the falling clock, and update windows that end away from their decision, agreement run, transistors | at most 0 |  | 0 |  |  | int1 extracted, other blocks schematic |
| Model against transistors, 99th percentile of |x2| at the 512 decisions of the agreement run, model without noise averaged over nine inputs 50 uV apart | at most 10 | % | 5.989 |  |  | model without noise against transistors (int1 extracted, other blocks schematic) |
| First-integrator opamp unity-gain bandwidth, slow and cold at 1.62 V, on Magic's own extraction (signoff/int1.toml) | at least 64 | MHz |  | 103.1 |  | int1, Magic's own extraction |
<!-- end rows -->

The relax window row is the only row not met, apart from the SNDR stretch row. Its best figure after twelve recorded changes of the comparator was 0.300% sigma against 0.267% (tracking bench at a 1 ns step and a 40 uV/ns ramp, note on the upper trip of the tracking bench). With the start-up hold of relax the 10 samples are a new draw of the kit's mismatch and give 0.309%. The note on the relax chatter at start-up explains the new draw. The comparator whose delay holds across the supply gives 0.312% on the same draw, which is 0.94% at three sigma against the 0.8% that the RC budget gives it. The RC budget as a whole still closes (see RC accuracy below).

## Calibration

The table gives the search at each corner, with the uncalibrated figures at the nominal code 14 beside the calibrated ones. The frequency error is taken from the eight periods that the counter timed at the final code in the whole-circuit run. The RC errors are the time constants of int1 and int2 from their step responses in a separate deck, with a bias cell for each integrator, against the design values of 77.9 ns and 116.8 ns.

<!-- begin calibration -->
<!-- generated by plots/datasheet_tables.py from the CI run of 2026-12-22 on a clean clone of commit cab60d1 (.ci/run, SIGNOFF OPEN for the modulator, SIGNOFF PASS for int1); edit the script, not the table -->
| Corner | Code | Trials (code: count) | Time to eoc | Frequency error, code 14 | Frequency error, calibrated | RC error of int1 and int2, code 14 | RC error of int1 and int2, calibrated |
|---|---|---|---|---|---|---|---|
| tt | 12 | 16: 139, 8: 117, 12: 128, 10: 123, 11: 125, 12: 128 | 32.6 us | -3.85% | +0.28% | +4.42%, +2.01% | -0.14%, -2.47% |
| ss_cold | 3 | 16: 172, 8: 145, 4: 131, 2: 124, 3: 127, 4: 131 | 34.9 us | -22.26% | +0.41% | +30.95%, +28.26% | -0.40%, -2.76% |
| ff_hot | 25 | 16: 108, 24: 125, 28: 133, 26: 129, 25: 127, 26: 129 | 32.3 us | +23.16% | +0.93% | -18.97%, -21.30% | +0.24%, -2.37% |
<!-- end calibration -->

![SAR search on the transistors](calibration.png)

The plot is drawn by plots/calibration.py from the system bench's logs (data in doc/calibration_trials.csv). The oscillator's frequency over the whole bank, on the transistors, is below. It was taken from the oscillator alone at nine codes (`make oscsweep`, recorded in doc/oscillator_sweep.md).

![Oscillator frequency against code](oscillator_sweep.png)

### Crossed corners

The locked corners pair slow transistors with cold and fast with hot. `make crossed` runs each block's shortest bench and the whole system bench at the six crossed corners as well, outside CI, and doc/crossed.md records every figure quoted here. Its run of 2026-12-21 on commit 95d2805 used int1 extracted, the other blocks schematic, and the simulator settings of the locked corners. That run predates the common-mode buffer on the vcm pin, the start-up hold of relax, cal_limit and the relax comparator whose delay holds across the supply, and it has not been repeated since. With that comparator, the supply bench alone gave a shift of at most 0.34% at the four crossed corners that it runs, at code 14 and at the code that it found there (note on the oscillator supply shift at the calibrated code). The calibration settled at every crossed corner, with frequency errors of -1.59 to +0.57%, RC errors of -2.33 to +2.34% and density errors of -0.13 to +0.07 %FS, and every quantizer decision and bs edge of the conversions was right.

Two crossed corners end on a bank end, slow transistors at -40 C with low passives at 1.62 V and at 1.98 V (ss_low_rc_162 and ss_low_rc_198). Each ends on code 31 with a final count of 129, where code 30 counted 127, so the RC product lies between codes 30 and 31 and inside the bank's reach. Three corners end next to the other end on code 1, slow transistors at 85 C with high passives (ss_hot, count 129) and fast transistors at 85 C with high passives at both supplies (ff_high_rc_162 and ff_high_rc_198, count 130), where code 0 counted 125 or 126. Fast transistors at -40 C with low passives (ff_cold) end on code 29. No search ends on code 0, and none would have raised cal_limit.

Three figures at the crossed corners lie outside limits that the specification sets at a locked corner only, and one misses a limit that applies there. At fast transistors, 85 C and high passives, int1's opamp has 56.6 dB of DC gain at 1.62 V and 56.7 dB at 1.98 V, and 63.1 to 66.9 MHz of unity-gain bandwidth at 1.62 V, against the 60 dB and 64 MHz that the specification requires at ss_cold alone (crossed/crossed.toml holds those rows at ss_low_rc_162, the crossed corner nearest to ss_cold). int1's common-mode loop at code 0 has 44.65 degrees of phase margin at fast transistors, -40 C, 1.62 V and low passives (ff_cold), against 45 degrees. This is listed in signoff/pending.

### RC accuracy

| Part | Allocation | Measured | Run |
|---|---|---|---|
| Half a code and count quantization, corner spread of the loop delay and int2's share | 0.8 to 1.4%, 0.8%, 1.2% and 0.5% | see rc_error above, both integrators, three corners, no mismatch | system bench |
| Relax window width under mismatch | 0.8% at three sigma | 0.94% at three sigma | tracking bench, 10 samples, tt |
| Oscillator copy of int1 against int1 under mismatch | 0.75% at three sigma | see replica_tracking above | tracking bench, 10 samples, tt |

The worst calibrated corner and both mismatch terms at three sigma add to 3.98% of the ±5% (2.76% + 0.94% + 0.28%, CI run of commit cab60d1). Note that this adds the mismatch taken at tt to the worst corner without mismatch, and no run combines the two.

## Signal path

### Full scale and the source impedance

The input current flows through R_in (20 kOhm a side) and the sensor's own source impedance, while the DAC currents track R_u alone. A 500 Ohm source therefore lowers the gain by R_s/R_in, 2.2 to 2.7% across the corners. The function rows compare the bitstream with the voltage at the pins, so this gain error is not in them. If your sensor's impedance differs, scale the gain error with it, or trim it in the decimator.

### SNDR on the model

The SNDR is judged on the model, because a spectrum of 65536 cycles is far too long for the transistors in CI. The sndr bench first simulates the blocks at the corner (the unit R·C from int1's slope at codes 0 and 31, the opamp's DC gain and gain-bandwidth, I1 and I2, the comparator's offset and delay, the DAC's delay, the relax delay from the oscillator period, and the noise from .noise). The model then calibrates with the controller's RTL and converts a -6 dBFS sine of 50.29 kHz. The loop-delay rows show the margin to 3 ns of extra loop delay either way.

<!-- begin model -->
<!-- generated by plots/datasheet_tables.py from the CI run of 2026-12-22 on a clean clone of commit cab60d1 (.ci/run, SIGNOFF OPEN for the modulator, SIGNOFF PASS for int1); edit the script, not the table -->
| Figure | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| SNDR at -6 dBFS | dB | 65.41 | 63.96 | 65.45 |
| SNDR with 3 ns more loop delay | dB | 63.18 | 61.35 | 63.38 |
| SNDR with 3 ns less loop delay | dB | 66.18 | 64.47 | 65.67 |
| SNDR at -3 dBFS | dB | 65.25 | 64.39 | 65.07 |
| Code found by the model's own calibration |  | 12 | 3 | 25 |
| Input-referred noise of the loop filter in band, estimate from .noise | uVrms | 13.78 | 12.72 | 14.24 |
| DAC noise with the bit held, in band, estimate from .noise | uVrms | 151.1 | 145.2 | 174.3 |
<!-- end model -->

The stretch row of 68 dB is missed at every corner. The model's quantization noise alone sits near it: without noise the model gives 68.5 dB at tt as the mean of 32 records of 4096 cycles (the spectrum runs below). Its SNDR with noise lies 0.8 dB below to 0.1 dB above the figures of the CI run of commit 8d002c8 (65.60, 64.78 and 65.36 dB then). Since then the model has taken the charge-equivalent delays of the DAC's rising and falling bits (the model's description, section DAC edges), which cost 0.5 to 0.6 dB in scratch runs, and its relax delay is timed without device bypass, and no run separates the two. The model's own calibration finds codes 12, 3 and 25, as the search on the transistors does (at ff_hot the transistors' search counted 127 at code 25 and 129 at code 26, and the tie kept 25). The model_agreement row compares both at code 12.

![Spectrum of the model at -6 dBFS](model_spectrum.png)

![SNDR against input level on the model](model_sndr.png)

The two model plots are drawn by plots/model.py from runs of the model with the tt parameters of the blocks (`make modelplots`, data in doc/model_sndr.csv). The SNDR peaks near -4 dBFS and falls steeply above -2 dBFS, where the second integrator reaches its limits.

### SNDR on the transistors

A transistor-level spectrum is too long for CI, so `make spectrum` runs one outside it at each corner. The loop (bias, int1, int2, comparator and dac, int1 extracted, the other blocks schematic) runs at the corner's calibrated code without the oscillator and the controller, on a coherent -6 dBFS sine, at the simulator settings that the note on the simulator settings of the loop shows against reference runs. The same bench runs the model without noise at the same code and input, 32 records of the same length. ngspice's transient makes no noise, so the transistor SNDR is noiseless, and an estimate with the model's noise power added to it is given beside it.

| Figure, 4096 cycles at 101.56 kHz | tt | ss_cold | ff_hot |
|---|---|---|---|
| Code | 12 | 3 | 26 |
| SNDR on transistors, noiseless | 69.3 dB | 64.7 dB | 73.6 dB |
| SNDR of the model, noiseless, mean and sigma of 32 records | 68.5 dB, 1.8 dB | 66.0 dB, 1.3 dB | 69.8 dB, 1.2 dB |
| SNDR on transistors with the model's noise, estimate | 67.3 dB | 64.1 dB | 68.7 dB |
| Quantizer decisions against x2, and bs edges outside the DAC's update window | 0 of 4231, 0 | 0 of 4231, 0 | 0 of 4231, 0 |

The figures come from `make spectrum SPECTRUM_CYCLES=4096` at commit f271885 on 2026-12-21, recorded in doc/spectrum_tt.md, doc/spectrum_ss_cold.md and doc/spectrum_ff_hot.md. The search of the CI run of commit cab60d1 ends on code 25 at ff_hot, one below the code of this run, and the spectra were not run again. Every corner lies within 2 dB of the model's mean, and every estimate is above 62 dB. One record of 4096 cycles scatters by about 1.6 dB one sigma, so judge a corner against the model's spread and not against one figure.

![Spectrum of the transistor loop and of the model at tt](spectrum_tt.png)

### Noise

ngspice has no periodic noise analysis and its devices are silent in a transient, so every noise figure here is an estimate from .noise at an operating point. The loop filter's own noise (input resistors, opamps and the 500 Ohm source) is 13 to 14 uVrms in band, close to the 22 uVrms that the noise budget expected with the DAC included. The DAC cell's noise with its bit held is far larger, about 150 uVrms in band, almost all of it flicker noise of the current sources and of the bias cell's mirrors. In operation each cell swaps its source and sink between the two sides at every bit, so this noise is multiplied by the bitstream and most of it leaves the band. The model does exactly that, and the DAC noise then costs about 2.5 dB of SNDR at tt. This rests on the circuit's topology and not on a simulation of the chopping itself.

## Power

The whole circuit draws 2.02 mW at tt, 1.8 V and 27 C while it converts, against the specification's 7 mW, of which the common-mode buffer takes 34 uA. The table gives the supply current at each corner in reset (once the bias has settled), during the search (oscillator running, quantizer stopped) and while converting, each the mean over that phase of the system bench's run. The current in reset and during the search includes the common-mode buffer for the sensor, which runs whenever the bias does. The figure of merit is Schreier's, FoM_S = SNDR + 10 log10(BW/P) with BW = 250 kHz and P in W, taken once with the model's SNDR and once with the transistor estimate (noiseless transistor spectrum with the model's noise added, see SNDR on the transistors). Both combine an SNDR with the transistor-level power of the same corner.

<!-- begin power -->
<!-- generated by plots/datasheet_tables.py from the CI run of 2026-12-22 on a clean clone of commit cab60d1 (.ci/run, SIGNOFF OPEN for the modulator, SIGNOFF PASS for int1); edit the script, not the table -->
| Figure | Unit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Supply current in reset, bias settled | mA | 0.811 | 0.694 | 1.082 | system bench, int1 extracted, other blocks schematic |
| Supply current during the search | mA | 1.625 | 1.411 | 1.971 | system bench, int1 extracted, other blocks schematic |
| Supply current while converting | mA | 1.124 | 0.984 | 1.314 | system bench, int1 extracted, other blocks schematic |
| Power while converting | mW | 2.023 | 1.595 | 2.601 | system bench, int1 extracted, other blocks schematic |
| FoM_S with the model's SNDR | dB | 146.3 | 145.9 | 145.3 | sndr bench (model) and system bench (transistors) |
| FoM_S with the transistor SNDR estimate | dB | 148.2 | 146.1 | 148.5 | make spectrum of commit f271885 (noiseless transistors with the model's noise) and system bench |
<!-- end power -->

## Layout

The first integrator is drawn in Magic by layout/int1.tcl, with a common-centroid bank, interdigitated input resistors with dummies and a common-centroid input pair. It passes DRC (Magic's full rules and the KLayout deck) and LVS, and every bench of the modulator simulates its extraction. The other blocks are not drawn yet. The calibration controller routes to 5710 um2 of sky130_fd_sc_hd cells (doc/blocks/cal_ctrl.md).

![int1 layout, 207.1 um by 217.8 um, with its bank, switches, opamp, resistors and capacitors labelled](int1_layout.png)

The picture is drawn by layout/int1_png.py from the layout that layout/int1.tcl writes. int1 measures 207.1 um by 217.8 um (45110 um2). The capacitor bank fills the lower half, with the reset leak resistors beside it. Above it lie the bank and reset switches with the code inverters, then the opamp, and at the top the opamp's passives and the interdigitated input resistors.

## How the figures were made

The tables under Performance and Calibration are written by plots/datasheet_tables.py from the CI run that each names. `signoff run signoff/modulator.toml` runs every bench at tt (typical, 1.8 V, 27 C), ss_cold (slow, 1.62 V, -40 C, res and cap high) and ff_hot (fast, 1.98 V, 85 C, res and cap low), and the mismatch rows with fixed seeds at tt. `signoff run signoff/int1.toml` signs off the drawn int1. The block descriptions in doc/blocks explain each testbench, and the design notes in doc/notes record every failure met on the way, with its cause and fix.
