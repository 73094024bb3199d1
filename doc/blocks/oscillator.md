# oscillator

The oscillator is a composite of a copy of int1 and the relax cell. It is written by hand in cir/oscillator.spice and contains only those two instances. int1 takes drvp and drvn on its inputs and the code on its bank, and its lf_reset is tied low because the composite has no inverted enable. The oscillator's ota takes ib_osc and the comparator takes ib_relax, and the bias cell turns both off while osc_en is low.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| en | input | osc_en from the calibration logic |
| ib_ota | input | 12.5 uA for the integrator's ota (ib_osc) |
| ib_relax | input | 12.5 uA for the comparator |
| vcm | input | common-mode reference from the bias cell |
| c0 to c4 | input | bank code, c0 is the LSB |
| osc | output | square wave, about 2 MHz at the calibrated code |

## Period and tap ratio

The integrator ramps vd at the loaded drive divided by (R_in + R_tap) C, where R_tap is the 7.5 kOhm tap resistance of the drive ladder, between thresholds of plus and minus 0.2714 vdd. Against the effective drive of about 0.327 V at the integrator input the tap ratio is r = 1.50. The threshold ladder was first chosen on the schematic from runs at codes 13 and 14, so that the period interpolated to 44.7 units is 500 ns (r = 1.51, thresholds of 0.2738 vdd). With int1 drawn, the calibrated int1 came out 2.5 to 5.5% and the schematic int2 0.1 to 2.8% above their design RC, so the window was widened by 2.5% to centre the two (see the note on the RC error of the drawn int1). The comparator was later made slower and nearly independent of the supply, which added 11 to 17 ns to each period, and the window was narrowed by 3.3% (thresholds from 0.2806 to 0.2714 vdd) so that the calibration settles on the same codes as before (see the note on the oscillator supply shift at the calibrated code).

| Code | Period | Frequency |
|---|---|---|
| 0 | 355.8 ns | 2.811 MHz |
| 13 | 493.4 ns | 2.027 MHz |
| 13.7 (interpolated) | 500.8 ns | 1.997 MHz |
| 14 | 504.0 ns | 1.984 MHz |
| 16 | 523.4 ns | 1.911 MHz |
| 31 | 684.0 ns | 1.462 MHz |

These are tt figures of the first cut on the schematic at 1.8 V, before int1 was drawn and the window changed. Code 16 comes from the supply testbench of that time (f_nom_mhz) and the other codes from a scratch deck with the bias cell, with the period averaged after the first two periods. The present circuit, with int1 extracted, runs at 1.923 MHz at code 14 and tt (supply testbench, 1.8 V, table below).

## Testbenches

The supply testbench (benches/supply.sp) runs one oscillator on its own bias cell three times, on vdd_min, vdd and vdd_max, and skips a run whose supply equals the nominal one (vdd is vdd_min at ss_cold and vdd_max at ff_hot). The oscillator is enabled at 1 us, after the bias and the integrator copy have settled, so it starts without chatter. Each run starts on the nominal code 14 and times eight periods, as the calibration counter does, from the first rising edge after 2.5 us. It then moves the running oscillator to the calibrated code and times eight more periods from the edge that ends the period of the change, as the controller does after each code change. The run at vdd finds the calibrated code: from the period at code 14 it estimates the code whose period lies nearest 500 ns, times that code, and moves to the code that the line through both codes puts nearest 500 ns if that is another one, keeping whichever of the two timed codes lies nearer. The bench prints the frequencies at code 14 (f_low_mhz, f_nom_mhz and f_high_mhz), the code found (cal_code), the frequencies there (f_cal_low_mhz, f_cal_nom_mhz and f_cal_high_mhz), the spread of each set over its frequency at vdd (shift_14_pct and shift_cal_pct), and shift_pct, the larger of the two, which the row judges. It runs at reltol 1e-4 with a 1 ns step and without device bypass, which kept every frequency within 0.01% of a reference run at reltol 1e-5 with a 0.25 ns step (note on the settings of the latch benches). A 2 ns step put the frequency 0.17% high at ff_hot. The frequencies at the calibrated code came within 0.01% of runs that started on that code.

The startup testbench (benches/startup.sp) ramps the supply from 0 V to vdd in 1 us with vref following it and rst_n released at 10 us. It prints ready_us, the later of two times: the last time any bias output left 1% of its final value, and the third edge of a run of clean oscillator periods. The two oscillator bias currents are judged on 0.5 us averages, because every oscillator edge kicks them by about 15% for a few nanoseconds.

| Figure | Run | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|
| f_low_mhz | supply | 1.9204 | 1.5549 | 2.4620 | |
| f_nom_mhz | supply | 1.9230 | 1.5549 | 2.4632 | |
| f_high_mhz | supply | 1.9246 | 1.5579 | 2.4632 | |
| shift_14_pct | supply | 0.22% | 0.20% | 0.05% | |
| cal_code | supply | 12 | 3 | 26 | |
| f_cal_low_mhz | supply | 2.0022 | 2.0081 | 1.9859 | |
| f_cal_nom_mhz | supply | 2.0052 | 2.0081 | 1.9850 | |
| f_cal_high_mhz | supply | 2.0070 | 2.0187 | 1.9850 | |
| shift_cal_pct | supply | 0.24% | 0.53% | 0.05% | |
| shift_pct | supply | 0.24% | 0.53% | 0.05% | at most 1% |
| ready_us | startup | 2.86 us | 3.88 us | 2.40 us | at most 10 us |

The figures come from one run of `signoff sim signoff/modulator.toml supply` and one of `signoff sim signoff/modulator.toml startup` on 2026-12-22, with int1's extraction in the oscillator and relax and bias as schematics. The supply bench found codes 12, 3 and 26. A run of the system bench on the same day settled on 12, 3 and 25, because at ff_hot codes 25 and 26 counted 127 and 129 and the tie kept the fifth trial, code 25. It took 219 s of CPU time for the three corners, beside a run of the system bench. One startup run took 1.1 to 3.3 minutes in the CI run of commit d8aecef.

## Start-up behaviour

The integrator copy's ota has no bias while en is low, so its outputs sit at vdd. After en rises they fall, rest at the low rail while the virtual grounds recover, and return to the common mode. The relax cell holds its state and keeps the drive neutral until the outputs have been off the low rail for 0.2 to 0.25 us (see the start-up hold in the description of the relax cell), so the first edge is the end of a normal quarter period and every period after it is a normal one. Before the hold the comparator chattered at 250 to 750 MHz through that phase and during the supply ramp.

In the sndr bench's oscillator deck at code 14 (en and the oscillator currents at 0.1 us, int1 extracted, relax and bias schematic), the first rising edge comes at these times, and the first period is short because vcm is still settling from the copy's common-mode excursion.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Hold released after en | 0.97 us | 1.46 us | 0.69 us |
| First rising edge after en | 1.10 us | 1.61 us | 0.80 us |
| First period against the settled one | -0.8% | -4.5% | -0.3% |

The calibration waits 128 clock cycles (4 us) before it skips one period and counts, so the whole start-up lies inside that wait.
