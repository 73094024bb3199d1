# Transistor spectrum at tt

This file and doc/spectrum_former_tt.png are written by plots/spectrum.py, which `make spectrum-former` runs. Do not edit them by hand. The bitstream stays in build/plots/spectrum_former_tt_bits.txt and is not committed.

The loop of bias, int1, int2, comparator and dac runs at the typical calibrated code 13, without the oscillator and the calibration controller, on the transistors (int1 extracted, the other blocks schematic). The sensor drives a -6 dBFS sine at a coherent frequency through 500 Ohm a side, and the clock comes through 50 Ohm with 200 ps edges. The integrators are held in reset until 2 us, and the bitstream is taken at the rising clock edges from 128 cycles later. The bench is plots/spectrum_bench.py, with the system bench's former settings (no device bypass and a 1 ns maximum step, with its loosened absolute tolerances). SNDR is taken under a Hann window over 0 to 250 kHz by the project's spectral measurement.

| Item | Value |
|---|---|
| Run | make spectrum-former (signoff sim plots/plots.toml spectrum_former --corner tt), 2026-12-20 23:28 UTC, commit 40e309a |
| Exit status of the simulation | 0 |
| CPU minutes | 32.6 |
| Cycles | 4096 |
| Input | 101.5625 kHz, -6.00 dBFS at the pins |
| SNDR in 250 kHz | 57.8 dB |
