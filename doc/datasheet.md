# tailored-rc-deltasigma datasheet

tailored-rc-deltasigma is a second-order continuous-time delta-sigma modulator for the sensor channel of a mixed-signal SoC on SKY130. It samples at 32 MHz with an oversampling ratio of 64, so its signal band is 250 kHz, and it is specified for 62 dB SNDR at -6 dBFS. Full scale is 1 Vpp differential at the input pins. It gives a 1-bit stream, which you decimate in the SoC's logic.

The loop filter is active-RC, so its coefficients are ratios of R·C products to the clock period, and these move by about ±25% over process and temperature. The modulator therefore tunes its own RC time constant at every power-up. A relaxation oscillator built from a copy of the first integrator runs at 2 MHz when the RC product is nominal. A SAR controller counts 32 MHz clock cycles over eight oscillator periods, compares the count with 128, and sets a 5-bit MIM bank that is shared by the oscillator and both integrators. The code is then held on the output pins and the oscillator is powered down, so nothing but the modulator runs while it converts.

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

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, can be shared with the SoC's logic |
| inp, inn | input | sensor, 1 Vpp differential full scale, common mode vdd/2 ± 50 mV |
| vref | input | 0.5 V reference, equal to the full-scale differential peak |
| clk | input | 32 MHz sampling clock |
| rst_n | input | power-up reset, low until 10 us after vdd and vref are valid |
| bs | output | bitstream, 1 for a positive input, valid while eoc is high |
| eoc | output | calibration finished, high until the next reset |
| cal_fail | output | the oscillator gave no edge for 2048 cycles in a trial, and the nominal code 14 is loaded |
| code[4:0] | output | calibrated bank code, held until the next reset |

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| Clock | 32 MHz, driven through 50 Ohm with 200 ps edges in every testbench |
| Reference | 0.5 V, tracked by every bias current, so full scale follows vref |
| Sensor | differential, source impedance of 500 Ohm a side in every testbench, common mode vdd/2 ± 50 mV |
| Output load | 100 fF on bs, eoc, cal_fail and each code pin |
| Reset | rst_n low while the supply ramps and for 10 us after it is valid |

## Operation

When rst_n is released the controller enables the oscillator, closes the integrators' reset switches and waits 128 clock cycles (4 us). It then tries bits 4 to 0 of the code, starting from code 16. Each trial skips one oscillator period, counts clock cycles over the next eight and keeps the bit when the count is below 128, because a fast oscillator means a small RC product and needs more bank capacitance. A sixth trial counts the neighbouring code and keeps whichever count lies nearer 128, so the quantization error is half a code. eoc then rises, the oscillator is disabled, the reset switches open and the modulator converts. A calibration takes about 31 us at tt and 33 us at ss_cold. Ignore bs until eoc is high.

If a trial sees no oscillator edge for 2048 cycles, the search stops, the nominal code 14 is loaded, and cal_fail and eoc rise together. The modulator then converts with its uncalibrated coefficients, so treat its output as degraded.

Each integrator bank holds 31 fixed units and binary groups of 1 to 16 units of 87.1 fF, and nominal RC lies at 44.7 units (between codes 13 and 14). The bank therefore corrects an RC product from 28% low to 45% high. Beyond these ends the search stops on code 31 or 0 and the error that remains is not corrected. The kit's corners reach -27.9% of RC at fast transistors with low passives and -40 C (code 29 to 31 in the crossed-corner runs below) and +31% at slow transistors with high passives and -40 C (code 3).

## Performance

Each row of the specification is listed below with its figure at each corner. The netlists column says what was simulated. In the transistor rows int1 is the extraction of its Magic layout and every other block (int2, dac, comparator, relax, bias, clock buffer) is a schematic with junction areas and estimated wire loads. The model rows run the real-number model with parameters that the same bench takes from block simulations of those netlists at that corner. Where a row holds several values at a corner (both integrators, every loop, both bank ends or mismatch samples) their span is given. Mismatch rows give the statistic that the row judges.

<!-- begin rows -->
<!-- end rows -->

The relax window row is the only row not met. Its best figure after twelve recorded changes of the comparator is 0.318% sigma against 0.267%, which is 0.95% at three sigma against the 0.8% that the RC budget gives it. The RC budget as a whole still closes (see RC accuracy below).

## Calibration

The table gives the search at each corner, with the uncalibrated figures at the nominal code 14 beside the calibrated ones. The frequency error is taken from the eight periods that the counter timed at the final code in the whole-circuit run. The RC errors are the time constants of int1 and int2 from their step responses in a second deck, each on a bias cell of its own, against the design values of 77.9 ns and 116.8 ns.

<!-- begin calibration -->
<!-- end calibration -->

![SAR search on the transistors](calibration.png)

The plot is drawn by plots/calibration.py from the system bench's logs (data in doc/calibration_trials.csv). The oscillator's frequency over the whole bank, on the transistors, is below. It was taken from the oscillator alone at nine codes (`make oscsweep`, recorded in doc/oscillator_sweep.md).

![Oscillator frequency against code](oscillator_sweep.png)

### Crossed corners

