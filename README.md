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
                                            cal_ctrl --> eoc, cal_fail, osc_en, lf_reset, q_en
```

## Results

The table below is the `spec/table.md` of `signoff run signoff/modulator.toml` from the CI run of 2026-12-21 on a clean clone of commit 8d002c8, which ended SIGNOFF OPEN. The last column, added here, names the netlists. In every transistor bench the first integrator (int1) is its extraction from the Magic layout, folded for simulation as the description of int1's layout explains. Every other block (int2, dac, comparator, relax, bias, clock buffer) is a schematic netlist with junction areas and estimated wire loads, which is why signoff words each status "on the schematic". The SNDR rows are judged on the real-number model, whose parameters the sndr bench takes from block simulations of those netlists at each corner. The logic rows run the controller's RTL in Icarus, and the flow rows the routed controller.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlists |
|---|---|---|---|---|---|---|---|---|
| Calibrated oscillator frequency error from 2 MHz, transistors | at least -4, at most 4 | 0.9497 | % | tt | 0.006 | 0.9497 | met on the schematic | int1 extracted, other blocks schematic |
| Calibrated oscillator frequency error, stretch | at least -2, at most 2 | 0.9497 | % | tt | 0.006 | 0.9497 | met on the schematic (stretch) | int1 extracted, other blocks schematic |
| Oscillator frequency error at the mid code before calibration, reported beside the calibrated error | no limit | -3.6627 | % | tt | -23.402 | 24.66 | measured on the schematic (stretch) | int1 extracted, other blocks schematic |
| Integrator RC product after calibration against nominal, each integrator, transistors | at least -5, at most 5 | -2.7627 | % | ss_cold | -2.7627 | 2.008 | met on the schematic | int1 extracted, other blocks schematic |
| Integrator RC product at the mid code before calibration, reported beside the calibrated error | no limit | 4.4088 | % | tt | -21.301 | 30.946 | measured on the schematic (stretch) | int1 extracted, other blocks schematic |
| Bitstream density error at a DC input of a quarter of full scale after calibration, typical, transistors | at least -1, at most 1 | -0.0858 | %FS | tt | -0.0858 | -0.0858 | met on the schematic | int1 extracted, other blocks schematic |
| Bitstream density error at a DC input of a quarter of full scale after calibration, every corner, transistors | at least -1, at most 1 | -0.0858 | %FS | tt | -0.0858 | 0.0829 | met on the schematic | int1 extracted, other blocks schematic |
| Power while modulating, typical, 1.8 V, 27 C, transistors | at most 7 | 1.961 | mW | tt | 1.961 | 1.961 | met on the schematic | int1 extracted, other blocks schematic |
| Oscillator frequency shift at a fixed code across 1.62 to 1.98 V, transistors | at most 1 | 0.8196 | % | ss_cold | 0.13016 | 0.8196 | met on the schematic | int1 extracted, other blocks schematic |
| First-integrator differential PSRR at 100 kHz under mismatch, typical, extracted | at least 50 | 71.876 | dB | tt sample 6 | 71.876 | 92.675 | met on the schematic | int1 extracted, its loads schematic |
| First-integrator opamp DC gain, slow and cold at 1.62 V, extracted | at least 60 | 67.475 | dB | ss_cold | 67.475 | 67.656 | met on the schematic | int1 extracted, its loads schematic |
| First-integrator opamp unity-gain bandwidth, slow and cold at 1.62 V, extracted | at least 64 | 97.319 | MHz | ss_cold | 97.319 | 97.545 | met on the schematic | int1 extracted, its loads schematic |
| Phase margin of every differential feedback loop, transistors | at least 50 | 53.239 | deg | ff_hot | 53.239 | 79.029 | met on the schematic | int1 extracted, other blocks schematic |
| Phase margin of every common-mode and bias feedback loop, transistors | at least 45 | 48.933 | deg | tt | 48.933 | 108.45 | met on the schematic | int1 extracted, other blocks schematic |
| Time from the supply ramp to settled bias and a running oscillator, transistors | at most 10 | 3.8772 | us | ss_cold | 2.4 | 3.8772 | met on the schematic | int1 extracted, other blocks schematic |
| SNDR at -6 dBFS in 250 kHz after calibration, model with corner parameters | at least 62 | 64.783 | dB | ss_cold | 64.783 | 65.599 | met on the schematic | model, parameters from blocks with int1 extracted |
| SNDR at -6 dBFS in 250 kHz after calibration, model, stretch | at least 68 | 64.783 | dB | ss_cold | 64.783 | 65.599 | missed on the schematic (stretch) | model, parameters from blocks with int1 extracted |
| Model against transistors, bitstream density over 512 cycles at a quarter of full scale | at most 1 | 0 | %FS | tt | 0 | 0 | met on the schematic | model against int1 extracted, other blocks schematic |
| Failures of the self-checking controller bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met | RTL and oscillator model in Icarus |
| Unknown outputs after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met | RTL in Icarus |
| Worst setup and hold slack of the routed controller at slow and fast corners, 32 MHz, 5% derate | at least 0 | 0.098 | ns | tt | 0.098 | 0.098 | met | routed controller, sky130_fd_sc_hd |
| Routing violations of the controller after the stock flow | at most 0 | 0 |  | tt | 0 | 0 | met | routed controller, sky130_fd_sc_hd |
| Relax window width against two V_th under mismatch, one sigma, transistors | at most 0.267 | 0.3176 | % | tt, sigma of 10 samples | 0.3176 | 0.3176 | missed on the schematic | int1 extracted, other blocks schematic |
| Oscillator copy of int1 against int1, time constant under mismatch, 3 sigma, transistors | at least -0.75, at most 0.75 | -0.27968 | % | tt, 3sigma of 10 samples | -0.27968 | 0.092493 | met on the schematic | int1 extracted, other blocks schematic |
| Integrators back within 50 mV of their common mode after a 1 us supply dip to 0.3 V with the reset closed, within one search trial, transistors | at most 4 | 1.2072 | us | ss_cold | 1.2072 | 1.2072 | met on the schematic | int1 extracted, other blocks schematic |

The relax window row is missed and listed in `signoff/pending` with its best figure after twelve recorded attempts. The stretch row of 68 dB SNDR is missed at every corner (stretch rows gate nothing). The last three rows are the project's own: the tracking bench holds the relax window and the tracking between the oscillator's copy of int1 and int1 within their shares of the RC budget over 10 mismatch samples at tt, and the dip bench drops the supply to 0.3 V for 1 us in the middle of the search at ss_cold, where the integrators' reset once latched.

`signoff run signoff/int1.toml` signed off the drawn int1 in the same CI run (SIGNOFF PASS): DRC clean with Magic's full rules and the KLayout deck, LVS matched (163 devices), area 45110 um2, and its unity-gain bandwidth on Magic's own extraction 103.15 MHz at ss_cold against 64 MHz.

The datasheet, [doc/datasheet.md](doc/datasheet.md), is the user guide. It gives the ports, the operating conditions, every row at each corner, the calibration with the uncalibrated spread beside it, the covered RC range, the source-impedance gain error, the noise estimate, power and figure of merit, and the plots. The SNDR on the transistors is established outside CI by `make spectrum`, at each corner's calibrated code over 4096 cycles at -6 dBFS and at the simulator settings that the note on the simulator settings of the loop shows against reference runs. The run of commit f271885 (2026-12-21, int1 extracted, other blocks schematic, noiseless) gave 69.3 dB at tt, 64.7 dB at ss_cold and 73.6 dB at ff_hot, against 68.5, 66.0 and 69.8 dB for the noiseless model at the same codes and input (mean of 32 records of the same length, sigma 1.2 to 1.8 dB), with no wrong quantizer decision. With the model's noise added the transistor figures become 67.3, 64.1 and 68.7 dB; these are estimates, because ngspice's transient makes no noise. The model with its noise, which the SNDR row judges, gives the figures in the table above.

## Using it

You need the SKY130 PDK under $PDK_ROOT, ngspice 45 with Icarus co-simulation (d_cosim), xschem, Magic, KLayout, Netgen, Icarus Verilog, Verilator, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME (default /opt/orfs/flow), Python 3 with numpy and scipy, and `signoff`, the project's sign-off tool. `signoff run signoff/modulator.toml` judges every row of the specification, and `signoff run signoff/int1.toml` judges the drawn first integrator (DRC, LVS, extraction and its unity-gain bandwidth on the extraction). The last line of each run is its verdict, and only SIGNOFF PASS is signed off. Items that are not met are listed in `signoff/pending` with their reasons, and the run then ends SIGNOFF OPEN.

| Command | What it does |
|---|---|
| `make all` | netlists every schematic, compiles the controller for co-simulation, builds the model in Verilator and Icarus, draws int1 in Magic and extracts it |
| `make test` | builds, then runs the tests of the measurements and of the folding of the extraction |
| `make typ` | builds, then calibrates and converts the whole circuit at tt through `signoff sim` |
| `make model-step` | converts on the model with its 0.5 ns step and with half of it, and fails if the SNDR moves by 0.5 dB or more |
| `make crossed` | runs each block's shortest bench and the system bench at the six crossed corners, outside CI, and rewrites doc/crossed.md |
| `make spectrum` | converts a -6 dBFS sine on the transistor loop and on the model at tt, ss_cold and ff_hot side by side, outside CI, and rewrites doc/spectrum_CORNER.md (about 40 CPU-minutes a corner for 4096 cycles, `SPECTRUM_CYCLES` sets the record) |
| `make oscsweep`, `make modelplots`, `make plots` | the datasheet's other runs and plots, outside CI (doc/plots.md) |

## Layout of the repository

| Folder | Contents |
|---|---|
| cir | xschem leaf cells (ota, int1, int2, comparator, dac, relax, bias, ctrlbuf) and the composite SPICE cells oscillator and rcdsm |
| layout | the Magic script that draws int1, the script of its picture, and the script that folds its extraction for simulation |
| rtl | the calibration controller cal_ctrl and its co-simulation wrapper |
| model | the real-number SystemVerilog model of the modulator and its oscillator, and the check of its integration step |
| benches | ngspice testbenches, the system, sndr and agreement bench scripts, the model's block decks, and the controller's testbenches |
| flow | the Tcl script, config.mk and constraints of the controller's stock sky130hd flow |
| measure | frequency, slope, bitstream and spectral measurements used by the benches |
| tests | tests of the measurements and of the folding of the extraction, and the planted faults that signoff applies to a copy |
| signoff | the sign-off configuration, the copy of the locked limits and the pending list |
| crossed | the configuration, benches and script of the crossed-corner runs, outside CI |
| plots | the configuration, benches and scripts of the datasheet's runs and plots, outside CI |
| doc | the datasheet, the design review, block descriptions, design notes and plots |

## Continuous integration

`.ci/run` installs the Python packages, checks for the tools, builds everything from source, runs `make test`, runs `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. The CI run of 2026-12-21 on a clean clone of commit 8d002c8, with an empty HOME and alone on the machine, exited 0 in 40.5 minutes on 8 cores and used 175 CPU-minutes (173.6 of user time and 1.6 of system time, measured with /usr/bin/time). The planted faults were all caught: cz_side (stability), dac_i2_half (sndr), keep_on_target (logic_bench) and, in int1's configuration, bank_column_on_vss (LVS). The system bench's three corners run side by side and set the wall time. The CPU minutes of each bench in that run, summed over its corners and samples and sampled from /proc every second, were:

| Bench | Corners or samples | CPU minutes |
|---|---|---|
| system (calibrate and convert, then the oscillator deck and the integrator deck) | tt, ss_cold, ff_hot | 30.4, 34.9, 28.3 (93.6) |
| supply | tt, ss_cold, ff_hot | 9.9, 7.3, 9.0 (26.1) |
| startup | tt, ss_cold, ff_hot | 2.0, 5.1, 2.4 (9.4) |
| flow (stock sky130hd flow of the controller and its timing) | one run | 7.6 |
| sndr (block decks and four model conversions) | tt, ss_cold, ff_hot | 2.0, 1.8, 1.8 (5.6) |
| agreement (transistor loop and model at code 12) | tt | 5.5 |
| dip | ss_cold | 4.2 |
| psrr | 20 mismatch samples at tt | 3.7 |
| tracking | 10 mismatch samples at tt | 2.8 |
| stability | tt, ss_cold, ff_hot | 2.8 |
| opamp | ss_cold | 0.1 |
| logic (controller testbench and reset test in Icarus) | one run | 0.1 |
| planted fault dac_i2_half (sndr) | tt, ss_cold, ff_hot | 5.8 |
| planted fault cz_side (stability) | tt, ss_cold, ff_hot | 3.2 |
| planted fault keep_on_target (logic) | one run | 0.1 |
| int1: opamp on Magic's extraction, DRC, LVS, extraction, planted layout fault | ss_cold | about 1 |

Building, the tests and the model's compilation take the other 2 minutes. The run is under the 200 CPU-minutes that a machine with 2 cores allows. The CPU time of the same work moves from day to day on this machine: the benches that did not change took 4 to 20% more than in the CI run of commit 5d6aa09 earlier the same day. The system bench takes 28 to 35 CPU-minutes a corner, against the 30 aimed at (see the note on its run time), so ss_cold and tt are still listed in `signoff/pending`. A second run on commit bcad757, which changed only documents and the pending list, gave the same table and verdicts, exited 0 in 38 minutes and used 167 CPU-minutes (system 90.2, supply 25.5). A third run on commit 1012f39, which moved a CPU-time helper and left every deck as it was, gave the same table and verdicts, exited 0 in 35 minutes and used 165 CPU-minutes.
