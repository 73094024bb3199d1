# Run time of the system bench

The calibrate-and-convert deck is the longest simulation of the project. With the repairs of the first cut in place, the deck at the former settings (1 ns maximum step, no device bypass) took 50 CPU-minutes at tt, about 80 at ss_cold and about 45 at ff_hot on the schematic netlists, on a machine that ran six to eight simulations at once. Three corners of that, with the other benches, would have taken the whole CI run past its 200 CPU-minutes.

## Where the time goes

A 14 us run of the deck at tt (supply ramp, reset hold and the start of the wait) gave these counts. The matrix load, which is the evaluation of about 490 MOSFETs, took 72% of the analysis time.

| Quantity | Value |
|---|---|
| Accepted time points per clock cycle | 74 |
| Newton iterations per time point | 3.8 |
| Time points within 1 ns after each clock edge | 19 to 20 |
| Time points in the rest of a cycle | one per ns, set by the 1 ns maximum step |

The 184 unit resistors of the bias filters are linear elements and cost little. The oscillator's start-up chatter during the supply ramp took about 3 minutes of the first cut's run. The controller now enables the oscillator only after reset is released, so it no longer runs during the ramp and the reset hold. The simulated time itself is set by the product: the 10 us reset hold that the specification's users must give, the 128-cycle wait, six trials of nine periods and the 544 cycles of the conversion window.

## Attempts

Each change was run on the same netlist (schematic, tt) against the former settings. Times are user CPU on the loaded machine.

| Change | 14 us deck | Whole deck | Search and density against the former settings |
|---|---|---|---|
| Former settings | 565 to 627 s | 50 min | code 14, counts 134 112 123 129 126 128, density error 0.110 %FS |
| trtol 10 | 569 s | | identical time points: the step is not set by truncation error |
| reltol 2e-3 | 539 s | | not run whole |
| maximum step 2 ns | 511 s | | not run whole |
| maximum step 3 ns | 457 s | | not run whole |
| maximum step 5 ns | 456 s | | not run whole |
| maximum step 3 ns and device bypass | 361 s | 29 min | code 14, counts 134 112 123 128 126 128, density error -0.086 %FS |
| reltol 1e-4 and device bypass | slower than the former settings | | stopped |
| reltol 5e-4 or 3e-4 and device bypass | 8% faster or 5% slower | | not run whole |
| clock source without corners (tanh of a sine) | slower | | stopped |
| former settings with the clock held low until 1 us before reset release | | 45.5 min | code 13, counts 134 113 124 130 127 129, density error 0.110 %FS |

The last row changes nothing that the search sees, because the clock runs for 1 us before reset release and the oscillator starts only after it. Yet it moved every count by one or two and the final code from 14 to 13, because trials 5 and 6 sat one count either side of 128. The counts therefore carry about two counts of numerical spread at the former settings, and a check that asks for equal counts cannot tell a good setting from a bad one.

The spread comes from the relax trips. One oscillator at tt, code 14, alone on its bias cell, gave these frequencies against a run with a 0.25 ns step (1.98970 MHz).

| Settings | Frequency error | CPU |
|---|---|---|
| 0.25 ns step | reference | 236 s |
| reltol 1e-4, 1 ns step | -0.003% | 100 s |
| reltol 1e-4, 1 ns step, bypass | +0.055% | 62 s |
| 0.5 ns step | +0.10% | 127 s |
| 1 ns step (the former system settings) | +0.33% | 68 to 75 s |
| 1 ns step, bypass | +0.55% | 70 s |
| 3 ns step, bypass (the system settings now) | +0.58% | 33 s |

## Result

The deck now bypasses settled devices and allows a 3 ns step. Against the former settings it kept the code, moved one count by one (trial 4, 129 to 128, which sat at 128.7 cycles) and moved the density error by 0.196 %FS, and it took 29 instead of 50 CPU-minutes. The oscillator is about 0.25% faster in simulation than at the former settings, which moves the calibrated frequency and RC by about a third of a count. The supply bench and the measurement deck of the system bench, which time the oscillator to a fraction of a percent, keep reltol at 1e-4 with a 1 ns step and bypass, which is both closer to the 0.25 ns reference and cheaper than their former 0.5 ns step.

In the clean-clone CI run of 2026-12-20 (commit d8aecef, sampled from /proc every second) the whole system bench, both decks, took 32.0 CPU-minutes at tt, 37.0 at ss_cold and 33.6 at ff_hot, so the target of 30 CPU-minutes a corner is missed by 2 to 7 minutes and stays listed in pending. The whole CI run took 140 CPU-minutes against the limit of 200. The README lists every bench.

## Second round

