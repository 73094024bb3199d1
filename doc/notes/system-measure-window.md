# System bench: measurement window at the slow end of the bank

In the `make crossed` run of 2026-12-20 (commit 84fd2c3) the system bench calibrated and converted at ff_high_rc_162 (ff, 85 C, 1.62 V, resistors and capacitors high), settling on code 1 with a frequency error of -0.85% and a density error of -0.13 %FS, and then stopped with "only 8 oscillator edges after 1.5e-06 s" in its second deck. The same happened at ff_high_rc_198. No rc_error figure was printed at those corners.

## Cause

The second deck runs the oscillator at the nominal code 14 to take freq_uncal_pct over eight periods after 1.5 us, and stopped at 7.5 us. Nine rising edges in those 6 us need at least 1.5 MHz. With fast transistors, high passives and 85 C, the oscillator at code 14 runs below that: the search there ended at code 1, one code from the end of the bank. At ss_hot (freq_uncal_pct -27.6%, 1.45 MHz) the phase of the first edge happened to leave nine.

## Fix

The deck now stops at 9 us, which leaves nine edges down to 1.2 MHz, below the 1.38 MHz of an RC product 45% high, the top of the bank's range. The step responses that give the RC errors end at 3.4 us and do not move. The two corners were rerun alone after the fix with `signoff sim crossed/crossed.toml system --corner CORNER`; both settled on code 1 and met the calibration rows (frequency errors of -0.85 and -1.18%, RC errors of -0.47 to +2.31%, density error -0.13 %FS). The next `make crossed` writes them into its record.

The `make crossed` run of 2026-12-21 on commit 95d2805, at the system bench's present simulator settings (note on the simulator settings of the loop), recorded both corners: code 1, frequency errors of -1.59 and -1.54% (a final count of 130, two from 128, with code 0 at 126 beside it), RC errors of -0.47 to +2.34% and density errors of +0.06 and -0.13 %FS.
