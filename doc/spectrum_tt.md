# Transistor spectrum at tt

This file and doc/spectrum_tt.png are written by plots/spectrum.py, which `make spectrum` runs. Do not edit them by hand. The bitstream stays in build/plots/spectrum_tt_bits.txt and is not committed.

The loop of bias, int1, int2, comparator and dac runs at the typical calibrated code 13, without the oscillator and the calibration controller, on the transistors (int1 extracted, the other blocks schematic). The sensor drives a -6 dBFS sine at a coherent frequency through 500 Ohm a side, and the clock comes through 50 Ohm with 200 ps edges. The integrators are held in reset until 2 us, and the bitstream is taken at the rising clock edges from 128 cycles later. The bench is plots/spectrum_bench.py, with the simulator options of the system bench's calibrate-and-convert deck (device bypass and a 3 ns maximum step). SNDR is taken under a Hann window over 0 to 250 kHz by the project's spectral measurement.

| Item | Value |
|---|---|
| Run | make spectrum (signoff sim plots/plots.toml spectrum --corner tt), 2026-12-20 22:51 UTC, commit 115d87c |
| Exit status of the simulation | 0 |
| CPU minutes | 38.9 |
| Cycles | 8192 |
| Input | 89.8438 kHz, -6.00 dBFS at the pins |
| SNDR in 250 kHz | 51.7 dB |
