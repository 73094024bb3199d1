# Oscillator frequency against code

This file and doc/oscillator_sweep.csv are written by plots/oscsweep.py, which `make oscsweep` runs. Do not edit them by hand.

The oscillator runs alone on its own bias cell at a fixed code, starting from the operating point, and its frequency is timed over eight periods from the seventh rising edge, as in the supply testbench. The deck is plots/oscillator.sp, run through `signoff sim plots/plots.toml oscillator --corner CORNER`, which simulates the extracted int1 inside the oscillator and the relax and bias cells as schematics. The calibration counts 128 cycles of 32 MHz at 2 MHz.

Run of 2026-12-20 at commit 958990d, one simulation per code and at most two at a time.

| Code | tt (MHz) | ss_cold (MHz) | ff_hot (MHz) |
|---|---|---|---|
| 0 | 2.7316 | 2.1682 | 3.5302 |
| 4 | 2.4393 | 1.9369 | 3.1544 |
| 8 | 2.2078 | 1.7543 | 2.8574 |
| 12 | 2.0127 | 1.5993 | 2.6061 |
| 16 | 1.8499 | 1.4718 | 2.3962 |
| 20 | 1.7109 | 1.3613 | 2.2169 |
| 24 | 1.5935 | 1.2681 | 2.0658 |
| 28 | 1.4893 | 1.1851 | 1.9312 |
| 31 | 1.4199 | 1.1300 | 1.8416 |

| Corner | Exit | CPU minutes |
|---|---|---|
| tt | 0 | 8.5 |
| ss_cold | 0 | 10.2 |
| ff_hot | 0 | 11.2 |
