# relax: chatter during the supply ramp

The startup bench at tt showed about 110 osc edges at roughly 700 MHz between 0.8 us and 1.1 us, while the supply was still ramping. Regular 2 MHz oscillation began at about 1.1 us.

During the ramp the integrator's common-mode loop is not yet working and both outputs sit near 1.28 V. The direct pair then sees outp far above tp while the follower-fed pair sees outn far above tn, both pairs are fully steered in opposite directions, and their currents cancel. The comparator output hovers near its trip point and the input mux turns this into chatter.

The chatter stops as soon as the integrator's common mode settles, and the calibration waits 128 clock cycles after reset before it counts, so the design was left as it is. The startup bench counts the oscillator as running only after three clean periods (each longer than 100 ns). The same chatter lasts about 0.6 us after en rises at ss_cold (code 5, bias settled before en), but at tt only a single glitch of 3 ns was seen.
