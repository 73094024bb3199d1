# Spectrum bench: DAC latch flipped by the simulator

The first transistor spectrum at tt (`signoff sim plots/plots.toml spectrum --corner tt`, 8192 cycles, commit 115d87c, 2026-12-20) gave 51.7 dB SNDR at -6 dBFS against the 62 dB that the specification asks of the model. Its in-band floor is flat at about -73 dBFS a bin from the lowest bins up to 250 kHz, so the loop does not shape it.

## Cause

In one cycle of the 8192 (at 124.98 us) bs rose 11 ns after the rising clock, while the DAC latch holds, and fell again after the next falling edge. A second run of the same deck with the quantizer and latch nodes saved gave the same bitstream bit for bit and showed what happened. The quantizer's input was under 1 mV at that rising edge and q stayed low. Through the hold phase the latch node a alternated by about 12 mV from one time point to the next, which is the ringing of the trapezoidal rule, and in one time step of 3 ns it went to 1.76 V with no event at its inputs. bs overshot to 1.89 V in the next steps. The DAC therefore gave int1 a wrong pulse of about a third of a period, and the loop cannot shape an error at its input.

The deck uses the simulator options of the system bench's calibrate-and-convert deck: device bypass, a 3 ns maximum step and absolute tolerances of 10 uV and 100 pA. Windows of 4096 cycles of the same bitstream that leave the flipped cycle out, or weight it near zero, give 69 to 71 dB, and a window centred on it gives 50 dB (Blackman-Harris window, scratch calculation outside the product's measurement).

A run of 4096 cycles with the system bench's former settings (no device bypass, a 1 ns maximum step, the same tolerances) had no flip: every bs edge came 0.76 to 0.86 ns after the falling clock and q never settled later than 1.1 ns after the rising clock. It gave 57.8 dB. Its int2 output at the decisions, taken as rms over blocks of 1024 cycles, was 111, 175, 73 and 85 mV, against 71 to 92 mV in the eight blocks of the first run.

Scratch runs of the first 1024 cycles of the first deck (same 89.84 kHz input) at other settings gave these figures. In none of them did bs move later than 0.87 ns after a falling clock.

| Settings | int2 output at the decisions, rms | CPU |
|---|---|---|
| bypass, 3 ns step (system bench, first run) | 77.0 mV | part of the 8192-cycle run |
| no bypass, 3 ns step | 85.0 mV | 6.9 min |
| no bypass, 1 ns step (former settings) | 116.4 mV | 8.7 min |
| no bypass, 0.5 ns step | 73.7 mV | 14.5 min |
| no bypass, 0.25 ns step | 90.1 mV | 19.2 min |

The loop is chaotic, so every setting gives a different bitstream (391 of the 1024 bits of the 0.5 ns run and 446 of the first run differ from the 0.25 ns run). The swing moves as much from one block to the next within a run as between settings, so these short runs do not show whether the step changes the loop.

## Fix

None yet. The flip comes from the simulator, not from the latch, so the circuit is not changed. The 51.7 dB of the first run is set by the flip. The 57.8 dB without bypass has no flip but comes from a record of 4096 cycles with a block of large int2 swing, and no full record has been run at a smaller step, so it is not yet the circuit's SNDR either. Note that the system bench converts with the same settings, and a flip within its 512 cycles would move the density error by up to about 0.2 %FS.
