# psrr sample without a figure

In the psrr run at tt with 20 mismatch samples, sample 9 printed no figure because the int1 virtual-ground common mode was 5.03 mV above the sensor common mode. The other samples spread from -4.4 to +4.0 mV. The servo injects equal and opposite currents, so the shift comes from the difference between the dac's sourced and sunk I1, which flows through R_in and the 500 Ohm source (about 10 kOhm in common mode). A window of 5 mV allows only about 0.5 uA, or 4% of I1, so the dac's source and sink must match better than that, or the window must be taken about the common mode that the circuit itself sets.

The window is now taken about the level that the circuit itself sets. The opamp and psrr benches probe the dac's first-stage currents with 0 V sources and expect the virtual-ground common mode at the sensor common mode plus half the dac's common-mode current times 20.5 kOhm. The 5 mV window then catches a servo that moves the common mode, and no longer refuses a real dac mismatch.
