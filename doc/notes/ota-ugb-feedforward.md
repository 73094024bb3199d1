# ugb_mhz reads above the gain-bandwidth

The opamp testbench at ss_cold prints ugb_mhz = 407 while the gain times frequency at 10 MHz is 101 MHz. Above about 100 MHz the output impedance of the second stage is no longer small against the 3.9 pF bank, so the bank couples vg to the output and |v(out)/v(vg)| flattens near 0 dB with about -170 degrees of phase. The crossing of unity is therefore pushed up. The testbench keeps the figure as defined and also reports the gain times frequency at 10 MHz, which is the number to use for the amplifier.
