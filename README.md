# tailored-rc-deltasigma

tailored-rc-deltasigma is a second-order continuous-time delta-sigma modulator for the sensor channel of a mixed-signal SoC on SKY130. It samples at 32 MHz with an oversampling ratio of 64, so its signal band is 250 kHz, and it is specified for 62 dB SNDR at -6 dBFS. Full scale is 1 Vpp differential at the input pins. The loop is a cascade of two active-RC integrators with distributed feedback, a StrongARM quantizer and a 1-bit non-return-to-zero current DAC.

At every power-up the modulator tunes its own RC time constant. A relaxation oscillator, built from a copy of the first integrator, runs at 2 MHz when the RC product is nominal. A SAR controller counts 32 MHz clock cycles over eight oscillator periods, compares the count with 128, and sets a 5-bit MIM bank that is shared by the oscillator and both integrators. The code is then held on the output pins and the oscillator is powered down.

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

## Results

The table below is the `spec/table.md` of `signoff run signoff/modulator.toml` from the CI run of 2026-12-22 on a clean clone of commit cab60d1, which ended SIGNOFF OPEN. The last column, added here, names the netlists, and the conditions after the names of the PSRR row and the oscillator's supply row are added here too. In every transistor bench the first integrator (int1) is its extraction from the Magic layout, folded for simulation as the description of int1's layout explains. Every other block (int2, dac, comparator, relax, bias, vcmbuf, clock buffer) is a schematic netlist with junction areas and estimated wire loads, which is why signoff words each status "on the schematic". The SNDR rows are judged on the real-number model, whose parameters the sndr bench takes from block simulations of those netlists at each corner. The logic rows run the controller's RTL in Icarus, and the flow rows the routed controller.

