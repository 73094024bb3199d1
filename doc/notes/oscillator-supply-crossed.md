# oscillator: supply shift at slow transistors with low passives

The first `make crossed` run gave a supply shift of 1.48% at ss, -40 C, with res and cap low (corner ss_low_rc_162), against the row's limit of 1%. The oscillators of the supply testbench ran at 2.652, 2.651 and 2.690 MHz on 1.62, 1.62 and 1.98 V at the fixed code 16. Every other crossing met the row (0.20% to 0.56%).

The bench still times its periods early, before the bias filters settle. A scratch copy that timed eight periods from 5 us gave 1.52%, so the shift is not an artefact of the early window. A second scratch copy at code 31, which is about where calibration lands at this corner, ran at 2.040 and 2.064 MHz and still shifted by 1.26%.

In both runs the period falls by about 5.7 ns when the supply rises from 1.62 to 1.98 V. That part of the period comes from the relax delay and the opamp's finite bandwidth, which both follow the supply strongly with slow, cold transistors, and it does not scale with RC. The runs did not separate the two. At ss_cold the same few nanoseconds are spread over a period of about 660 ns at code 16, which is why that corner passes with 0.92%. With res and cap low the period at a given code is about 28% shorter, so the same change weighs more.

## Attempts and fix

After the repairs and with int1 drawn, the supply bench moved to the nominal code 14 and to a reltol of 1e-4 at a 1 ns step. On scratch copies of that deck (extracted int1), the corner still gave 1.09%. Three changes to relax were tried, each at tt and at this corner.

| Change | tt | ss, -40 C, res and cap low | Frequency at tt |
|---|---|---|---|
| none | 0.454% | 1.09% | 1.9000 MHz |
| comparator pair, mirror and second-stage gate at L = 0.3 um, same W/L | 0.118% | 1.91% (falling with the supply) | 1.8671 MHz |
| the same at L = 0.5 um | 0.090% | 2.25% | 1.8308 MHz |
| both comparator tails and the second-stage sink doubled (25 to 50 uA) | 0.458% | 0.63% | 1.9009 MHz |

The longer devices made the comparator slower at slow, cold transistors, and its delay then followed the supply in either direction. The doubled currents shorten the delay where it was longest and leave the period at tt within 0.05%, so the tap ratio stands. The same change gave 0.797% at ss_cold (0.825% before) and 0.126% at ff_hot (0.145%) in the supply bench, and relax now draws about 62 uA more while it runs. relax carries the doubled tails.
