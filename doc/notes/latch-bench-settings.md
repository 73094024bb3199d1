# Simulator settings of the latch benches

Three benches other than the loop decks simulate a circuit that regenerates: the supply bench (the relax comparator of three free-running oscillators), the tracking bench (the relax comparator on a slow ramp) and the dip bench (the quantizer and the DAC latch of the clocked loop). Each now runs at settings that were compared against a reference run of the same deck, and the settings were chosen so that every crossing or trip that its figure depends on stays within a small fraction of what its row allows.

The reference is reltol 1e-5 without device bypass and with a largest step of 0.25 ns, at the deck's own absolute tolerances or tighter. A setting passes when the oscillator frequencies are within 0.25% of the reference, the window and replica figures of the tracking bench within a tenth of their limits (0.0267 and 0.075 points), the dip's recovery time within a small fraction of its 4 us, and no latch decides against its input.

All runs were made on 2026-12-21 from commit 66987c9 and its successors on this branch, with int1 extracted in the oscillator and the loop and every other block as a schematic. CPU times are user seconds of one ngspice process with one thread, on the shared 8-core machine with a load average between 4 and 12 (other simulations ran beside them). They move by about 20% with the load, so compare them only within a table.

## Supply bench

### One oscillator at a time

The bench used to run three oscillators, each on its own bias cell, in one matrix. Each time point then paid for all three, and each oscillator's edges forced time points on the other two. The deck now holds one oscillator with its bias cell and runs it three times, at vdd_min, vdd and vdd_max, changing the supply with alterparam and reset. Where two of the three supplies are equal (vdd is vdd_min at ss_cold and vdd_max at ff_hot) the second run is skipped and its frequency taken over, because it would repeat the first exactly.

Three other changes came with the split:

- With its oscillator running from the start, the single-oscillator deck found no operating point at 1.8 V or 1.98 V (gmin and source stepping failed) and fell back to a transient operating point. The oscillator is now held off through the operating point, which then converges by gmin stepping at every supply.
- Enabled together with the bias cell's reset release at 0.2 us, the relax comparator chattered for about 20 ns at tt and for 0.8 us at ss_cold, where the chatter took four fifths of the run's time points. The bias cell now routes the oscillator currents to their pins from the start, and the oscillator is enabled at 1 us, after the bias and the integrator copy have settled. It then starts without chatter, and its eight-period frequency is steady within a few ppm from the second edge.
- The eight periods are timed from the first rising edge after 3.5 us to the ninth, instead of from the seventh edge of the run to the fifteenth. The window still starts 3.5 to 3.8 us into the run, and its ninth edge comes at 9.0 us at ss_cold, inside the 10 us run.

Note that `reset` in ngspice drops the options and the saves that an earlier `option` or `save` command gave, so the deck gives both after each reset. The first copies of the split deck had them before the loop and ran at the default reltol of 1e-3 with a 1 ns step. At tt they read the three frequencies 0.13 to 0.58% high and shift_pct at 0.89% instead of 0.44%.

### Comparison

The references ran the whole deck, not a shortened copy, because one oscillator alone at the reference settings took only about 2 minutes a supply. The load average stayed between 4 and 9 during these runs.

| Corner | Settings | f_low_mhz | f_nom_mhz | f_high_mhz | shift_pct | CPU |
|---|---|---|---|---|---|---|
| tt | reference | 1.92110 | 1.92668 | 1.92963 | 0.4427 | 358 s |
| tt | reltol 1e-4, 1 ns | 1.92114 | 1.92670 | 1.92964 | 0.4412 | 108 s |
| ss_cold | reference | 1.53173 | 1.53173 | 1.54421 | 0.8148 | 214 s |
| ss_cold | reltol 1e-4, 1 ns | 1.53183 | 1.53183 | 1.54421 | 0.8082 | 69 s |
| ss_cold | reltol 1e-4, 1 ns, bypass | 1.53209 | 1.53209 | 1.54464 | 0.8191 | 62 s |
| ff_hot | reference | 2.49066 | 2.49325 | 2.49325 | 0.1039 | 274 s |
| ff_hot | reltol 1e-4, 1 ns | 2.49066 | 2.49324 | 2.49324 | 0.1035 | 83 s |

