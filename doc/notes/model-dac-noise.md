# sndr bench: DAC noise taken with the bit held

The first sndr run at tt gave 60.3 dB against the row's 62 dB. Its input noise came from one .noise run of int1 in situ with the DAC held at bit 0, and was added to the model's input as a white density: 165 uV in 500 Hz to 250 kHz, against 22 uV in the noise budget.

## Cause

A second copy of the loop filter without the DAC gave 13.8 uV, so nearly all of it was the DAC's. Its input-referred density fell from 2.25 uV/sqrt(Hz) at 500 Hz to 0.11 uV/sqrt(Hz) at 200 kHz, which is flicker noise of the current sources and the bias cell's mirrors. With the bit held, that noise flows into the virtual grounds as it is. In the converter the cell swaps its source and sink between the two sides at every bit, so the noise is multiplied by the bitstream, and its flicker part lands mostly near the shaped quantization noise, out of the band.

## Fix

The bench now runs both copies in one deck, adds the loop filter's own noise at the input as a white density, and fits the difference of the two spectra with one-pole sources at 100 Hz times 10^(k/2) and a white part. The model multiplies that DAC noise by the bit. The sndr figure at tt rose to 65.1 dB, against 68.3 dB with no noise at all, in runs that still took t_d from the trips (see the note on the relax delay). Both parts remain estimates from .noise at an operating point.
