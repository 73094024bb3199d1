# Outputs latched low with lf_reset high

In a step-response check at tt that started with lf_reset high, the operating point had both int1 outputs at 15 mV and the virtual grounds at 34 mV, and the integrator did not recover while lf_reset stayed high. A transient from a 1 us supply ramp with lf_reset high from the start ended in the same state (outputs at 13 and 16 mV, virtual grounds at 36 mV, 5.9 us into the run).

The reset gates tie each virtual ground to its output with far less resistance than the 20 kOhm input resistor, so the input common mode follows the output. When the output common mode is low the input pair and its tail cut off, the loads pull the first stage to vdd, and the sinks hold the outputs at ground, which is a second stable state of the common-mode loop.

The controller now holds lf_reset low while rst_n is low and closes it on the first clock after reset is released, when the bias has settled and the integrator already sits at its normal operating point. The same transient with lf_reset closing at 3.2 us, after the bias had settled, held the outputs at 0.859 V and 0.851 V and ramped normally when lf_reset fell. A differential reset (outputs shorted together, virtual grounds shorted together) was tried first and rejected, because the input current through the virtual-ground switch left 190 mV across the output switch.

A supply dip deep enough to collapse the bias while lf_reset is high can still reach the latched state. It clears at the next reset, and no bench covers it yet.

The same state is reached when the reset closes while an integrator is saturated. In the first version of the system bench's measurement deck the test integrators were driven with 0.2 V from the start, sat at 1.78 V and 0.014 V, and latched at about 15 mV when their reset closed at 3 us. The deck now applies the drive only as the reset opens. In the modulator the loop holds both integrators in range before rst_n is released, but an input overload at that moment could still latch them. This stays open until the reset path is changed.