The deck with the oscillator enabled at the reset release was compared in the same way, at a load of 7 to 11. Its references gave the same frequencies to the last digit printed. There reltol 1e-4 with a 1 ns step came within 0.006 points of the reference shift at every corner, while device bypass at the same settings put shift_pct at ss_cold 0.023 points high (0.8376% against 0.8148%).

The bench runs at reltol 1e-4 with a 1 ns step and without device bypass. Every frequency then lies within 0.01% of the reference and shift_pct within 0.007 points. Device bypass saved about 10% and was dropped because of its 0.023-point error at ss_cold.

### Before and after

The figures before come from `signoff sim signoff/modulator.toml supply --corner CORNER` on commit 66987c9 (three oscillators in one matrix, at reltol 1e-4 with bypass and a 1 ns step), and those after from the same command on this branch. The former deck was run twice, first at a load of 7 to 10 and then at a load of 5, beside the runs of the new deck.

| Corner | Deck | f_low_mhz | f_nom_mhz | f_high_mhz | shift_pct | CPU, load 7 to 10 | CPU, load 5 |
|---|---|---|---|---|---|---|---|
| tt | three oscillators | 1.9220 | 1.9278 | 1.9309 | 0.4608 | 635 s | 465 s |
| tt | one at a time | 1.9211 | 1.9267 | 1.9296 | 0.4412 | | 130 s |
| ss_cold | three oscillators | 1.5321 | 1.5321 | 1.5447 | 0.8196 | 433 s | 271 s |
| ss_cold | one at a time | 1.5318 | 1.5318 | 1.5442 | 0.8082 | | 84 s |
| ff_hot | three oscillators | 2.4934 | 2.4967 | 2.4967 | 0.1302 | 429 s | 335 s |
| ff_hot | one at a time | 2.4907 | 2.4932 | 2.4932 | 0.1035 | | 88 s |

The frequencies moved by up to 0.14% (at ff_hot) and shift_pct by less than 0.03 points. Against the reference, the former deck ran its oscillators 0.02 to 0.14% fast and read shift_pct 0.018 points high at tt, 0.005 high at ss_cold and 0.026 high at ff_hot, so the moves are the former deck's own error, which stayed within the 0.25% that the comparison allows. At the same load the three corners took 5.0 CPU-minutes against 17.8 before, and the former deck took 25.0 CPU-minutes at the higher load.

## Tracking bench

### Shortened copy

The tracking deck runs a slow ramp of 20 uV/ns for 6 us on each side, and at the reference settings one sample would take about 10 minutes. Each of the 10 samples at tt was therefore compared on a shortened copy of its own deck, 3.55 us long. The step and slope part up to 0.7 us is unchanged. Each slow leg of the ramp starts 10 mV short of that sample's trip, as read by the full deck, and runs on for 15 mV at the same 20 uV/ns, so the trips are approached exactly as in the full deck.

### Comparison

Each row gives the largest difference from the reference over the 10 samples. The load average was 4 to 10 during the reference runs and 7 to 12 during the others.

| Settings | window_error_pct | replica_error_pct | Upper trip | Lower trip | Sigma of window_error_pct | CPU per sample |
|---|---|---|---|---|---|---|
| reference | | | | | 0.3040% | 153 s |
| default reltol, 20 ns (the former settings) | 0.069 | 0.009 | 26 ns | 14 ns | 0.3102% | 11 s |
| default reltol, 20 ns, trtol 1 | 0.071 | 0.004 | 26 ns | 14 ns | 0.3245% | 9 s |
| default reltol, 5 ns | 0.038 | 0.013 | 18 ns | 2.3 ns | 0.2999% | 10 s |
| reltol 1e-4, 5 ns | 0.039 | 0.002 | 19 ns | 1.6 ns | 0.3053% | 14 s |
| default reltol, 2 ns | 0.038 | 0.0003 | 18 ns | 1.5 ns | 0.3044% | 15 s |
| default reltol, 1 ns | 0.022 | 0.0000 | 11 ns | 0.9 ns | 0.3009% | 27 s |
| default reltol, 0.5 ns | 0.006 | 0.0000 | 3 ns | 0.4 ns | 0.3036% | 60 s |