Each row is judged at three corners: tt (typical transistors and passives, 1.8 V, 27 C), ss_cold (slow transistors, 1.62 V, -40 C, resistors and capacitors at their high ends) and ff_hot (fast transistors, 1.98 V, 85 C, passives at their low ends). A row locked to fewer corners, or to mismatch samples at tt, says so in Where. Worst is the value nearest to its limit, or farthest beyond it, over every corner and sample that the row judges, and Where names the corner of that value ("tt sample 6" is the sixth fixed-seed mismatch sample, and "sigma of 10 samples" or "3sigma of 10 samples" the statistic taken over them). Least and Greatest span the values. %FS is a percentage of full scale (1 Vpp differential). A stretch row is a goal that gates nothing. The Status words are signoff's: met, missed or measured (a row with no limit), followed by "on the schematic" when any block in the run is a schematic.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlists |
|---|---|---|---|---|---|---|---|---|
| Calibrated oscillator frequency error from 2 MHz, transistors | at least -4, at most 4 | 0.9261 | % | ff_hot | 0.2765 | 0.9261 | met on the schematic | int1 extracted, other blocks schematic |
| Calibrated oscillator frequency error, stretch | at least -2, at most 2 | 0.9261 | % | ff_hot | 0.2765 | 0.9261 | met on the schematic (stretch) | int1 extracted, other blocks schematic |
| Oscillator frequency error at the mid code before calibration, reported beside the calibrated error | no limit | -3.849 | % | tt | -22.256 | 23.159 | measured on the schematic (stretch) | int1 extracted, other blocks schematic |
| Integrator RC product after calibration against nominal, each integrator, transistors | at least -5, at most 5 | -2.7598 | % | ss_cold | -2.7598 | 0.2449 | met on the schematic | int1 extracted, other blocks schematic |
| Integrator RC product at the mid code before calibration, reported beside the calibrated error | no limit | 4.4198 | % | tt | -21.299 | 30.953 | measured on the schematic (stretch) | int1 extracted, other blocks schematic |
| Bitstream density error at a DC input of a quarter of full scale after calibration, typical, transistors | at least -1, at most 1 | 0.1095 | %FS | tt | 0.1095 | 0.1095 | met on the schematic | int1 extracted, other blocks schematic |
| Bitstream density error at a DC input of a quarter of full scale after calibration, every corner, transistors | at least -1, at most 1 | 0.1469 | %FS | ff_hot | 0.0829 | 0.1469 | met on the schematic | int1 extracted, other blocks schematic |
| Power while modulating, typical, 1.8 V, 27 C, transistors | at most 7 | 2.0233 | mW | tt | 2.0233 | 2.0233 | met on the schematic | int1 extracted, other blocks schematic |
| Oscillator frequency shift at a fixed code across 1.62 to 1.98 V, transistors, at code 14 and at the calibrated code (12, 3 and 26 at tt, ss_cold and ff_hot), the worse of the two | at most 1 | 0.52991 | % | ss_cold | 0.049239 | 0.52991 | met on the schematic | int1 extracted, other blocks schematic |
| First-integrator differential PSRR at 100 kHz under mismatch, typical, extracted, dac attached, its two bit states averaged (zero input) | at least 50 | 71.876 | dB | tt sample 6 | 71.876 | 92.675 | met on the schematic | int1 extracted, its loads schematic |
| First-integrator opamp DC gain, slow and cold at 1.62 V, extracted | at least 60 | 67.475 | dB | ss_cold | 67.475 | 67.656 | met on the schematic | int1 extracted, its loads schematic |
| First-integrator opamp unity-gain bandwidth, slow and cold at 1.62 V, extracted | at least 64 | 97.319 | MHz | ss_cold | 97.319 | 97.545 | met on the schematic | int1 extracted, its loads schematic |
| Phase margin of every differential feedback loop, transistors | at least 50 | 53.239 | deg | ff_hot | 53.239 | 79.029 | met on the schematic | int1 extracted, other blocks schematic |
| Phase margin of every common-mode and bias feedback loop, transistors | at least 45 | 48.933 | deg | tt | 48.933 | 108.45 | met on the schematic | int1 extracted, other blocks schematic |
| Time from the supply ramp to settled bias and a running oscillator, transistors | at most 10 | 3.8771 | us | ss_cold | 2.4 | 3.8771 | met on the schematic | int1 extracted, other blocks schematic |
| SNDR at -6 dBFS in 250 kHz after calibration, model with corner parameters | at least 62 | 63.96 | dB | ss_cold | 63.96 | 65.452 | met on the schematic | model, parameters from block runs (int1 extracted, other blocks schematic) |
| SNDR at -6 dBFS in 250 kHz after calibration, model, stretch | at least 68 | 63.96 | dB | ss_cold | 63.96 | 65.452 | missed on the schematic (stretch) | model, parameters from block runs (int1 extracted, other blocks schematic) |
| Model against transistors, bitstream density over 512 cycles at a quarter of full scale | at most 1 | 0 | %FS | tt | 0 | 0 | met on the schematic | model against transistors (int1 extracted, other blocks schematic) |
| Failures of the self-checking controller bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met | RTL and oscillator model in Icarus |
| Unknown outputs after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met | RTL in Icarus |
| Worst setup and hold slack of the routed controller at slow and fast corners, 32 MHz, 5% derate | at least 0 | 0.091 | ns | tt | 0.091 | 0.091 | met | routed controller, sky130_fd_sc_hd |
| Routing violations of the controller after the stock flow | at most 0 | 0 |  | tt | 0 | 0 | met | routed controller, sky130_fd_sc_hd |
| Quantizer decisions against the sign of x2 beyond 3 mV, every clock edge from eoc to the last bit of the system run, transistors | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | int1 extracted, other blocks schematic |
| bs edges later than 3 ns after the falling clock, and update windows that end away from their decision, system run, transistors | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | int1 extracted, other blocks schematic |
| Relax window width against two V_th under mismatch, one sigma, transistors | at most 0.267 | 0.31242 | % | tt, sigma of 10 samples | 0.31242 | 0.31242 | missed on the schematic | int1 extracted, other blocks schematic |
| Oscillator copy of int1 against int1, time constant under mismatch, 3 sigma, transistors | at least -0.75, at most 0.75 | -0.27543 | % | tt, 3sigma of 10 samples | -0.27543 | 0.098919 | met on the schematic | int1 extracted, other blocks schematic |
| Common-mode pin against vdd/2 at no load, at 100 uA out of and into the pin, and after the supply ramp, transistors | at least -35, at most 35 | -3.2574 | mV | ff_hot | -3.2574 | 0.33236 | met on the schematic | int1 extracted, other blocks schematic |
| Common-mode pin against vdd/2 under mismatch at no load, 3 sigma, transistors | at least -15, at most 15 | -6.2256 | mV | tt, 3sigma of 10 samples | -6.2256 | 2.0688 | met on the schematic | int1 extracted, other blocks schematic |
| Output resistance of the common-mode pin at 1 Hz, at no load and at 100 uA either way, transistors | at most 50 | 22.549 | Ohm | ss_cold | 2.6873 | 22.549 | met on the schematic | int1 extracted, other blocks schematic |
| Phase margin of the common-mode buffer at 0 and 100 pF on the pin, at no load and at 100 uA either way, transistors | at least 45 | 62.704 | deg | ss_cold | 62.704 | 97.672 | met on the schematic | int1 extracted, other blocks schematic |
| Common-mode pin within 5 mV of its final value, counted from the start of the 1 us supply ramp, at 0 and 100 pF, transistors | at most 10 | 4.2012 | us | ss_cold | 3.1258 | 4.2012 | met on the schematic | int1 extracted, other blocks schematic |
| Common-mode pin within 5 mV of its new value after a 100 uA step of the sensor current either way, at 0 and 100 pF, transistors | at most 10 | 2.7495 | us | ss_cold | 1.5837 | 2.7495 | met on the schematic | int1 extracted, other blocks schematic |
| Supply current of the common-mode buffer at no load, its bias leg included, transistors | at most 55 | 41.029 | uA | ff_hot | 23.758 | 41.029 | met on the schematic | int1 extracted, other blocks schematic |
| Integrators back within 50 mV of their common mode after a 1 us supply dip to 0.3 V with the reset closed, within one search trial, transistors | at most 4 | 1.3977 | us | ss_cold | 1.3977 | 1.3977 | met on the schematic | int1 extracted, other blocks schematic |
| Quantizer decisions against the sign of x2 beyond 3 mV, every clock edge from the integrators' release to the last bit of the agreement run, transistors | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | int1 extracted, other blocks schematic |
| bs edges later than 3 ns after the falling clock, and update windows that end away from their decision, agreement run, transistors | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | int1 extracted, other blocks schematic |
| Model against transistors, 99th percentile of \|x2\| at the 512 decisions of the agreement run, model without noise averaged over nine inputs 50 uV apart | at most 10 | 5.989 | % | tt | 5.989 | 5.989 | met on the schematic | model without noise against transistors (int1 extracted, other blocks schematic) |

