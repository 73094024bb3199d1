# Quantizer stopped during the search

The quantizer and the DAC switched on every clock edge through the power-up reset and the whole search, although the integrators were held in reset and their output was not used. That switching cost about a fifth of the system bench's CPU time at the accurate simulator settings and 0.26 mA of supply current during the search at tt (note on the run time of the system bench, third round).

## Cause

Stopping the quantizer alone is not enough. With the quantizer stopped the DAC holds its last bit, and its static I1 through int1's reset leak (ten R_u, a DC gain of five) drives int1 to its rail. In a copy of the calibrate-and-convert deck at tt whose StrongARM clock a bench source held low until 4 us before eoc, int1 sat at -1.77 V differential for the whole search, and it left the rail within 0.8 us once the quantizer ran again.

## Fix

The comparator has an enable input, en, which holds the StrongARM's clock low through a NOR gate while it is low, so q and the DAC hold. The controller drives it with a new output, q_en, through a buffer of ctrlbuf. q_en is low in reset and during the wait and the search. Every search, the timeout included, now ends in a SETTLE state of 64 cycles (2 us), in which the oscillator is disabled, q_en rises and the reset stays closed, so the loop runs as a damped modulator and leaves the rails before DONE opens the reset. eoc therefore comes 2 us later than before.

The dip bench now holds the comparator's enable low, as the search does. In its run at ss_cold the integrators came back within 50 mV of their common mode 1.398 us after the supply returned (`signoff sim signoff/modulator.toml dip --corner ss_cold`, 2026-12-21), against 1.207 us with the quantizer running, and against the row's 4 us. The logic bench checks the new sequence in every case.
