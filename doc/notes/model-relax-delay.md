# sndr bench: relax delay from the trips

The sndr bench first took t_d as the time from vd crossing plus or minus V_th to the zero crossing of the drive, in the oscillator at code 14. At ss_cold it read 5.98 ns against 3.4 ns in the description of the relax cell, and at tt 1.95 ns against 2.55 ns.

## Cause

Only the lower trips had a drive crossing within 50 ns after them. At the upper trip the drive had already turned before vd reached V_th, because the window's centre moves with the comparator's offset, so those trips were dropped and the figure was the late trip alone. Taking the nearest drive crossing, before or after, showed a second problem: the drive switches kick vd as it trips, and vd crosses the same threshold two or three times within a nanosecond (0.63 ns and -0.17 ns at tt).

## Fix

The bench now times the oscillator's period at code 14 and takes t_d from the period equation, with the measured R_in C_u and w_u and the tap ratio of 1.55. That gives 2.41 ns at tt, which is the t_d the model needs to run at the transistors' period at that code. The model then calibrates to code 12 at tt, one below the system bench's search, and to the same codes as the search at ss_cold and ff_hot (see the model description).
