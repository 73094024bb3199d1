# oscillator: supply shift at slow transistors with low passives

The first `make crossed` run gave a supply shift of 1.48% at ss, -40 C, with res and cap low (corner ss_low_rc_162), against the row's limit of 1%. The oscillators of the supply testbench ran at 2.652, 2.651 and 2.690 MHz on 1.62, 1.62 and 1.98 V at the fixed code 16. Every other crossing met the row (0.20% to 0.56%).

The bench still times its periods early, before the bias filters settle. A scratch copy that timed eight periods from 5 us gave 1.52%, so the shift is not an artefact of the early window. A second scratch copy at code 31, which is about where calibration lands at this corner, ran at 2.040 and 2.064 MHz and still shifted by 1.26%.

In both runs the period falls by about 5.7 ns when the supply rises from 1.62 to 1.98 V. That part of the period comes from the relax delay and the opamp's finite bandwidth, which both follow the supply strongly with slow, cold transistors, and it does not scale with RC. The runs did not separate the two. At ss_cold the same few nanoseconds are spread over a period of about 660 ns at code 16, which is why that corner passes with 0.92%. With res and cap low the period at a given code is about 28% shorter, so the same change weighs more.

The fix belongs in relax (a comparator and drive whose delay does not follow the supply, or a shorter delay) and is not made yet. The case stands in the pending list as crossed-osc-supply.
