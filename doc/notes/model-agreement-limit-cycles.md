# Agreement bench: limit cycles at a DC input

The first figures tried for the noise shaping of the agreement run were the rms of x2 at the decisions and the bitstream's noise between 0.5 and 2 MHz, each compared with one run of the model without noise at the same input. In scratch runs of the model at tt, the model against itself moved them by more than a loop 3 dB worse did.

## Cause

The agreement run holds the sensor at a quarter of full scale, so the density sits near 5/8. Without noise the loop falls into a limit cycle there, and offsets of some tens of microvolts choose which one. Over records of loops near the design with inputs 50 uV apart, the rms ranged from 12% below to 9% above the model's mean and the band noise from 5.6 dB below to 4.6 dB above it, while some records of loops 3 dB worse in SNDR read 9% low in rms and 1.3 dB low in band noise. In one record the band noise of the model was -28.1 dBFS without its noise sources and -32.6 dBFS with them, so the band holds the tones of the limit cycle more than shaped noise.

## Fix

The bench compares the 99th percentile of |x2| at the decisions, which grows with the loop's peak swing and moves less from one limit cycle to the next, and takes the model's side as the mean of nine runs with the sensor 50 uV apart. The runs that set its limit are in the model description, section Noise shaping against the transistors.
