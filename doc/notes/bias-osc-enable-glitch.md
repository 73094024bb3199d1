# Oscillator enable disturbed the OTA bias currents

In the first tt transient, ib_osc and ib_relax were turned off by a series PMOS switch. When osc_en rose, the drain node of each mirror fell from vdd to its working level and coupled into the shared loop gate, and ib_ota1 jumped 4% for about 0.15 us. Steering the current to vss while disabled cut this to 0.4% at tt but left 1.6% at ss_cold, because the mirror drain node still moved between the dump and the pin voltage.

The disabled current now flows into a dummy diode-connected nfet_01v8 that sits near the voltage of the receiving load, so the mirror drain hardly moves. The step on ib_ota1 is now 0.30% at tt, 0.84% at ss_cold and 0.11% at ff_hot.
