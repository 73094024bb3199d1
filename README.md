# tailored-rc-deltasigma

tailored-rc-deltasigma is a second-order continuous-time delta-sigma modulator for the sensor channel of a mixed-signal SoC on SKY130. It samples at 32 MHz with an oversampling ratio of 64, so its signal band is 250 kHz, and it is specified for 62 dB SNDR at -6 dBFS. Full scale is 1 Vpp differential at the input pins. The loop is a cascade of two active-RC integrators with distributed feedback, a StrongARM quantizer and a 1-bit non-return-to-zero current DAC.

At every power-up the modulator tunes its own RC time constant. A relaxation oscillator, built from a copy of the first integrator, runs at 2 MHz when the RC product is nominal. A SAR controller counts 32 MHz clock cycles over eight oscillator periods, compares the count with 128, and sets a 5-bit MIM bank that is shared by the oscillator and both integrators. The code is then held on the output pins and the oscillator is powered down.

```
 inp/inn --R_in-->[ int1 ]--x1--R2-->[ int2 ]--x2-->[ comparator ]--q-->[ dac ]--> bs
 (sensor)           ^ I1               ^ I2          StrongARM,          latch on
                    |                  |             NOR SR latch        clk fall
                    +------------------+----------------------------------+
 clk --> clock buffer (in the comparator) --> comparator, dac latch, cal_ctrl
 vref --> bias (V-to-I, filtered mirrors, vcm = vdd/2) --> every block
 oscillator (copy of int1 + relax) --osc--> cal_ctrl --code[4:0]--> int1, int2, oscillator, pins
                                            cal_ctrl --> eoc, cal_fail, osc_en, lf_reset
```

## Results

