# oscillator: period measured too early

The first tap-ratio run at tt measured the period from the third to the seventh rising edge after en and gave 499 ns at code 13. A longer run printed every period and showed 422 ns, 568 ns and then a steady 476.2 ns, so the first estimate of r was about 5% off.

The integrator copy starts from an arbitrary state when en rises, and its output common mode and the virtual-ground common mode need about two periods to settle. Every period figure since then is taken after the first two periods. The supply testbench enables the oscillators from the operating point on and times three periods from the second rising edge.
