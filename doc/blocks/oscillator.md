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

The integrator ramps vd at the loaded drive divided by (R_in + R_tap) C, where R_tap is the 7.5 kOhm tap resistance of the drive ladder, between thresholds of plus and minus 0.2806 vdd. Against the effective drive of about 0.327 V at the integrator input the tap ratio is r = 1.55. The threshold ladder was first chosen on the schematic from runs at codes 13 and 14, so that the period interpolated to 44.7 units is 500 ns (r = 1.51, thresholds of 0.2738 vdd). With int1 drawn, the calibrated int1 came out 2.5 to 5.5% and the schematic int2 0.1 to 2.8% above their design RC, so the window was widened by 2.5% to centre the two (see the note on the RC error of the drawn int1).

| Code | Period | Frequency |
|---|---|---|
| 0 | 355.8 ns | 2.811 MHz |
| 13 | 493.4 ns | 2.027 MHz |
| 13.7 (interpolated) | 500.8 ns | 1.997 MHz |
| 14 | 504.0 ns | 1.984 MHz |
| 16 | 523.4 ns | 1.911 MHz |
| 31 | 684.0 ns | 1.462 MHz |

These are tt figures of the first cut on the schematic at 1.8 V, before int1 was drawn and the window widened. Code 16 comes from the supply testbench of that time (f_nom_mhz) and the other codes from a scratch deck with the bias cell, with the period averaged after the first two periods. The present circuit, with int1 extracted and the wider window, runs at 1.928 MHz at code 14 and tt (supply testbench, 1.8 V, table below).

## Testbenches

The supply testbench (benches/supply.sp) runs one oscillator at the nominal code 14 on its own bias cell three times, on vdd_min, vdd and vdd_max, and skips a run whose supply equals one already run (vdd is vdd_min at ss_cold and vdd_max at ff_hot). The oscillator is enabled at 1 us, after the bias and the integrator copy have settled, so it starts without chatter. The bench times eight periods, as the calibration counter does, from the first rising edge after 3.5 us, and prints the three frequencies (f_low_mhz, f_nom_mhz and f_high_mhz) and shift_pct, the spread of the three frequencies over the frequency at vdd. It runs at reltol 1e-4 with a 1 ns step and without device bypass, which kept every frequency within 0.01% of a reference run at reltol 1e-5 with a 0.25 ns step (note on the settings of the latch benches).

The startup testbench (benches/startup.sp) ramps the supply from 0 V to vdd in 1 us with vref following it and rst_n released at 10 us. It prints ready_us, the later of two times: the last time any bias output left 1% of its final value, and the third edge of a run of clean oscillator periods. The two oscillator bias currents are judged on 0.5 us averages, because every oscillator edge kicks them by about 15% for a few nanoseconds.

| Figure | Run | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|
| f_low_mhz | supply | 1.9211 | 1.5318 | 2.4907 | |
| f_nom_mhz | supply | 1.9267 | 1.5318 | 2.4932 | |
| f_high_mhz | supply | 1.9296 | 1.5442 | 2.4932 | |
| shift_pct | supply | 0.44% | 0.81% | 0.10% | at most 1% |
| ready_us | startup | 2.61 us | 3.88 us | 2.40 us | at most 10 us |

The supply figures come from one run of `signoff sim signoff/modulator.toml supply --corner CORNER` at each corner on 2026-12-21 with the deck described above, and the startup figures from one run of `signoff sim signoff/modulator.toml opamp stability startup --corner CORNER` at each corner on 2026-12-20, with int1's extraction in the oscillator and relax and bias as schematics. One supply run took 1.4 to 2.2 minutes of CPU time beside other simulations, against 4.5 to 7.8 minutes for the former deck at the same load, which ran three oscillators in one matrix. One startup run took 1.1 to 3.3 minutes in the CI run of commit d8aecef.

## Start-up behaviour

The integrator copy's ota has no bias while en is low, so its outputs sit at vdd. After en rises they fall, rest at the low rail while the virtual grounds recover, and return to the common mode. The relax cell holds its state and keeps the drive neutral until the outputs have been off the low rail for 0.2 to 0.25 us (see the start-up hold in the description of the relax cell), so the first edge is the end of a normal quarter period and every period after it is a normal one. Before the hold the comparator chattered at 250 to 750 MHz through that phase and during the supply ramp.

In the sndr bench's oscillator deck at code 14 (en and the oscillator currents at 0.1 us, int1 extracted, relax and bias schematic), the first rising edge comes at these times, and the first period is short because vcm is still settling from the copy's common-mode excursion.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Hold released after en | 0.97 us | 1.46 us | 0.69 us |
| First rising edge after en | 1.10 us | 1.61 us | 0.80 us |
| First period against the settled one | -0.8% | -4.5% | -0.3% |

The calibration waits 128 clock cycles (4 us) before it skips one period and counts, so the whole start-up lies inside that wait.
