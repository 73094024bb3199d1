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

The supply testbench (benches/supply.sp) runs three oscillators at the nominal code 14, each with its own bias cell, on vdd_min, vdd and vdd_max. It times eight periods of each, as the calibration counter does, from the seventh rising edge to the fifteenth. It prints the three frequencies (f_low_mhz, f_nom_mhz and f_high_mhz) and shift_pct, the spread of the three frequencies over the frequency at vdd.

The oscillators start from the operating point, where the bias is already at its DC level. Their frequency and the average of vcm settle within the first four periods, which is 2 us at ss_cold and 1.6 us at ff_hot, so the seventh edge (4.0 us at ss_cold) leaves twice that time. The filters of the bias cell do not set this time, because they feed only the DAC. Note that the period scatters by about 0.03% from one 4-period average to the next at the 0.5 ns step, and shift_pct moved by up to 0.08 points between 8-period windows started from the third edge on. At ss_cold the corner's vdd equals vdd_min, so f_low_mhz and f_nom_mhz come from two copies at the same supply, and their difference shows this scatter.

The startup testbench (benches/startup.sp) ramps the supply from 0 V to vdd in 1 us with vref following it and rst_n released at 10 us. It prints ready_us, the later of two times: the last time any bias output left 1% of its final value, and the third edge of a run of clean oscillator periods. The two oscillator bias currents are judged on 0.5 us averages, because every oscillator edge kicks them by about 15% for a few nanoseconds.

| Figure | Run | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|
| f_low_mhz | supply | 1.9220 | 1.5321 | 2.4934 | |
| f_nom_mhz | supply | 1.9278 | 1.5321 | 2.4967 | |
| f_high_mhz | supply | 1.9309 | 1.5447 | 2.4967 | |
| shift_pct | supply | 0.46% | 0.82% | 0.13% | at most 1% |
| ready_us | startup | 2.61 us | 3.88 us | 2.40 us | at most 10 us |

The figures come from one run of `signoff sim signoff/modulator.toml supply --corner CORNER` and one of `signoff sim signoff/modulator.toml opamp stability startup --corner CORNER` at each corner on 2026-12-20, with int1's extraction in the oscillator and relax and bias as schematics. The supply bench runs at a reltol of 1e-4 with device bypass and a 1 ns step limit. At those settings its figure can move by more than half a point where the comparator's delay follows the supply: a scratch run of one of the comparator variants in the note on the window width under mismatch gave 1.63% with one thread and 0.98% with two threads at ss_cold, and 0.995% at a reltol of 1e-5 and a 0.2 ns step. One supply run took 5.4 to 7.4 minutes of CPU time in the CI run of commit d8aecef, and one startup run 1.1 to 3.3 minutes.

## Start-up behaviour

The comparator chatters near 700 MHz while the integrator's output common mode is far from vcm. This happens during the supply ramp and for about 0.6 us after en rises at ss_cold, and it stops by itself. The calibration waits 128 clock cycles before its first count, so the chatter falls inside that wait.