The relax window row is missed and listed in `signoff/pending` with its best figure after twelve recorded attempts (0.300%, 0.309% on the new draw of mismatch samples that the start-up hold of relax brought, and 0.312% with the relax comparator whose delay holds across the supply). The stretch row of 68 dB SNDR is missed at every corner (stretch rows gate nothing). The oscillator's supply row takes, at each corner, the worse of the shifts at code 14 and at the calibrated code, which the supply bench finds itself (12, 3 and 26). The system bench's search kept code 25 at ff_hot, where codes 25 and 26 counted 127 and 129. The rows after the routing violations are the project's own. The system bench checks every quantizer decision of its conversion against the sign of x2 at that rising clock edge, beyond 3 mV, and every bs edge against the DAC's update window after the falling clock, at every corner, and the agreement bench does the same at tt; each count is held at 0. The tracking bench holds the relax window and the tracking between the oscillator's copy of int1 and int1 within their shares of the RC budget over 10 mismatch samples at tt, and the dip bench drops the supply to 0.3 V for 1 us in the middle of the search at ss_cold, where the integrators' reset once latched. The last row compares a figure that depends on noise shaping, the 99th percentile of |x2| at the agreement run's 512 decisions, between the transistors and the model without noise.

`signoff run signoff/int1.toml` signed off the drawn int1 in the same CI run (SIGNOFF PASS): DRC clean with Magic's full rules and the KLayout deck, LVS matched (163 devices), area 45110 um2, and its unity-gain bandwidth on Magic's own extraction 103.15 MHz at ss_cold against 64 MHz.

