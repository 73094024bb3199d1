# Oscillator frequency against code

This file and doc/oscillator_sweep.csv are written by plots/oscsweep.py, which `make oscsweep` runs. Do not edit them by hand.

The oscillator runs alone on its own bias cell at a fixed code, starting from the operating point, and its frequency is timed over eight periods from the seventh rising edge, as in the supply testbench. The deck is plots/oscillator.sp, run through `signoff sim plots/plots.toml oscillator --corner CORNER`, which simulates the extracted int1 inside the oscillator and the relax and bias cells as schematics. The calibration counts 128 cycles of 32 MHz at 2 MHz.

Run of 2026-12-22 at commit f35a4d2, one simulation per code and at most two at a time.

| Code | tt (MHz) | ss_cold (MHz) | ff_hot (MHz) |
|---|---|---|---|
| 0 | 2.6981 | 2.1871 | 3.4462 |
| 4 | 2.4184 | 1.9584 | 3.0933 |
| 8 | 2.1958 | 1.7767 | 2.8126 |
| 12 | 2.0070 | 1.6223 | 2.5736 |
| 16 | 1.8490 | 1.4943 | 2.3730 |
| 20 | 1.7136 | 1.3835 | 2.2009 |
| 24 | 1.5989 | 1.2899 | 2.0550 |
| 28 | 1.4968 | 1.2065 | 1.9249 |
| 31 | 1.4286 | 1.1510 | 1.8381 |

| Corner | Exit | CPU minutes |
|---|---|---|
| tt | 0 | 4.6 |
| ss_cold | 0 | 4.4 |
| ff_hot | 0 | 6.0 |
