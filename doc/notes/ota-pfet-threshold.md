# pfet_01v8 threshold at ss_cold

The first opamp testbench at ss_cold left both outputs at 25 mV. The second-stage pfet_01v8 had a threshold of 1.07 V at -40 C, so with 1.62 V it could not carry its 150 uA, and the load pfets were off as well. Every pfet in the ota is now pfet_01v8_lvt (L of at least 0.35 um), which needs about 0.66 V of V_sg at ss_cold.