The datasheet, [doc/datasheet.md](doc/datasheet.md), is the user guide. It gives the ports, the operating conditions, every row at each corner, the calibration with the uncalibrated spread beside it, the covered RC range, the source-impedance gain error, the noise estimate, power and figure of merit, and the plots. The SNDR on the transistors is established outside CI by `make spectrum`, at each corner's calibrated code over 4096 cycles at -6 dBFS and at the simulator settings that the note on the simulator settings of the loop shows against reference runs. The run of commit f271885 (2026-12-21, int1 extracted, other blocks schematic, noiseless) gave 69.3 dB at tt, 64.7 dB at ss_cold and 73.6 dB at ff_hot, against 68.5, 66.0 and 69.8 dB for the noiseless model at the same codes and input (mean of 32 records of the same length, sigma 1.2 to 1.8 dB), with no wrong quantizer decision. With the model's noise added the transistor figures become 67.3, 64.1 and 68.7 dB; these are estimates, because ngspice's transient makes no noise. The model with its noise, which the SNDR row judges, gave 65.41, 63.96 and 65.45 dB at tt, ss_cold and ff_hot in the CI run of commit cab60d1.

## Using it

### Setup

You need these on your PATH, at the versions that CI runs:

| Item | Version in CI | Used for |
|---|---|---|
| SKY130 PDK (sky130A) under $PDK_ROOT, default /opt/pdk | as installed | models, xschem symbols, Magic and KLayout rules, Netgen setup |
| ngspice with XSPICE and the Icarus co-simulation (d_cosim, ivlng) | 45 | every transistor bench |
| xschem | 3.4.7 | netlisting the leaf cells |
| Magic, KLayout (with its Python module), Netgen | 8.3.629, 0.30.8, 1.5.321 | drawing, checking and extracting int1, and its picture |
| Icarus Verilog, Verilator | 13.0, 5.046 | the controller's testbenches and co-simulation, and the model |
| OpenROAD and OpenROAD-flow-scripts under $FLOW_HOME (default /opt/orfs/flow), Yosys, tclsh | 26Q2, 0.69, 8.6 | the controller's stock sky130hd flow |
| Python 3 | 3.11 | benches, measurements and tests |
| `signoff` | as installed under /opt/signoff | the project's sign-off; `signoff help` describes it |

Install the Python packages with `python3 -m pip install -r requirements.txt` (numpy, scipy and pytest), and with `python3 -m pip install -r plots/requirements.txt` the matplotlib that the plots and the layout picture need. `signoff` is not part of this repository. It is the project's sign-off command, installed on the project's machines under /opt/signoff with a link in /usr/local/bin. `.ci/run` checks that every tool above is present and stops if one is missing.

### Signing off

`signoff run signoff/modulator.toml` judges every row of the specification, and `signoff run signoff/int1.toml` judges the drawn first integrator (DRC, LVS, extraction and its unity-gain bandwidth on the extraction). Each takes its inputs from `make all`. The last line of each run is its verdict, and only SIGNOFF PASS is signed off. Items that are not met are listed in `signoff/pending` with their reasons, and the run then ends SIGNOFF OPEN. A whole run writes its table to build/signoff/modulator/spec/table.md.

### Commands