The table below is the `spec/table.md` of `signoff run signoff/modulator.toml` from the CI run of 2026-12-20 on a clean clone of commit d8aecef, which ended SIGNOFF OPEN; the run of commit fba6f5d before it gave the same figures. The last column, added here, names the netlists. In every bench the first integrator (int1) is its extraction from the Magic layout, folded for simulation as described under "Using it". Every other block (int2, dac, comparator, relax, bias, clock buffer) is a schematic netlist with junction areas and estimated wire loads, which is why signoff words each status "on the schematic". The model, logic and flow rows are not built yet. The relax window row is missed and listed in `signoff/pending` with its best figure (see below). The uncalibrated rows are taken at the nominal code 14. The search settled on code 13 at tt, 3 at ss_cold and 26 at ff_hot.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlists |
|---|---|---|---|---|---|---|---|---|
| Calibrated oscillator frequency error from 2 MHz, transistors | at least -4, at most 4 | -0.3262 | % | ss_cold | -0.3262 | -0.076 | met on the schematic | int1 extracted, other blocks schematic |
| Calibrated oscillator frequency error, stretch | at least -2, at most 2 | -0.3262 | % | ss_cold | -0.3262 | -0.076 | met on the schematic (stretch) | int1 extracted, other blocks schematic |
| Oscillator frequency error at the mid code before calibration, reported beside the calibrated error | no limit | -3.6629 | % | tt | -23.401 | 24.659 | measured on the schematic (stretch) | int1 extracted, other blocks schematic |
| Integrator RC product after calibration against nominal, each integrator, transistors | at least -5, at most 5 | -2.7511 | % | ss_cold | -2.7511 | 2.1183 | met on the schematic | int1 extracted, other blocks schematic |
| Integrator RC product at the mid code before calibration, reported beside the calibrated error | no limit | 4.4123 | % | tt | -21.288 | 30.953 | measured on the schematic (stretch) | int1 extracted, other blocks schematic |
| Bitstream density error at a DC input of a quarter of full scale after calibration, typical, transistors | at least -1, at most 1 | 0.1095 | %FS | tt | 0.1095 | 0.1095 | met on the schematic | int1 extracted, other blocks schematic |
| Bitstream density error at a DC input of a quarter of full scale after calibration, every corner, transistors | at least -1, at most 1 | 0.1095 | %FS | tt | -0.0485 | 0.1095 | met on the schematic | int1 extracted, other blocks schematic |
| Power while modulating, typical, 1.8 V, 27 C, transistors | at most 7 | 1.9625 | mW | tt | 1.9625 | 1.9625 | met on the schematic | int1 extracted, other blocks schematic |
| Oscillator frequency shift at a fixed code across 1.62 to 1.98 V, transistors | at most 1 | 0.8196 | % | ss_cold | 0.13016 | 0.8196 | met on the schematic | int1 extracted, other blocks schematic |
| First-integrator differential PSRR at 100 kHz under mismatch, typical, extracted | at least 50 | 71.876 | dB | tt sample 6 | 71.876 | 92.675 | met on the schematic | int1 extracted, its loads schematic |
| First-integrator opamp DC gain, slow and cold at 1.62 V, extracted | at least 60 | 67.475 | dB | ss_cold | 67.475 | 67.656 | met on the schematic | int1 extracted, its loads schematic |
| First-integrator opamp unity-gain bandwidth, slow and cold at 1.62 V, extracted | at least 64 | 97.319 | MHz | ss_cold | 97.319 | 97.545 | met on the schematic | int1 extracted, its loads schematic |
| Phase margin of every differential feedback loop, transistors | at least 50 | 53.239 | deg | ff_hot | 53.239 | 79.029 | met on the schematic | int1 extracted, other blocks schematic |
| Phase margin of every common-mode and bias feedback loop, transistors | at least 45 | 48.933 | deg | tt | 48.933 | 108.45 | met on the schematic | int1 extracted, other blocks schematic |
| Time from the supply ramp to settled bias and a running oscillator, transistors | at most 10 | 3.8772 | us | ss_cold | 2.4 | 3.8772 | met on the schematic | int1 extracted, other blocks schematic |
| SNDR at -6 dBFS in 250 kHz after calibration, model with corner parameters | at least 62 |  | dB |  |  |  | not measured | model, logic or flow, not built |
| SNDR at -6 dBFS in 250 kHz after calibration, model, stretch | at least 68 |  | dB |  |  |  | not measured (stretch) | model, logic or flow, not built |
| Model against transistors, bitstream density over 512 cycles at a quarter of full scale | at most 1 |  | %FS |  |  |  | not measured | model, logic or flow, not built |
| Failures of the self-checking controller bench around the model | at most 0 |  |  |  |  |  | not measured | model, logic or flow, not built |
| Unknown outputs after reset in Icarus | at most 0 |  |  |  |  |  | not measured | model, logic or flow, not built |
| Worst setup and hold slack of the routed controller at slow and fast corners, 32 MHz, 5% derate | at least 0 |  | ns |  |  |  | not measured | model, logic or flow, not built |
| Routing violations of the controller after the stock flow | at most 0 |  |  |  |  |  | not measured | model, logic or flow, not built |
| Relax window width against two V_th under mismatch, one sigma, transistors | at most 0.267 | 0.3176 | % | tt, sigma of 10 samples | 0.3176 | 0.3176 | missed on the schematic | int1 extracted, other blocks schematic |
| Oscillator copy of int1 against int1, time constant under mismatch, 3 sigma, transistors | at least -0.75, at most 0.75 | -0.27968 | % | tt, 3sigma of 10 samples | -0.27968 | 0.092493 | met on the schematic | int1 extracted, other blocks schematic |
| Integrators back within 50 mV of their common mode after a 1 us supply dip to 0.3 V with the reset closed, within one search trial, transistors | at most 4 | 1.2072 | us | ss_cold | 1.2072 | 1.2072 | met on the schematic | int1 extracted, other blocks schematic |

Margins of the met rows of the specification against their worst figure in that run: calibrated frequency 3.67 points (stretch 1.67), RC product after calibration 2.25 points, density error 0.89 %FS, power 5.04 mW, oscillator supply shift 0.18 points (at ss_cold), first-integrator PSRR 21.9 dB, gain 7.5 dB, unity-gain bandwidth 33.3 MHz, differential phase margin 3.2 degrees (int1 at code 31, ff_hot), common-mode phase margin 3.9 degrees (int1 at code 0, tt), start-up 6.1 us.

The last three rows are the project's own. The tracking bench measures the width of the relax window and the tracking between the oscillator's copy of int1 and int1 over 10 mismatch samples at tt, and holds each within its share of the RC budget at three sigma. The dip bench drops the supply to 0.3 V for 1 us in the middle of the search at ss_cold, where the integrators' reset once latched, and times their return.

