# Opamp gain below 60 dB

With minimum-length pfets and an uncascoded input pair, the opamp testbench gave 51 dB at ss_cold. The first stage reached only 30 dB and the second 19 dB, because the 0.35 um pfet had 10 kOhm of output resistance next to the 30 kOhm of int2's input. An lvt cascode was added on the input pair, the load pfets were lengthened to 1 um, the second-stage pfet to 0.5 um, and the sense strings to 80 kOhm per side. The testbench now gives 67.7 dB at ss_cold.
