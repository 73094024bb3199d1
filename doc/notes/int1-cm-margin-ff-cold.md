# Common-mode margin of int1 at fast, cold transistors with low passives

The `make crossed` run of 2026-12-20 (commit 84fd2c3, int1 extracted) gave 44.65 degrees for int1's common-mode loop at code 0 at the crossed corner ff_cold (ff, -40 C, 1.62 V, resistors and capacitors low), against the row's 45. The loop crossed unity at 6.43 MHz there, against 4.47 MHz at tt and 4.9 MHz at ff_hot in the stability runs at the locked corners, where the same loop has 48.9 and 49.7 degrees. int2's common-mode loop at code 0 had 51.2 degrees at ff_cold, and every differential loop had at least 59.0 degrees there.

## Cause

Fast transistors at -40 C give the common-mode amplifier and the second stage more transconductance than at ff_hot, so the loop crosses higher, while the poles that the sense strings and the bypass capacitors form sit where they do at ff_hot, or lower with low passives. The runs did not separate the terms. The note on the common-mode margin of int1 after extraction shows that the layout already costs about 4 degrees of this loop at code 0.

## Fix

Not made. The ota is part of the drawn int1, so any change to its common-mode loop also means redrawing int1. The earlier scratch copies show the two knobs and their costs: larger bypass capacitors raise this loop's margin but lower the differential margin at ff_hot, which now has 3.2 degrees left, and a smaller common-mode amplifier tail lowers the crossing but is already at one bias unit. A capacitor on the amplifier's output (cmc) lowered the margin in those copies. A lower transconductance of the common-mode amplifier at fast, cold transistors, from a longer input pair or degeneration, is the change still to try. The case is listed in pending.

The `make crossed` run of 2026-12-21 on commit 95d2805 gave the same 44.65 degrees at ff_cold, as it should: the loop has not changed since.
