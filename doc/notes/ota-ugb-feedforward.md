# ugb_mhz read above the gain-bandwidth

The first opamp testbench took ugb_mhz where |v(out)/v(vg)| crosses unity. At ss_cold it printed 407 MHz while the gain times frequency at 10 MHz was 101 MHz. Above about 100 MHz the output impedance of the second stage is no longer small against the 3.9 pF bank, so the bank couples vg to the output and |v(out)/v(vg)| flattens near 0 dB with about -170 degrees of phase. The crossing of unity is pushed up, so the row would have passed on an amplifier of a quarter of the bandwidth.

The testbench now prints ugb_mhz as the gain times frequency at 10 MHz, on the -20 dB/decade slope where the feedthrough is negligible, and only echoes the 0 dB crossing.
