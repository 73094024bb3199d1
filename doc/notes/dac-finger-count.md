# I2 sink gave 60% of its current

In the first DAC operating point at tt the I2 sink (nfet_01v8, W = 4 um in 4 fingers, L = 2 um) carried 2.72 uA against 4.54 uA from the I2 source, while the I1 sink (W = 11 um in 11 fingers) was correct. The imbalance pulled vcm 73 mV up in that test. A check of the kit model at one gate voltage showed that the 4-finger device gives 0.68 uA a finger against 1.14 uA for 8 or 11 fingers of the same width, so the ratio by finger count did not hold for that geometry.

The NMOS unit is now 22 fingers of 1 um (W/L = 22/2) and the I2 sink 8 fingers of 1 um, a ratio of 4/11. The model check gave ratios of 1.000 at tt, 0.992 at ss_cold and 1.004 at ff_hot, and the DAC sinks now match their sources within 0.5%. Check the per-finger current of the kit model before you rely on a finger ratio.