At a step of 5 ns or less the lower trip lies within 2.3 ns of the reference and the replica figure within 0.013 points. The upper trip converges only with the step, and reltol 1e-4 leaves it where the default put it. At the upper trip the state node first leaves its rail with a spike of about a nanosecond, falls back and then regenerates, and the bench reads the trip at that first departure. A step of 2 ns or more misses the spike and reads the later, slow rise, which moves the trip by 15 to 18 ns (about 0.3 mV of ramp). Device bypass was tried at 0.5 ns and drove the integrators to their rails (replica_error_pct of -22.8%), so it is not usable here.

The bench now runs at the default reltol with a 1 ns step, the widest setting that keeps every sample within a tenth of the row's limit. The 0.5 ns step would give four times the margin at about 2.3 times the CPU time.

### Before and after

`signoff sim signoff/modulator.toml tracking --corner tt --samples 10 -j 1`, at a load of 7 to 8:

| Settings | window_mismatch (sigma) | Mean window_error_pct | replica_tracking (3 sigma about the mean) | replica_error_pct | CPU, 10 samples |
|---|---|---|---|---|---|
| default reltol, 20 ns (commit 66987c9) | 0.3176% | -0.153% | -0.280% | -0.190 to -0.003% | 199 s |
| default reltol, 1 ns | 0.3006% | -0.127% | -0.275% | -0.183 to +0.003% | 1204 s |

window_error_pct moved by up to 0.075 points in one sample (sample 10, from -0.649 to -0.574%), more than the tenth of the limit that the comparison allows, and the note on the upper trip misread at a 20 ns step gives every sample with the cause. The sigma moved by 0.017 points and the row stays missed. The bench now takes 20.1 CPU-minutes instead of 3.3. With the supply bench at 5.0 and the dip bench at 2.8, the three benches take 27.9 CPU-minutes against 24.2 before, when the supply and dip benches are compared at the same load.

## Dip bench

The dip deck runs the clocked loop (bias, int1, int2, comparator, DAC) at ss_cold with the reset closed, drops the supply to 0.3 V for 1 us at 6 us, and reads recovery_us from the common modes. The reference ran the whole 10 us deck. The decisions were checked with check_decisions of the measurement package on the rising clock edges between 3.5 us (after rst_n and lf_reset) and the dip, and between 7.5 us and the end, against the sign of x2 beyond the 3 mV threshold, with bs edges allowed only in the 3 ns update window.

| Settings | recovery_us | Decisions | Against x2 beyond 3 mV | Within 3 mV | bs outside its window | CPU |
|---|---|---|---|---|---|---|
| reference (KLU, default absolute tolerances) | 1.2070 | 80 + 79 | 0 | 0 + 5 | 0 | 1044 s |
| default options, 1 ns (the former settings) | 1.2072 | 80 + 79 | 0 | 0 + 5 | 0 | 300 s |
| loop decks' options with device bypass, 3 ns | 1.1800 | 80 + 79 | 0 | 4 + 9 | 0 | 211 s |
| loop decks' options, 3 ns | 1.2070 | 80 + 79 | 0 | 2 + 5 | 0 | 150 s |

The load average was 5 to 10 during these runs, and the run with the loop decks' options ran at the lowest load. With the reset closed the integrators are lossy, and x2 at the decisions had an rms of 48 to 53 mV in every run, so few decisions lie near the threshold and none went against x2. Outside the judged spans every run, the reference included, decided against x2 at the same 13 edges: eleven during the supply ramp (0.19 to 0.50 us, |x2| of 3 to 8 mV while the supply was below 1 V) and two at 1.66 and 1.69 us (x2 of -0.32 and -0.42 V with its common mode at 0.16 to 0.21 V, while the bias cell was still held in reset). The former settings added two at 0.97 and 1.00 us (3.2 and 4.3 mV, common mode 1.35 to 1.42 V, at the end of the ramp), and the chosen settings one at 6.13 us (3.9 mV, common mode at 0 V, while the supply fell). All of these lie outside the comparator's supply or input range and outside the spans that recovery_us depends on.

The deck now takes the loop decks' options (KLU, abstol 1e-10, vntol 1e-5, chgtol 1e-13, reltol 1e-4, no device bypass) and their 3 ns step, written into the deck. recovery_us then lies within 0.1 ns of the reference. With device bypass, as the loop decks had it before, it came out 27 ns early. `signoff sim signoff/modulator.toml dip --corner ss_cold` gave 1.2070 us in 168 s, and the former deck, run at the same load of 5, gave 1.2072 us in 185 s.
