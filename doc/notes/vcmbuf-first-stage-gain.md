# Common-mode buffer: 140 Ohm at the pin at ff_hot

The first cut of the buffer had an uncascoded nfet_01v8_lvt pair (W/L = 16/2) and pfet mirror and sources of W/L = 4/4. A sweep of the load current in a scratch deck (schematic, ideal 2.27 uA bias) moved the pin by 3.5 mV over the first 25 uA either way at ff_hot, about 140 Ohm, and put it 9.7 mV high at 100 uA into the pin.

## Cause

Two conductances on pgate set the first stage's gain. The lvt pair had 0.25 uS of output conductance at 1.1 uA, which held the gain near 65 at tt. Cascodes on the pair and sources of W/L = 4/8 then fixed tt and ss_cold but not ff_hot, where the gain stayed near 7. There the pfet_01v8_lvt threshold is 0.24 V, so pgate sits only 0.35 V under vdd, and the narrow, long sources ran in strong inversion with a saturation voltage of 0.42 V. The one into pgate (MPT) was in triode with 2 uS of output conductance.

## Fix

The pair keeps lvt cascodes, whose gate is a diode standing on the tail so that it follows the input. The pfet sources became W/L = 32/8 and the mirror 16/4, so their saturation voltage is about 0.1 V, and the nfet units were lengthened to 8 um. The vcm bench now gives 14 to 23 Ohm at no load and at most 3.3 mV of error at 100 uA either way at the three corners.