| Command | What it does |
|---|---|
| `make all` | netlists every schematic and the rcdsm testbench, checks the symbols' pins, compiles the controller for co-simulation, builds the model in Verilator and Icarus, draws int1 in Magic and extracts it |
| `make test` | builds, then runs the tests of the measurements, of the folding of the extraction and of the pin check |
| `make typ` | builds, then calibrates and converts the whole circuit at tt through `signoff sim` (see below) |
| `make model-step` | converts on the model with its 0.5 ns step and with half of it, and fails if the SNDR moves by 0.5 dB or more |
| `make crossed` | runs each block's shortest bench and the system bench at the six crossed corners, outside CI, and rewrites doc/crossed.md (`python3 crossed/run.py --report` rewrites it from the runs already in build/crossed) |
| `make spectrum` | converts a -6 dBFS sine on the transistor loop and on the model at tt, ss_cold and ff_hot side by side, outside CI, and rewrites doc/spectrum_CORNER.md (about 40 CPU-minutes a corner for 4096 cycles, `SPECTRUM_CYCLES` sets the record) |
| `make oscsweep`, `make modelplots`, `make plots` | the datasheet's other runs and plots, outside CI (doc/plots.md) |

### The typical run

`make typ` runs the system bench at tt: the supply ramps, rst_n is released at 11 us, the controller searches the bank code, and the modulator converts a DC input of a quarter of full scale for 547 cycles after eoc. A separate deck then times the oscillator at the nominal code 14, and another the integrators' time constants at the calibrated and the nominal code. It took 22 minutes of one core at tt in the CI run of commit cab60d1, and about twice that on the slower host of earlier runs. As it runs it prints each trial's code and count as the controller decides it, the end of the search, eoc, and then each figure. It ends with signoff's verdict on each row that the system bench feeds, and the same table is written to build/signoff/modulator.sim.system/spec/table.md. The bench's own log, with every figure, is build/signoff/modulator.sim.system/spec/system/tt/command.log.

