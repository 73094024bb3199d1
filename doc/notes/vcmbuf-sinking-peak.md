# Common-mode buffer: loop gain peak near 11 MHz while sinking

With one Miller capacitor from the pin to pgate through R_z, the loop gain at 100 pF and 100 uA into the pin flattened at about -8 dB between 1 and 7 MHz and peaked near 11 MHz (tt, scratch decks, schematic). With 9.8 pF and R_z = 20 kOhm the loop crossed unity a second time at 11.7 MHz with 41 degrees. With ten MIM units (12.5 pF) the peak reached -2.8 dB at R_z = 15 kOhm, and the gain margin was 9.6 dB at 10 kOhm.

## Cause

Above the Miller pole the capacitor ties only pgate to the pin. ngate follows pgate through the floating pair, which drives its gate capacitance from tens of kOhm, so it lags. While the pin sinks, the nfet output carries the current, and its lagging gate rings with the load. The peak went away once ngate had its own Miller capacitor, which supports this reading.

## Fix

The Miller capacitor was split, six units to pgate and four to ngate, each through one R_u. At 0 and 100 pF and every load the gain margin became at least 25.7 dB, the peak above 3 MHz at most -12.5 dB and the phase margin at least 62 degrees at the three corners (scratch deck, schematic).