`signoff run signoff/int1.toml` signed off the drawn int1 in the same CI run (SIGNOFF PASS): DRC clean with Magic's full rules and the KLayout deck, LVS matched (163 devices), area 45110 um2, and its unity-gain bandwidth on Magic's own extraction 103.15 MHz at ss_cold against 64 MHz.

### RC budget, measured

| Part | Allocation | Measured | Run |
|---|---|---|---|
| Half an LSB and count quantization, with the corner spread of the loop delay and int2's share | 0.8 to 1.4%, 0.8%, 1.2% and 0.5% | rc_error -2.75 to +2.12% over both integrators at tt, ss_cold and ff_hot, no mismatch | system bench, CI run above |
| Relax window width under mismatch | 0.8% at three sigma | 0.95% at three sigma (0.318% sigma) | tracking bench, 10 samples, tt, CI run above |
| Oscillator copy of int1 against int1 under mismatch | 0.75% at three sigma | -0.28 to +0.09% at three sigma | tracking bench, 10 samples, tt, CI run above |
| Sum of the worst corner and both mismatch terms at three sigma | 5% | 3.98% | the three rows above, added |

The window share misses its allocation by 0.15 points, and the whole still lies within the 5% of the specification. Note that the sum adds the mismatch taken at tt to the worst corner without mismatch, and that no run has combined the two.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, shared with the SoC logic |
| inp, inn | input | sensor, 1 Vpp differential full scale, common mode vdd/2 +- 50 mV |
| vref | input | 0.5 V reference, equal to the full-scale differential peak |
| clk | input | 32 MHz sampling clock |
| rst_n | input | power-up reset, must stay low until 10 us after vdd and vref are valid |
| bs | output | bitstream, 1 for a positive input, valid while eoc is high |
| eoc | output | calibration finished |
| cal_fail | output | the oscillator gave no edge for 2048 cycles in a trial, and the nominal code 14 is loaded |
| code[4:0] | output | calibrated bank code, held until the next reset |

The bank of each integrator holds 31 fixed units and binary groups of 1 to 16 units of 87.1 fF, and nominal RC lies at 44.7 units (between codes 13 and 14). The bank therefore corrects an RC product from 28% low to 45% high. The 500 Ohm source impedance of the sensor adds to the 20 kOhm input resistor, so full scale referred to the source is 2.2 to 2.7% lower than vref across corners. The density figures compare the bitstream with the voltage at the pins.

## Using it

You need the SKY130 PDK under $PDK_ROOT, ngspice 45 with Icarus co-simulation (d_cosim), xschem, Magic, KLayout, Netgen, Icarus Verilog, Python 3 with numpy and scipy, and `signoff`, the project's sign-off tool. Two commands cover normal work:

    make typ     # build everything from source, then calibrate and convert at typical
    make test    # build, then run the measurement tests

`make typ` netlists every schematic, compiles the calibration controller for co-simulation, draws the first integrator in Magic, extracts it, and runs the system bench at tt through `signoff sim`. It calibrates from a supply ramp with rst_n released 10 us later, converts a quarter of full scale for 512 cycles, and prints the code, the density error, the power, the oscillator frequency error and the RC errors of both integrators. The extraction (`make extract`) runs `signoff extract signoff/int1.toml int1` and then layout/merge_parallel.py, which folds identical parallel fingers into one instance and takes the metal4 to metal3 overlap under each MIM top plate out of the capacitance between its plates, because the MIM model already holds that field. Every bench of signoff/modulator.toml simulates that folded netlist, build/extracted/int1_merged.spice; signoff/int1.toml signs off on Magic's own extraction.

`signoff run signoff/modulator.toml` judges every row of the specification. `signoff run signoff/int1.toml` judges the drawn first integrator: DRC, LVS, extraction and its unity-gain bandwidth row on the extraction. Its last line is the verdict, and only SIGNOFF PASS is signed off. Items that are not met or not built yet are listed in `signoff/pending` with their reasons, and the run then ends SIGNOFF OPEN.

