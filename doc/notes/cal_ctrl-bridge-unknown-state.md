# Controller counted extra clock edges in co-simulation

In a scratch run of the controller through d_cosim, with ideal 32 MHz clock and 2.04 MHz oscillator sources, the first trial counted 133 cycles against the 126 that the same controller counted in Icarus alone, and the search ended on code 15 instead of 31.

The adc_bridge that fed the controller had in_low = 0.6 V and in_high = 1.2 V. Between the two thresholds it gives an unknown level, so every clock edge reached Icarus as two events (0 to X, then X to 1), and a posedge process fires on both.

The bridge now has a single threshold at vdd/2 (in_low = in_high), so an edge is one event. With that change the co-simulated counts matched Icarus (125 to 126 cycles) and the search ended on code 31.
