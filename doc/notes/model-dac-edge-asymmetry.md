# Model: one DAC delay for both edges

The model switched both DACs at one delay, the last zero crossing of the differential I1 after the falling clock. The comparator and DAC deck now times each edge by the charge it carries, and at tt the rising bits of I1 came 17 ps later than the falling ones (27 ps at ss_cold, 9 ps at ff_hot).

## Cause

A DAC whose rising and falling edges carry different charge feeds int1 an error at every rising bit. The count of rising bits is a nonlinear function of the bitstream, so that error is not shaped by the loop and lands in the band as it is. In scratch runs of the model with the parameters of the sndr bench on commit f124f89 (eight noise seeds, -6 dBFS, code 12 at tt and 3 at ss_cold), the measured rising and falling delays gave 65.49 dB at tt and 64.82 dB at ss_cold, against 66.00 and 65.45 dB with the one zero-crossing delay. A scratch variant that delayed only the rising edges by 30 ps lost 0.7 dB at tt, and by 100 ps lost 4.8 dB.

## Fix

The model takes the four charge-equivalent delays (I1 and I2, rising and falling) as plusargs and switches each DAC at its own delay for the direction of the bit. The zero-crossing delay is still printed by the sndr bench as dac_delay_ns.
