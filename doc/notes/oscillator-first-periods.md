# oscillator: period measured too early

The first tap-ratio run at tt measured the period from the third to the seventh rising edge after en and gave 499 ns at code 13. A longer run printed every period and showed 422 ns, 568 ns and then a steady 476.2 ns, so the first estimate of r was about 5% off.

The integrator copy starts from an arbitrary state when en rises, and its output common mode and the virtual-ground common mode need about two periods to settle. Every period figure since then is taken after the first two periods.

The supply testbench then timed three periods from the second rising edge, about 0.6 to 2.6 us into the run, and gave 1.00% at ss_cold. A 14 us run of the same circuit at ss_cold showed that the frequencies are steady after the first period and that the average of vcm over a period settles within the first four periods (2 us). The bias filters do not slow this down, because they feed only the gates of the DAC, while the oscillator takes ib_osc, ib_relax and vcm straight from the mirrors and the divider. Eight periods timed from any rising edge between the third and the fourteenth gave 0.915 to 0.973%. That spread of about 0.06 points is the resolution of the figure at a 0.5 ns step, and the early three-period window read 1.00%, just above it. A run of the same circuit at ff_hot settled within the same four periods (1.6 us), and its windows started from the third to the twelfth edge spread from 0.563 to 0.639%. A 2 ns step moved the frequencies by 0.3 to 0.5%, so the step was kept.

The supply testbench now times eight periods, as the calibration counter does, from the seventh rising edge to the fifteenth. At ss_cold the seventh edge comes at 4.0 us, twice the settling time.