Read the table as the results table above. The typical run gives the tt column of the transistor rows that the system bench feeds (frequency and RC errors after calibration, density error, power, decisions and bs edges). On this machine it has given CI's tt figures to the last digit, but runs in other environments have moved a trial's count by one or two (the note on the system bench's run time), so expect figures within that spread.

### Placing the modulator in xschem

Every cell in cir/ has a symbol. The leaf symbols descend into their schematics, and cir/rcdsm.sym takes its netlist from cir/rcdsm.spice. To place the modulator in your own schematic, add the repository's root folder to XSCHEM_LIBRARY_PATH in your xschemrc and place cir/rcdsm.sym. Run `make netlist` first, because rcdsm instantiates the leaf cells and the oscillator. Your deck must include the leaf netlists in build/netlist and cir/oscillator.spice, together with the kit's models and a `vdd` parameter, as benches/rcdsm_tb.sch does. The controller is co-simulated from build/rtl/cal_ctrl.vvp, so that file must be in the folder where you run ngspice. xschem netlists a cell in the pin order of the symbol beside it, so keep each symbol's pins in the order of its schematic. `make all` checks every symbol against its netlist, and the testbench's rcdsm instance against the ports of cir/rcdsm.spice, and stops on any difference.

## Layout of the repository

| Folder | Contents |
|---|---|
| cir | xschem leaf cells (ota, int1, int2, comparator, dac, relax, bias, ctrlbuf, vcmbuf) with their symbols, the composite SPICE cells oscillator and rcdsm, and the symbol of rcdsm |
| layout | the Magic script that draws int1, the script of its picture, and the script that folds its extraction for simulation |
| rtl | the calibration controller cal_ctrl and its co-simulation wrapper |
| model | the real-number SystemVerilog model of the modulator and its oscillator, and the check of its integration step |
| benches | ngspice testbenches, the system, sndr and agreement bench scripts, the model's block decks, the controller's testbenches, and the xschem testbench rcdsm_tb that places rcdsm from its symbol |
| flow | the Tcl script, config.mk and constraints of the controller's stock sky130hd flow |
| measure | frequency, slope, bitstream and spectral measurements used by the benches |
| integration | the check of the symbols' pins and of the testbench's rcdsm instance against the netlisted ports |
| tests | tests of the measurements, of the folding of the extraction and of the pin check, and the planted faults that signoff applies to a copy |
| signoff | the sign-off configuration, the copy of the locked limits and the pending list |
| crossed | the configuration, benches and script of the crossed-corner runs, outside CI |
| plots | the configuration, benches and scripts of the datasheet's runs and plots, outside CI |
| doc | the datasheet, the design review, block descriptions, design notes and plots |

## Continuous integration

`.ci/run` installs the Python packages, checks for the tools, builds everything from source, runs `make test`, runs `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. The CI run of 2026-12-22 on a clean clone of commit cab60d1, with the project's shared documents beside it (so that signoff's lock check compared the copied limits, PASS) and an empty HOME, exited 0 in 30 minutes on 8 cores and used 109.7 CPU-minutes (108.3 of user time and 1.4 of system time, measured with /usr/bin/time), under the 200 CPU-minutes that a machine with 2 cores allows. No other simulation ran beside it. int1 ended SIGNOFF PASS, and the modulator SIGNOFF OPEN with only the relax window row open. The planted faults were all caught: cz_side (stability_dm), dac_i2_half (sndr), keep_on_target (logic_bench), model_rz_dropped (model_shaping) and, in int1's configuration, bank_column_on_vss (LVS). The system bench's three corners run side by side and set the wall time. The CPU minutes of each bench in that run, summed over its corners and samples and sampled from /proc every second, were:

| Bench | Corners or samples | CPU minutes |
|---|---|---|
| system (calibrate and convert, then the oscillator deck and the integrator deck) | tt, ss_cold, ff_hot | 22.3, 25.0, 25.5 (72.7) |
| tracking | 10 mismatch samples at tt | 6.5 |
| supply (code 14 and the calibrated code at each supply) | tt, ss_cold, ff_hot | 1.8, 1.3, 1.3 (4.3) |
| flow (stock sky130hd flow of the controller and its timing) | one run | 3.5 |
| agreement (transistor loop and model at code 12) | tt | 3.1 |
| sndr (block decks and four model conversions) | tt, ss_cold, ff_hot | 1.0, 1.0, 0.9 (2.9) |
| startup | tt, ss_cold, ff_hot | 0.7, 0.7, 0.8 (2.2) |
| psrr | 20 mismatch samples at tt | 1.4 |
| stability | tt, ss_cold, ff_hot | 1.1 |
| dip | ss_cold | 1.0 |
| vcm and vcm_offset (common-mode pin, and its 10 mismatch samples at tt) | tt, ss_cold, ff_hot | 0.6 |
| opamp | ss_cold | 0.1 |
| logic (controller testbench and reset test in Icarus) | one run | 0.0 |
| planted fault model_rz_dropped (agreement) | tt | 2.9 |
| planted fault dac_i2_half (sndr) | tt, ss_cold, ff_hot | 2.9 |
| planted fault cz_side (stability) | tt, ss_cold, ff_hot | 1.1 |
| planted fault keep_on_target (logic) | one run | 0.1 |
| int1: opamp on Magic's extraction, DRC, LVS, extraction, planted layout fault | ss_cold | 0.6 |

Building, the tests, the model's compilation and signoff's copies for the faults take the other 2.7 minutes. This host ran about twice as fast as the one of the CI run of commit 18186f8 (195.5 CPU-minutes, 53 minutes of wall time): benches that the change since then does not touch took about half their CPU minutes there (flow 3.5 against 6.6, stability 1.1 against 2.3, psrr 1.4 against 3.0). The supply bench now times the calibrated code as well, and the relax comparator whose delay holds across the supply made the first 30 us of the system bench's deck at tt 9% slower in a side-by-side run (note on the run time of the system bench). Scaled by the benches that the change does not touch (a factor of about 1.9), the same run would take about 205 CPU-minutes on the slower host, over the 200 that a machine with 2 cores allows, so the budget holds on this host and not on that one.
