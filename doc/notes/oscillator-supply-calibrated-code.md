# oscillator: supply shift at the calibrated code

The supply bench held the nominal code 14 at every corner, and it met the row at 0.81% at ss_cold. At ss_cold the calibration settles on code 3, where the period is 503 ns instead of 653 ns. A scratch copy of the bench at code 3 gave 1.9873 MHz at 1.62 V and 2.0130 MHz at 1.98 V, a shift of 1.30% against the row's 1%. The same copy gave 0.47% at tt on code 12 and 0.01% at ff_hot on code 26. The bench now times the oscillator at the calibrated code as well (see the description of the oscillator), and before the fix it missed the row at ss_cold with 1.296%. With the former comparator, runs at the bench's settings (reltol 1e-4, 1 ns step) came within 0.01% of reference runs at reltol 1e-5 and a 0.25 ns step at codes 12, 3 and 26, and a 2 ns step put the frequency 0.17% high at ff_hot. The bench moves the running oscillator from code 14 to the calibrated code, and the frequency it timed there came within 0.01% of runs that started on that code.

## Cause

At ss_cold and code 3 the period fell by 6.4 ns from 1.62 to 1.98 V. Splitting the period into the ramp between the thresholds and the rest, 2.8 ns of the fall came from the ramp, whose slope rose 0.6% more than the supply. About 0.23% of that is the opamp's lag (the virtual grounds carried 6.0 mV at 1.62 V and 6.8 mV at 1.98 V, so the opamp's effective unity-gain frequency rose by 8%), 0.22% is int1's own RC product, whose time constant the tracking bench also read 0.24% shorter at 1.98 V, and 0.13% is the drive switches' on-resistance. The other 3.6 ns came from the turnarounds.

A behavioural comparator that drove the state node from vd and V_th with no delay left the rest of relax, the integrator copy and the bias as they were. With it the shift was 0.49% at ss_cold, -0.14% at tt and +0.04% at ff_hot, so the comparator added about 0.8% at ss_cold and 0.6% at tt. At 1.62 V and ss_cold its mirror node x sat at 0.49 V, which left the follower-fed pair (gates near 1.2 to 1.3 V) in triode, and from its summed input to node z it had a gain of about 25 while the ramp passed. Its trip then came late by a part that shrinks as the supply rises. In a scratch deck that drove relax with an ideal ramp at the oscillator's slope, the two trips of one period came 4.6 ns after the static trip points at 1.62 V and 2.5 ns after them at 1.98 V.

## Attempts

Each change ran on scratch copies of the oscillator deck (extracted int1, schematic relax and bias, reltol 1e-4, 1 ns step), first at ss_cold on code 3, then at the other corners. The frequencies are those at the corner's own supply.

| Change to the comparator | ss_cold, code 3 | tt, code 12 | ff_hot, code 26 | Frequency at tt, code 12 |
|---|---|---|---|---|
| none | 1.30% | 0.47% | 0.01% | 2.0115 MHz |
| 1. load mirror and MPG lvt, L=0.35 W=8 | 1.16% | 0.42% | 0.02% | 2.0062 MHz |
| 2. as 1 with W=24 | 1.14% | | | |
| 3. as 1 with MPG W=16, stronger first inverters and state NOR, 100 uA second stage | 1.13% | | | |
| 4. as 1 with 100 uA tails and second stage | 1.22% | | | |
| 5. load mirror and MPG lvt, L=0.7 W=32 | 0.94% | | | |
| 6. as 5 with the pairs at L=0.5 W=12 | 0.51% | 0.29% | 0.04% | 1.9205 MHz |
| 7. as 6 with 100 uA tails and second stage | 0.53% | 0.24% | 0.06% | 1.9445 MHz |
| 8. as 6 with 200 uA tails and second stage | 0.50% | 0.17% | 0.24% | 1.9629 MHz |

Changes 1 and 2 lifted node x to 0.83 and 0.94 V at 1.62 V, but a faster or wider short-channel comparator kept most of its supply dependence. The long lvt load of changes 5 to 8 gives the first stage its gain, and its larger nodes then set a slew-limited delay whose swings are set by the devices and not by the supply. In the ramp deck, change 6 took 11.5 ns at 1.62 V and 11.8 ns at 1.98 V for the two trips. Change 7 slows the oscillator at code 14 by 17 ns a period at tt and ff_hot and by 11 ns at ss_cold.

## Fix

relax carries change 7: both tails and the second-stage sink at 100 uA (eight bias units), the pairs at L=0.5 W=12 and the load mirror and MPG as lvt PMOS at L=0.7 W=32. The threshold ladder moves two units from its ends to the span between the taps and drops two, so it is 4 R_u + R_u/4 at each end and 3 R_u + R_u/6 between the taps (25 units), and V_th falls from 0.2806 vdd to 0.2714 vdd. That returns the oscillator to within 1.1% of its former frequency at each locked corner's calibrated code. The model's tap ratio moves from 1.55 to 1.50 with the ladder.

`signoff sim signoff/modulator.toml system` on the new relax met every row that it feeds. The searches ended on codes 12 and 3 at tt and ss_cold, as before, and on code 25 at ff_hot, where codes 25 and 26 counted 127 and 129 and the tie kept the fifth trial (before, they counted 127 and 128 and the search kept 26). The calibrated frequency errors were +0.28, +0.41 and +0.93%, the RC errors -2.76 to +0.24%, and the density errors 0.11, 0.08 and 0.15 %FS, with no wrong quantizer decision or bs edge. The supply current during the search rose from 1.49 to 1.62 mA at tt.

`signoff sim signoff/modulator.toml supply` on the new relax gave these figures (extracted int1, schematic relax and bias).

| Corner | Calibrated code | Shift at code 14 | Shift at the calibrated code | Before, calibrated code |
|---|---|---|---|---|
| tt | 12 | 0.218% | 0.237% | 0.467% |
| ss_cold | 3 | 0.196% | 0.530% | 1.296% |
| ff_hot | 26 | 0.049% | 0.046% | 0.010% |

At ff_hot the supply bench times code 26, which lies nearer 500 ns on the oscillator alone, while the system bench's search kept code 25. A scratch copy of the bench gave 0.041% at code 25.

`signoff sim crossed/crossed.toml supply` gave 0.33% at ff_cold (code 30), 0.34% at ss_hot (code 1), 0.23% at ss_low_rc_162 (code 31) and 0.09% at ff_high_rc_162 (code 0), each the worse of code 14 and the code that the bench found. Before the fix, scratch copies had given 0.49% at ff_cold (code 29), 0.57% at ss_hot (code 1), 0.80% at ss_low_rc_162 (code 14) and 0.07% at ff_high_rc_162 (code 1).

The relax delay that the sndr bench takes from the period is now 6.71 ns at tt, 6.68 ns at ss_cold and 5.99 ns at ff_hot. Its spread over the corners, which is what the tap ratio cannot trim, is 0.72 ns. The startup bench's ready time moved from 2.79 to 2.86 us at tt and stayed at 3.88 us at ss_cold and 2.40 us at ff_hot, and the stability and dip benches gave the same figures as before. The window width under mismatch, on the same tracking bench and seeds, is 0.312% sigma against 0.309% before, still above the row's 0.267%. The larger pairs and load did not lower it. While the oscillator runs, relax draws 0.348 mA at tt and 1.8 V against 0.215 mA before, and while the modulator converts its comparator carries no current.