The CI run of 2026-12-21 on commit 5d6aa09 took 43.0, 45.9 and 44.8 CPU-minutes for the system bench at tt, ss_cold and ff_hot, and the whole run 210 CPU-minutes against 200. The log of the calibrate-and-convert deck says why this deck cost more per cycle than the other transistor decks: "Reducing trtol to 1 for xspice 'A' devices". ngspice lowers the truncation-error tolerance from its default of 7 to 1 for the whole circuit as soon as an XSPICE device is present, and the controller's co-simulation brings three. The agreement bench, which runs the same loop without the controller, placed 44 time points a cycle against 61 here. This also explains why trtol 10 in the first round left every time point where it was.

The first 6 us of the deck at tt (supply ramp and reset, the clock running), run side by side with the other trials:

| Change | Accepted points | Rejected | Iterations | CPU |
|---|---|---|---|---|
| Settings of the first round (trtol forced to 1) | 10764 | 1428 | 48438 | 159 s |
| `set xtrtol=7`, the default trtol | 7967 | 838 | 38185 | 128 s |
| `set xtrtol=3` | 8877 | 1290 | 44109 | 147 s |
| method gear | 13553 | 3018 | 61714 | 191 s |
| reltol 2e-3 | 9678 | 1314 | 44545 | 147 s |
| chgtol 1e-12 | 7839 | 826 | 38648 | 140 s |
| itl4 40, trtol 20 or newtrunc | identical to the first row | | | |
| comparator clock held low (a diagnosis, not a setting) | 5997 | 15 | 13428 | 42 s |
| clock source at 0 V (a diagnosis) | 2040 | 21 | 4769 | 16 s |

The comparator and the DAC switching on every clock edge set three quarters of the cost, and nothing in the settings changes that. The deck now keeps the default trtol with `set xtrtol=7`, as every other bench has it, and leaves chgtol and reltol where the first round put them.

The deck also ran to a fixed 67 us, sized for the slowest search, although the conversion window ends 547 cycles after eoc (about 58.5 us at tt). It now stops itself: a `stop when` on eoc halts the run, the end of the window is set from that time, and the run resumes to it. A search that never raises eoc runs to the 80 us ceiling and fails on the missing eoc, as before.

The measurement deck ran the oscillator and four integrators with their bias cells to 9 us, because the oscillator needs nine edges after its bias settles, while the integrators' slope window ends at 3.4 us. The integrators now run in a deck of their own that stops at 3.45 us.

The whole deck at tt, both versions side by side on the same machine:

| Deck | Stop | Accepted points | Rejected | Iterations | CPU |
|---|---|---|---|---|---|
| First round, trtol forced to 1 | 67 us | 131513 | 20181 | 610234 | 1941 s |
| trtol 7, stop 547 cycles after eoc | 58.25 us | 81441 | 10665 | 411186 | 1251 s |

The new deck takes about 35% less CPU time. The two measurement decks took 51 s and 45 s alone.

## Spread of the search between environments

The same deck gives the same result every time in one environment: two runs of the former deck in one shell gave identical counts of iterations and time points, and three copies of a 12 us deck run side by side agreed to the last point. Between environments it does not. The former deck run in a shell gave the counts 138, 116, 127, 132, 129, 127 where both CI runs of 5d6aa09 and 02539d0 gave 137, 116, 127, 132, 128, 127, and the new deck gave code 12 with counts 138, 115, 126, 132, 130, 127 through `signoff sim` and code 12 by another path (138, 115, 128, 121, 124, 126) when run directly. The cause was not found. A likely one is rounding that depends on where the process's memory lies, which the chaotic comparator decisions amplify. It is of the size of the numerical spread found in the first round, about two counts, and every calibration row keeps a margin of several counts.

The oscillator in the new deck also runs closer to the isolated oscillator deck. At tt and code 13 it gave 1.9741 MHz against 1.9945 MHz in the CI run of 5d6aa09, and the period equation with the isolated deck's parameters gives 1.969 MHz, so the 1.5% gap that the model's description reported between the whole circuit and the isolated deck shrinks to about 0.3%.

## Result of the second round

In the CI run of 2026-12-21 on commit 8d002c8 (clean clone, empty HOME, alone on the machine) the system bench took 30.4, 34.9 and 28.3 CPU-minutes at tt, ss_cold and ff_hot, against 43.0, 45.9 and 44.8 in the CI run of commit 5d6aa09 earlier the same day, and the whole run took 175 CPU-minutes against 210. Every row kept its status. The searches ended on codes 12, 3 and 26, with frequency errors of +0.95, +0.23 and +0.01% and density errors of -0.086, +0.083 and -0.049 %FS. The tt search moved from code 13 to 12 because code 13 now counts 130 instead of 128. The aim of 30 CPU-minutes a corner is still missed at tt and ss_cold and stays in pending. What is left is the switching of the comparator and the DAC on every clock edge.

