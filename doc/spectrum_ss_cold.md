# Transistor spectrum at ss_cold

This file and doc/spectrum_ss_cold.png are written by plots/spectrum.py from the log of `make spectrum`. Do not edit them by hand. The bitstreams stay in build/plots/spectrum_ss_cold_bits.txt and build/plots/spectrum_ss_cold_model_bits.txt and are not committed.

The loop of bias, int1, int2, comparator and dac runs on transistors (int1 extracted, the other blocks schematic) at code 3, without the oscillator and the calibration controller. The code is the one that the system bench's calibration search in the CI run of commit 8d002c8 (device bypass, reltol 1e-3, 3 ns step) found at ss_cold. The sensor drives a sine through 500 Ohm a side, sized for -6 dBFS at the pins with the nominal 20 kOhm input resistors, at a coherent frequency near 90 kHz. The clock comes through 50 Ohm with 200 ps edges. The integrators are held in reset until 2 us, and the bitstream is taken at the rising clock edges from 128 cycles later. The deck runs on one thread with the loop decks' simulator settings (klu abstol=1e-10 vntol=1e-5 chgtol=1e-13 reltol=1e-4 bypass=0, largest step 3n). SNDR is taken under a Hann window over 0 to 250 kHz by the project's spectral measurement, and noise powers are in dBFS, where a full-scale sine is 0 dBFS.

The model runs at the same code with the same source amplitude, frequency and source resistance, with its parameters measured by the block decks at this corner. It calibrates with its own controller, then holds the code and converts 32 records of the transistor record's length in one run after 128 cycles of settling, once with every noise source at zero and once with its noise.

## Run

| Item | Value |
|---|---|
| Command | make spectrum (SPECTRUM_CYCLES=4096 signoff sim plots/plots.toml spectrum --corner ss_cold) |
| Corner | ss_cold |
| Date | 2026-12-21 16:19 UTC |
| Commit | f271885 |
| Exit status of the run | 0 |
| CPU minutes, whole bench | 47.7 |
| CPU minutes, transistor loop | 41.7 |

## Spectrum

The transistor figures come from one record of 4096 cycles. The model figures come from the first of its 32 noiseless records, and the spread is that of all 32.

| Figure | Transistors | Model |
|---|---|---|
| Code of the conversion | 3 | 3, where its own calibration found 3 |
| Source, differential peak | 256.86 mV | 256.86 mV |
| Input frequency | 101.5625 kHz | 101.5625 kHz |
| Cycles of the record | 4096 | 4096 |
| Input at the pins | -5.98 dBFS | -5.98 dBFS |
| SNDR in 250 kHz, noiseless | 64.7 dB | 66.5 dB |
| SNDR over 32 records, mean and sigma | | 66.0 dB, 1.3 dB |
| SNDR over 32 records, lowest to highest | | 63.1 to 68.9 dB |
| Noise in 250 kHz | -70.7 dBFS | -72.5 dBFS |
| Noise from 0.5 to 2 MHz | -31.5 dBFS | -28.1 dBFS |
| Noise from 0.5 to 2 MHz, mean over 32 records | | -28.3 dBFS |
| x1 at the decisions, rms and peak | 142.8 mV, 455.0 mV | not given, the model writes only its bitstream |
| x2 at the decisions, rms and peak | 73.9 mV, 250.9 mV | not given, the model writes only its bitstream |
| SNDR with the model's noise | 64.1 dB, estimate | 65.3 dB, mean of 32 records |

ngspice's transient analysis makes no noise, so the noise is added as a power. The model's noise sources (the loop filter's thermal noise at the input and the DAC's white and flicker noise, from the block decks' .noise runs) add a power of -79.1 dBFS to its mean noise in 250 kHz over its records. That power is added to the transistor record's noise in 250 kHz, and the estimate is the SNDR that results.

Note that the three bins next to DC that the measurement leaves out span 23.4 kHz in a record of 4096 cycles, so most of the DAC's flicker noise falls outside the estimate. Taken as one record of 131072 cycles, the model gives 65.5 dB without noise and 64.0 dB with it.

## Decision check

Every decision from the release of the integrators to the end of the run is checked. The quantizer's output must have the sign of x2 at the rising clock wherever |x2| exceeds the decision threshold, and bs may move only within the update window after the falling clock and must then hold that decision.

| Item | Value |
|---|---|
| Decisions checked | 4231 |
| Wrong decisions | 0 |
| Largest \|x2\| of a wrong decision | 0.0 mV |
| Decisions within the threshold, not judged | 135 |
| bs edges outside the update window | 0 |
| Windows that end away from their decision | 0 |
| bs faults, the two above together | 0 |
