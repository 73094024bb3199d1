# Oscillator copy ran fast in the measurement deck

In the CI run of the system bench at tt, the calibrate-and-convert deck settled on code 14, the code whose count lay nearest 128, so the oscillator in the whole circuit ran within a count or so of 2 MHz at that code. The short measurement deck then read 2.1065 MHz at the same code, 5.3% fast, and printed freq_error_pct = 5.33 against the limit of 4.

In the measurement deck each code has one bias cell that feeds the oscillator copy and also the int1 and int2 copies used for the step responses, and all of them share that cell's vcm. The test integrators are stepped at 8 us and run into their rails, while the frequency is taken over 5 to 14 us, so the oscillator is measured while the shared references are disturbed. A scratch run of the oscillator with only its own bias cell gave 1.984 MHz at code 14.

The fix is to give the oscillator copy a bias cell of its own in the measurement deck and to take its frequency before the integrator step. It is not made yet, and the row stands in the pending list with the figure of this run.