The locked corners pair slow transistors with cold and fast with hot. `make crossed` runs the whole system bench at six crossed corners as well, outside CI, and records the results in doc/crossed.md. The calibration settled at every one of them, on codes 1 to 31, with frequency errors of -1.18 to +0.51%, RC errors of -2.34 to +2.31% and density errors of -0.13 to -0.02 %FS (run of 2026-12-20 on commit 84fd2c3, with the two fast, hot, passives-high corners rerun after the fix of the measurement window, int1 extracted, other blocks schematic). At fast transistors, -40 C and low passives the search ends on code 29, close to the end of the bank.

### RC accuracy

| Part | Allocation | Measured | Run |
|---|---|---|---|
| Half a code and count quantization, corner spread of the loop delay and int2's share | 0.8 to 1.4%, 0.8%, 1.2% and 0.5% | see rc_error above, both integrators, three corners, no mismatch | system bench |
| Relax window width under mismatch | 0.8% at three sigma | 0.95% at three sigma | tracking bench, 10 samples, tt |
| Oscillator copy of int1 against int1 under mismatch | 0.75% at three sigma | see replica_tracking above | tracking bench, 10 samples, tt |

The worst calibrated corner and both mismatch terms at three sigma add to 3.98% of the ±5% (CI run of commit d8aecef). Note that this adds the mismatch taken at tt to the worst corner without mismatch, and no run combines the two.

## Signal path

### Full scale and the source impedance

The input current flows through R_in (20 kOhm a side) and the sensor's own source impedance, while the DAC currents track R_u alone. A 500 Ohm source therefore lowers the gain by R_s/R_in, 2.2 to 2.7% across the corners. The function rows compare the bitstream with the voltage at the pins, so this gain error is not in them. If your sensor's impedance differs, scale the gain error with it, or trim it in the decimator.

### SNDR on the model

The SNDR is judged on the model, because a spectrum of 65536 cycles is far too long for the transistors in CI. The sndr bench first simulates the blocks at the corner (the unit R·C from int1's slope at codes 0 and 31, the opamp's DC gain and gain-bandwidth, I1 and I2, the comparator's offset and delay, the DAC's delay, the relax delay from the oscillator period, and the noise from .noise). The model then calibrates with the controller's RTL and converts a -6 dBFS sine of 50.29 kHz. The loop-delay rows show the margin to 3 ns of extra loop delay either way.

<!-- begin model -->
<!-- end model -->

The stretch row of 68 dB is missed at every corner. With every noise source off the model reaches 67.9 dB at tt, so quantization noise alone sits just below it. The model's own calibration settles one code below the transistors at tt, because its isolated oscillator deck runs about 1.5% slower than the oscillator inside the whole-circuit run. The model_agreement row compares both at the same code.

![Spectrum of the model at -6 dBFS](model_spectrum.png)

![SNDR against input level on the model](model_sndr.png)

The two model plots are drawn by plots/model.py from runs of the model with the tt parameters of the blocks (`make modelplots`, data in doc/model_sndr.csv). The SNDR peaks near -4 dBFS and falls steeply above -2 dBFS, where the second integrator reaches its limits.

TRANSISTOR_SPECTRUM

### Noise

ngspice has no periodic noise analysis and its devices are silent in a transient, so every noise figure here is an estimate from .noise at an operating point. The loop filter's own noise (input resistors, opamps and the 500 Ohm source) is 13 to 14 uVrms in band, close to the 22 uVrms that the noise budget expected with the DAC included. The DAC cell's noise with its bit held is far larger, about 150 uVrms in band, almost all of it flicker noise of the current sources and of the bias cell's mirrors. In operation each cell swaps its source and sink between the two sides at every bit, so this noise is multiplied by the bitstream and most of it leaves the band. The model does exactly that, and the DAC noise then costs about 2.5 dB of SNDR at tt. This rests on the circuit's topology and not on a simulation of the chopping itself.

## Power

The whole circuit draws 1.96 mW at tt, 1.8 V and 27 C while it converts, against the specification's 7 mW. With the model's SNDR at tt this gives a Schreier figure of merit, FoM_S = SNDR + 10 log10(BW/P), of 116.7 dB. That figure combines a model SNDR with a transistor-level power, and the transistor spectrum above is the better guide to what the circuit reaches.

## Layout

The first integrator is drawn in Magic by layout/int1.tcl, with a common-centroid bank, interdigitated input resistors with dummies and a common-centroid input pair. It is 45110 um2. It passes DRC (Magic's full rules and the KLayout deck) and LVS, and every bench of the modulator simulates its extraction. The other blocks are not drawn yet. The calibration controller routes to 5249 um2 of sky130_fd_sc_hd cells (doc/blocks/cal_ctrl.md).

![int1 layout](int1_layout.png)

## How the figures were made

The tables under Performance and Calibration are written by plots/datasheet_tables.py from the CI run that each names. `signoff run signoff/modulator.toml` runs every bench at tt (typical, 1.8 V, 27 C), ss_cold (slow, 1.62 V, -40 C, res and cap high) and ff_hot (fast, 1.98 V, 85 C, res and cap low), and the mismatch rows with fixed seeds at tt. `signoff run signoff/int1.toml` signs off the drawn int1. The block descriptions in doc/blocks explain each testbench, and the design notes in doc/notes record every failure met on the way, with its cause and fix.
