# RC error of the drawn int1 after calibration

The first CI run with int1 drawn (its extraction folded and the MIM overlap taken out) gave these time constants after calibration, against the design values of 77.9 ns (int1) and 116.8 ns (int2). int1 missed the specification's 5% at ff_hot.

| Corner | Code | int1 | int2 |
|---|---|---|---|
| tt | 14 | +4.42% | +2.02% |
| ss_cold | 4 | +2.46% | +0.06% |
| ff_hot | 28 | +5.54% | +2.78% |

## Cause

The slope of a step response gives the effective time constant, which is R C + 1/w_u, about 2% above R C. The tap ratio of relax was set on the schematic, where int1 came out 0.8 to 3.6% above its design RC. The drawn int1 carries about 2% more capacitance than the schematic, mostly the fringe between the two plate nets at the unit edges, and the oscillator's copy carries the same, so the search should have taken it out. It did so only in part, because the period also holds the relax delay, which the extraction does not slow, and the calibrated code moves in steps of 2.2%. int2 is still a schematic and lacks the extra capacitance, so it sits about 2.4% below int1 at every corner.

## Fix

The relax window was widened by 2.5% (threshold ladder of 4 R_u + R_u/6 at each end and 3 R_u + R_u/4 between the taps, V_th = 0.2806 vdd instead of 0.2738 vdd). The search then sets 2.5% less RC for the same period, which centres the two integrators on their design RC.
