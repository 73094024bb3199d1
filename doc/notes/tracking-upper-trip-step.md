# tracking: upper trip misread at a 20 ns step

The tracking bench ran its 14 us transient at the default reltol with a 20 ns largest step. Against a reference run at reltol 1e-5 with a 0.25 ns step, on a shortened copy of each of the 10 samples at tt, the trips came out up to 26 ns (upper) and 14 ns (lower) away from the reference, and window_error_pct up to 0.069 points, where a tenth of the row's 0.267% is 0.027.

## Cause

At the upper trip the state node first leaves its rail with a spike of about a nanosecond, falls back and regenerates 2 to 3 ns later. The bench reads the trip where the state node first leaves its rail by 10% of vdd, which is on that spike. A step of 2 ns or more cannot resolve it and reads the later rise instead. Tighter reltol did not help: at 5 ns, reltol 1e-4 gave the same 18 ns error as the default. trtol 1 did not help either, and device bypass drove both integrators into their rails.

## Fix

The transient now runs with a 1 ns largest step at the default reltol, which kept every sample within 0.022 points of the reference. The figures of `signoff sim signoff/modulator.toml tracking --corner tt --samples 10` (schematic relax and bias, int1 extracted, 2026-12-21) moved as follows.

| Sample | window_error_pct at 20 ns | at 1 ns | replica_error_pct at 20 ns | at 1 ns |
|---|---|---|---|---|
| 1 | -0.105% | -0.100% | -0.103% | -0.099% |
| 2 | -0.272% | -0.215% | -0.140% | -0.140% |
| 3 | -0.231% | -0.230% | -0.109% | -0.101% |
| 4 | +0.127% | +0.174% | -0.003% | +0.003% |
| 5 | -0.626% | -0.574% | -0.146% | -0.139% |
| 6 | +0.179% | +0.211% | -0.123% | -0.121% |
| 7 | -0.203% | -0.188% | -0.190% | -0.183% |
| 8 | -0.065% | -0.076% | -0.010% | -0.003% |
| 9 | +0.313% | +0.300% | -0.079% | -0.073% |
| 10 | -0.649% | -0.574% | -0.031% | -0.028% |
| row window_mismatch (sigma) | 0.318% | 0.301% | | |
| row replica_tracking (3 sigma about the mean) | | | -0.280% | -0.275% |

The window row stays missed (0.301% against 0.267%). The run takes 20 CPU-minutes for the 10 samples instead of 3.3.

## Ramp rate

To cut the bench's run time the slow legs of the ramp now cross the same bands in 3 us instead of 6 us, at 40 uV/ns instead of 20 uV/ns. Over the 10 samples at tt (`signoff sim signoff/modulator.toml tracking --corner tt --samples 10`, 2026-12-21) window_error_pct moved by +0.005 to +0.017 points in every sample, against the tenth of the row's limit (0.0267 points) that a change of the bench may take, because the comparator's delay widens the window a little more at the faster ramp. The sigma over the samples went from 0.301% to 0.300%, and replica_error_pct did not move. The 10 samples took 969 s of CPU time against 1204 s at the slower ramp, at a lower load.
