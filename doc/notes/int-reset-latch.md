# Outputs latched low with lf_reset high

In a step-response check at tt that started with lf_reset high, the operating point had both int1 outputs at 15 mV and the virtual grounds at 34 mV, and the integrator did not recover while lf_reset stayed high. A transient from a 1 us supply ramp with lf_reset high from the start ended in the same state (outputs at 13 and 16 mV, virtual grounds at 36 mV, 5.9 us into the run).

The reset gates tie each virtual ground to its output with far less resistance than the 20 kOhm input resistor, so the input common mode follows the output. When the output common mode is low the input pair and its tail cut off, the loads pull the first stage to vdd, and the sinks hold the outputs at ground, which is a second stable state of the common-mode loop.

The controller now holds lf_reset low while rst_n is low and closes it on the first clock after reset is released, when the bias has settled and the integrator already sits at its normal operating point. The same transient with lf_reset closing at 3.2 us, after the bias had settled, held the outputs at 0.859 V and 0.851 V and ramped normally when lf_reset fell. A differential reset (outputs shorted together, virtual grounds shorted together) was tried first and rejected, because the input current through the virtual-ground switch left 190 mV across the output switch.

A supply dip deep enough to collapse the bias while lf_reset is high can still reach the latched state. It clears at the next reset, and no bench covers it yet.

The same state was reached in the system bench's measurement deck, which first closed the test integrators' reset while they were saturated and then, in a second version, closed it 1 us after the bias fast-settle ended with zero input. In both cases the outputs fell to about 15 mV and the slope measured after the step was near zero, so the bench failed. With the reset closed, each virtual ground follows its output, and the input pair's tail loses headroom as the common mode falls, which is positive common-mode feedback that the weak common-mode amplifier does not overcome. The measurement deck now starts the integrators from an initial condition at vdd/2 and leaves their reset open.

In the modulator the integrators recover within about 100 ns of the reset opening at eoc, before the density window starts 32 cycles later, so the calibrate-and-convert run is not affected. The reset path itself is still open: a reset that holds the virtual grounds at their own common mode, or a stronger common-mode amplifier, is needed.
