# relax: chatter at start-up

After osc_en rose, and during the supply ramp, the relax comparator chattered at 250 to 750 MHz until the integrator copy's output common mode had settled. In the sndr bench's oscillator deck at ss_cold (code 14, en and the oscillator currents at 0.1 us) it gave 352 periods shorter than 100 ns between 0.12 and 1.08 us. The calibration ignored it, because it waits 128 cycles before its first count, but the chatter drew current, gave the controller edges to synchronise and cost the simulator most of every deck that starts the oscillator.

## Cause

The copy's ota has no bias while en is low, so its outputs sit at vdd. When it is biased, its common-mode loop pulls both outputs down faster than R_in can feed the virtual grounds, so the bank drags the virtual grounds below the input pair's range. The outputs then rest at the low rail until the virtual grounds have recovered through R_in and the drive ladder, from 0.27 to 1.07 us at ss_cold and from 0.24 to 0.49 us at tt. The same excursion pulls vcm down to 0.3 V through the bank's idle groups.

With both outputs far from vcm, each input pair of the comparator is fully steered by the common-mode error, and the two pairs are steered in opposite directions. At the high rail their currents cancel and only the difference of the tails is left. At the low rail at ss_cold the direct pair's tail is starved (its tail node sat within 5 mV of vss) and the follower-fed pair decides alone. In both cases what is left compares a threshold tap against one output in one state and against the other output in the other state, so each decision through the multiplexer reverses the one before and the loop through the state rings. At tt only the high-rail phase chattered (11 short periods at 0.12 us), and at ff_hot neither did, but the first period there came out 524 ns against 401 ns.

## Fix

relax now holds its disabled state (state low, osc low, drive switches open, drvp and drvn on the mid tap) after en rises, until the integrator outputs have been off the low rail (one of them above an lvt threshold) for 0.2 to 0.25 us. The integrator's common mode therefore settles with neutral drive before the comparator is released. Two small lvt NMOS devices on outp and outn clear a timer while both outputs sit at the low rail, the timer is a PMOS source of W/L 1/32 of the relax PMOS reference into a 10 x 10 um MIM capacitor, and a PMOS latches it once it trips. The new signals run and stop take the places of en and enb at the state NOR, the up-drive NOR and the neutral switches, and a fall of en clears the timer and stops the oscillator at once. The description of the relax cell gives the details.

Of the three ways considered, this one changes nothing in the comparator, the multiplexer, the drive switches or the ladders, and once latched it is static, so it cannot move the period. It adds about 1 fF of gate to each integrator output, which already carries 20 fF of wire and the multiplexer. Holding only the comparator's output would leave the drive running into a rail while the state is held, and a detector that gates the state path would add delay to every trip. Removing the opposed steering needs a different input stage, which moves the comparator's delay and its supply dependence, and with them the supply and window rows that the note on the window width under mismatch balances against each other.

## Results

Scratch runs of the sndr bench's oscillator deck with the relax nodes saved, to 3.6 us at code 14 (int1 extracted, relax and bias schematic, the project's ngspice settings), before and after the change:

| Figure | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| Rising edges of osc | 18 | 5 | 358 | 3 | 9 | 7 |
| Periods shorter than 100 ns | 11 | 0 | 352 | 0 | 0 | 0 |
| First rising edge | 0.112 us | 1.197 us | 0.111 us | 1.714 us | 0.229 us | 0.896 us |
| First period | 3.07 ns | 514.9 ns | 4.01 ns | 623.5 ns | 524.0 ns | 399.8 ns |
| Accepted time points | 5678 | 4405 | 46442 | 4130 | 4741 | 4587 |
| Analysis time | 26.7 s | 27.3 s | 320.6 s | 18.1 s | 21.0 s | 27.2 s |

The settled period in the same deck is 519.02 ns at tt and 401.08 ns at ff_hot before and after. The first period after the hold is short because vcm is still on its way back from the excursion.

Scratch copies of the system bench's calibrate-and-convert deck at ss_cold (same netlists and settings, stopped early), with osc_en rising at 11.0 us:

| Figure | Before, run to 13.2 us | After, run to 20 us |
|---|---|---|
| Periods of osc shorter than 100 ns | 359, from 11.01 to 11.98 us | none |
| First rising edge of osc | 11.01 us | 12.63 us (hold released at 12.45 us) |
| Accepted time points from 11 to 13 us | 24514 | 4312 |
| Accepted time points from 9 to 11 us | 4224 | 4224 |
| Accepted time points to 13.2 us | 47909 | 27678 |

After the change the first periods at code 16 were 671, 678 and then 679.4 ns, and every 2 us from 13 to 19 us took 4374 to 4408 points.

The benches that judge the oscillator, each run once per version by `signoff sim signoff/modulator.toml BENCH --corner CORNER` on 2026-12-22 on the same machine (int1 extracted, relax and bias schematic, and the other blocks schematic in the sndr bench). CPU is the user time of the whole `signoff sim` run.

| Bench, corner | Figure | Before | After |
|---|---|---|---|
| supply, ss_cold | f_low_mhz, f_nom_mhz, f_high_mhz | 1.5318, 1.5318, 1.5442 | 1.5318, 1.5318, 1.5442 |
| supply, ss_cold | shift_pct (at most 1%) | 0.80818% | 0.80884% |
| supply, ss_cold | CPU | 101 s | 110 s |
| startup, ss_cold | ready_us (at most 10 us) | 3.8772 us | 3.8770 us |
| startup, ss_cold | third edge of the clean periods | 3.306 us | 3.464 us |
| startup, ss_cold | CPU | 203 s | 109 s |
| sndr, ss_cold | CPU of the oscillator deck, as printed | 353.4 s | 33.5 s |
| sndr, ss_cold | accepted time points of the oscillator deck | 46438, to 3.6 us | 6227, to 5.3 us |
| sndr, ss_cold | CPU of the bench, as printed | 7.32 min | 1.91 min |
| sndr, ss_cold | osc_period_ns | 652.98 | 652.82 |
| sndr, ss_cold | relax_delay_ns | 4.054 | 4.012 |
| sndr, ss_cold | sndr_db (model, at least 62 dB) | 63.994 | 63.984 |
| sndr, ss_cold | sndr_late_db, sndr_early_db, sndr_m3dbfs_db | 62.071, 64.646, 62.838 | 61.942, 64.916, 64.073 |
| sndr, ss_cold | cal_code | 3 | 3 |
| tracking, tt, 10 samples | window_error_pct, sigma (at most 0.267%) | 0.3001% | 0.3091% |
| tracking, tt, 10 samples | replica_error_pct, 3 sigma range | -0.27548 to 0.098877% | -0.27547 to 0.098892% |
| tracking, tt, 10 samples | CPU | 674 s | 728 s |

The supply and startup figures moved only by where their timed edges fall. The sndr bench now times the oscillator from 2.5 to 5.3 us instead of 1.5 to 3.6 us, because with the hold the old window at ss_cold began with the short first period and read 638.3 ns. Its SNDR figures move with the relax delay, by 0.01 dB at -6 dBFS, by 0.13 and 0.27 dB with 3 ns more and less loop delay, and by 1.2 dB at -3 dBFS.

The tracking bench's replica figure is unchanged, and its window figure moved by 0.009 points. The kit draws the mismatch of each device in netlist order, so the new devices of the loaded relax copy shift the draws of every device of the relax under test, and the 10 samples are a new draw. The standard error of a sigma taken from 10 samples is about a quarter of it, 0.07 points here. The hold devices stay static in that bench, because en is high from the operating point.