`make crossed` runs each block's shortest bench once at the crossed corners (fast transistors cold, slow transistors hot, and passives against transistors at both supply ends) through `signoff sim` with `crossed/crossed.toml`, two simulations at a time, and rewrites `doc/crossed.md`. It is not part of CI. Besides the block benches it runs the whole system bench (calibrate and convert, with the drawn int1) at all six crossed corners and records the calibrated code at each. It judges the calibration rows at ff, -40 C, 1.62 V with passives low, where calibration reaches the end of the bank, and at ss, 85 C, 1.98 V with passives high; at the other four it prints their figures. The run of 2026-12-20 (commit 84fd2c3) took 113 minutes of wall time, the first 45 of them beside a CI run; its CPU time was not recorded, and with two simulations at a time it stays under 230 CPU-minutes. Every block worked at every crossed corner, and every row was met except two cases. int1's common-mode loop at code 0 had 44.65 degrees against 45 at ff_cold, which is listed in pending (see the note on the common-mode margin of int1 at fast, cold transistors with low passives). At ff_high_rc_162 and ff_high_rc_198 the system bench calibrated and converted but its measurement deck ended too early for the slow oscillator at the nominal code, and it printed no figures (see the note on the measurement window of the system bench). After the deck was lengthened, those two corners were rerun alone (`signoff sim crossed/crossed.toml system --corner CORNER`, int1 extracted): both settled on code 1, with frequency errors of -0.85 and -1.18%, RC errors of -0.47 to +2.31% and a density error of -0.13 %FS, and the RC product at the nominal code was 39 to 42% high, near the 45% that the bank can take up. The calibration settled on code 29 at ff_cold, 1 at ss_hot and 31 at both ss_low_rc corners, with frequency errors of -0.64 to +0.51%, RC errors of -2.34 to +1.97% and density errors of -0.13 to -0.02 %FS. When a row is missed it still writes the record and then exits with an error.

## Layout of the repository

| Folder | Contents |
|---|---|
| cir | xschem leaf cells (ota, int1, int2, comparator, dac, relax, bias, ctrlbuf) and the composite SPICE cells oscillator and rcdsm |
| layout | the Magic script that draws int1, the script of its picture, and the script that folds its extraction for simulation |
| rtl | the calibration controller cal_ctrl and its co-simulation wrapper |
| benches | ngspice testbenches and the system bench script |
| measure | frequency, slope and bitstream measurements used by the system bench |
| tests | tests of the measurements and of the folding of the extraction, and the planted faults that signoff applies to a copy |
| signoff | the sign-off configuration, the copy of the locked limits and the pending list |
| crossed | the configuration, the comparator and dac benches and the script of the crossed-corner runs, outside CI |
| doc | the design review, block descriptions and design notes |

## Continuous integration

`.ci/run` installs the Python packages, builds everything from source, runs `make test`, runs `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. The CI run of 2026-12-20 on a clean clone of commit d8aecef, with an empty HOME, took 40 minutes on 8 cores while two system-bench runs of `make crossed` ran beside it, and used 140 CPU-minutes in all (139 of user time, 1 of system time, measured with /usr/bin/time). The system bench's three corners run side by side and set the wall time. The CPU minutes of each bench in that run, summed over its corners and samples and sampled from /proc every second:

| Bench | Corners or samples | CPU minutes |
|---|---|---|
| system (calibrate and convert, then the measurement deck) | tt, ss_cold, ff_hot | 32.0, 37.0, 33.6 (102.6) |
| supply | tt, ss_cold, ff_hot | 7.4, 5.4, 6.5 (19.2) |
| startup | tt, ss_cold, ff_hot | 1.1, 3.3, 1.6 (6.0) |
| dip | ss_cold | 2.6 |
| psrr | 20 mismatch samples at tt | 2.2 |
| stability | tt, ss_cold, ff_hot | 0.5, 0.6, 0.7 (1.8) |
| tracking | 10 mismatch samples at tt | 1.9 |
| opamp | ss_cold | 0.1 |
| planted fault cz_side (stability, caught at 39.3 deg) | tt, ss_cold, ff_hot | 1.4 |
| int1 opamp on Magic's extraction, DRC, LVS, extraction, planted layout fault | ss_cold | under 0.5 |

Building, the tests and the int1 checks take the other 2 minutes or so. On a machine with 2 cores the same run would take at least 70 minutes, set by the 140 CPU-minutes. The system bench still takes more than the 30 CPU-minutes a corner aimed at (see the note on its run time); this is listed in `signoff/pending`.