The per-bench table in the README for the run of 5d6aa09 counted one process of the supply bench twice, because the sampler keyed each process by its name and an exiting process showed an empty one. The supply bench took 23.6 CPU-minutes in that run, not 31.5. The total of 210 CPU-minutes, from /usr/bin/time, was not affected.

## Third round: accurate settings

The calibrate-and-convert deck now runs at reltol 1e-4 without device bypass and with a 1 ns largest step, which the note on the simulator settings of the loop shows against a reference. At tt on a loaded machine the whole deck took 2050 s against 1965 s with bypass and a 3 ns step, and 2729 s without bypass at 3 ns, where more steps were rejected.

The time still goes where the second round found it. Counted as accepted time points per microsecond of the accurate deck at tt, the supply ramp takes 1950, the reset hold 2600, the wait and the search 2750 to 2900, and the conversion 2600. The quantizer and the DAC switch on every clock edge in every phase. During the search the integrators are held in reset, so there the switching only keeps them in their normal state.

A copy of the deck whose StrongARM clock was held low by a bench source until 37.7 us (4 us before eoc) showed what stopping the quantizer during the search would give. It took 1682 s against 2050 s (18% less), and the supply current during the search fell from 1.715 to 1.456 mA. With the quantizer stopped the DAC holds its last bit, and the static I1 through int1's reset leak drove int1 to its rail at -1.77 V for the whole search. It left the rail within 0.8 us once the quantizer ran again.

The controller now stops the quantizer in reset and during the search, and runs it for 64 cycles with the reset closed before eoc (note on the quantizer stopped during the search). The supply bench and the measurement decks of the system bench, which the first round left at reltol 1e-4 with device bypass, now run without bypass, and the supply bench runs its three oscillators one at a time (note on the settings of the latch benches).

## CI run of commit bcdb096

In the CI run of commit bcdb096, alone on the machine with the three corners side by side, the system bench took 46.1, 59.0 and 48.9 CPU-minutes at tt, ss_cold and ff_hot (154.0 in all, sampled from /proc every second), against 30.4, 34.9 and 28.3 in the CI run of commit 8d002c8 at the former settings. The whole run took 230 CPU-minutes, over the 200 that a machine with 2 cores allows, and is listed in signoff/pending. The calibrate-and-convert deck alone took 2473 s at tt and 3234 s at ss_cold in single `signoff sim` runs on a loaded machine, and side by side with the rest of CI it took 6% more (2626 and 3427 s, as the bench printed them; 2787 s at ff_hot).

## CI run of commit 18186f8

The relax comparator chattered at 250 to 750 MHz for up to 1 us after its enable at ss_cold, and in the calibrate-and-convert deck the 2 us after reset release took 24453 accepted time points against about 4400 for every other 2 us. relax now holds its state until the oscillator integrator's common mode has settled (note on the relax chatter at start-up). In the CI run of 2026-12-22 on commit 18186f8 (clean clone, empty HOME, one simulation outside CI beside it for part of the run) the system bench took 40.5, 43.6 and 42.9 CPU-minutes at tt, ss_cold and ff_hot, against 39.3, 51.4 and 40.7 in the run of commit 9b6b01a. The calibrate-and-convert deck alone took 2308, 2524 and 2463 s as the bench printed them. The deck now also carries the common-mode buffer, whose pin sets the sensor's common mode, and a scratch run at tt before the relax change took 2275 s against 2205 s without it, on a machine that ran other simulations. The whole CI run took 195.5 CPU-minutes (from /usr/bin/time) against 212, under the 200 that a machine with 2 cores allows, with a margin of 4.5 CPU-minutes that lies within the day-to-day spread of this machine.

## CI run of commit cab60d1

The relax comparator now holds its delay across the supply (note on the oscillator supply shift at the calibrated code). In the CI run of 2026-12-22 on commit cab60d1 (clean clone, empty HOME, alone on the machine) the system bench took 22.3, 25.0 and 25.5 CPU-minutes at tt, ss_cold and ff_hot, and the calibrate-and-convert deck alone 1281, 1434 and 1449 s as the bench printed them, against 2308, 2524 and 2463 s in the run of commit 18186f8. Most of that fall is the host, not the circuit: benches without relax took about half their former CPU minutes too (flow 3.5 against 6.6, stability 1.1 against 2.3). The first 30 us of the tt deck (supply ramp, reset, the wait and three trials) ran side by side with the former and the present relax on this host, and took 326 and 357 s with 76015 and 76428 accepted time points, so the new comparator costs the search about 9%.
