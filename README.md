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

The table below is the `spec/table.md` of `signoff run signoff/modulator.toml` from the CI run of 2026-12-20 on a clean clone. Every figure is from the schematic netlists, with junction areas and estimated wire loads, because no block was drawn and extracted at the time. The first integrator has since been drawn, and every bench of the modulator configuration now simulates its extraction (see the block description of the int1 layout). The model, logic and flow rows are not built yet. That run ended SIGNOFF FAIL, because the two missed rows (cal_freq at tt and rc_error of int2 at ss_cold) were not yet in `signoff/pending`. They are listed there now with their causes, so the same figures give SIGNOFF OPEN. The uncalibrated rows are taken at the nominal code 14. Note that the tt frequency error comes from the short measurement deck, whose oscillator copy shares a bias cell with stepped test integrators, while the calibrate-and-convert run at tt settled on the same code 14 as the count nearest 128.

| Row | Limit | Worst | Unit | Corner | Status |
|---|---|---|---|---|---|
| Calibrated oscillator frequency error from 2 MHz, transistors | at least -4, at most 4 | 5.326 | % | tt | missed on the schematic |
| Calibrated oscillator frequency error, stretch | at least -2, at most 2 | 5.326 | % | tt | missed on the schematic (stretch) |
| Oscillator frequency error at the mid code before calibration, reported beside the calibrated error | no limit | 5.326 | % | tt | measured on the schematic (stretch) |
| Integrator RC product after calibration against nominal, each integrator, transistors | at least -5, at most 5 | -9.7757 | % | ss_cold | missed on the schematic |
| Integrator RC product at the mid code before calibration, reported beside the calibrated error | no limit | 2.5414 | % | tt | measured on the schematic (stretch) |
| Bitstream density error at a DC input of a quarter of full scale after calibration, typical, transistors | at least -1, at most 1 | 0.1096 | %FS | tt | met on the schematic |
| Bitstream density error at a DC input of a quarter of full scale after calibration, every corner, transistors | at least -1, at most 1 | 0.1469 | %FS | ff_hot | met on the schematic |
| Power while modulating, typical, 1.8 V, 27 C, transistors | at most 7 | 1.9884 | mW | tt | met on the schematic |
| Oscillator frequency shift at a fixed code across 1.62 to 1.98 V, transistors | at most 1 | 0.99597 | % | ss_cold | met on the schematic |
| First-integrator differential PSRR at 100 kHz under mismatch, typical, extracted | at least 50 | 72.414 | dB | tt sample 2 | met on the schematic |
| First-integrator opamp DC gain, slow and cold at 1.62 V, extracted | at least 60 | 67.656 | dB | ss_cold | met on the schematic |
| First-integrator opamp unity-gain bandwidth, slow and cold at 1.62 V, extracted | at least 64 | 100.78 | MHz | ss_cold | met on the schematic |
| Phase margin of every differential feedback loop, transistors | at least 50 | 53.624 | deg | ff_hot | met on the schematic |
| Phase margin of every common-mode and bias feedback loop, transistors | at least 45 | 52.945 | deg | ff_hot | met on the schematic |
| Time from the supply ramp to settled bias and a running oscillator, transistors | at most 10 | 3.877 | us | ss_cold | met on the schematic |
| SNDR at -6 dBFS in 250 kHz after calibration, model with corner parameters | at least 62 |  | dB |  | not measured |
| SNDR at -6 dBFS in 250 kHz after calibration, model, stretch | at least 68 |  | dB |  | not measured (stretch) |
| Model against transistors, bitstream density over 512 cycles at a quarter of full scale | at most 1 |  | %FS |  | not measured |
| Failures of the self-checking controller bench around the model | at most 0 |  |  |  | not measured |
| Unknown outputs after reset in Icarus | at most 0 |  |  |  | not measured |
| Worst setup and hold slack of the routed controller at slow and fast corners, 32 MHz, 5% derate | at least 0 |  | ns |  | not measured |
| Routing violations of the controller after the stock flow | at most 0 |  |  |  | not measured |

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

You need the SKY130 PDK under $PDK_ROOT, ngspice 45 with Icarus co-simulation (d_cosim), xschem, Magic, Icarus Verilog, Python 3 with numpy and scipy, and `signoff`, the project's sign-off tool. Two commands cover normal work:

    make typ     # build everything from source, then calibrate and convert at typical
    make test    # build, then run the measurement tests

`make typ` netlists every schematic, compiles the calibration controller for co-simulation, draws the first integrator in Magic, and runs the system bench at tt through `signoff sim`. It calibrates from a supply ramp with rst_n released 10 us later, converts a quarter of full scale for 512 cycles, and prints the code, the density error, the power, the oscillator frequency error and the RC errors of both integrators.

`signoff run signoff/modulator.toml` judges every row of the specification. `signoff run signoff/int1.toml` judges the drawn first integrator: DRC, LVS, extraction and its unity-gain bandwidth row on the extraction. Its last line is the verdict, and only SIGNOFF PASS is signed off. Items that are not met or not built yet are listed in `signoff/pending` with their reasons, and the run then ends SIGNOFF OPEN.

Two rows of `signoff/modulator.toml` are the project's own and come from the RC budget. The tracking bench measures the width of the relax window and the tracking between the oscillator's copy of int1 and int1 over 10 mismatch samples at tt, and holds each within its share of the budget at three sigma. It takes about 3.5 CPU-minutes.

`make crossed` runs each block's shortest bench once at the crossed corners (fast transistors cold, slow transistors hot, and passives against transistors at both supply ends) through `signoff sim` with `crossed/crossed.toml`, two simulations at a time, and rewrites `doc/crossed.md`. It is not part of CI and takes about 27 minutes (54 CPU-minutes). When a row is missed it still writes the record and then exits with an error.

## Layout of the repository

| Folder | Contents |
|---|---|
| cir | xschem leaf cells (ota, int1, int2, comparator, dac, relax, bias, ctrlbuf) and the composite SPICE cells oscillator and rcdsm |
| layout | the Magic script that draws int1, and the script of its picture |
| rtl | the calibration controller cal_ctrl and its co-simulation wrapper |
| benches | ngspice testbenches and the system bench script |
| measure | frequency, slope and bitstream measurements used by the system bench |
| tests | tests of the measurements |
| signoff | the sign-off configuration, the copy of the locked limits and the pending list |
| crossed | the configuration, the comparator and dac benches and the script of the crossed-corner runs, outside CI |
| doc | the design review, block descriptions and design notes |

## Continuous integration

`.ci/run` installs the Python packages, builds everything from source, runs `make test`, runs `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. The CI run of 2026-12-20 took 62 minutes on 8 cores, most of it in the three corners of the system bench, which run side by side.
