# Outputs latched low with lf_reset high

In a step-response check at tt that started with lf_reset high, the operating point had both int1 outputs at 15 mV and the virtual grounds at 34 mV, and the integrator did not recover while lf_reset stayed high. A transient from a 1 us supply ramp with lf_reset high from the start ended in the same state (outputs at 13 and 16 mV, virtual grounds at 36 mV, 5.9 us into the run).

## Cause

The first reset was a 2 um lvt transmission gate from each virtual ground straight to its output, far less resistance than the 20 kOhm input resistor, so the input common mode followed the output. When the output common mode is low the input pair and its tail cut off, the loads pull the first stage to vdd, and the sinks hold the outputs at ground. This is positive common-mode feedback, and the weak common-mode amplifier does not overcome it, so the state is stable.

The first cut only avoided the state by closing the reset one clock after rst_n, when the bias had settled. A scratch run of the loop (bias, int1, int2, comparator and DAC, clocked, code 14, a quarter of full scale) with the reset closed and a supply dip to 0.3 V for 1 us reached the latched state at ss_cold: both int1 outputs ended at 12 mV and 0.5 mV, and they stayed there until the reset opened. The same dip at tt recovered in 0.28 us, and a dip to 0 V at ss_cold recovered in 0.35 us, because the bias then restarts from zero.

A differential reset (outputs shorted together, virtual grounds shorted together) was tried before the first cut and rejected, because the input current through the virtual-ground switch left 190 mV across the output switch. A clamp from each virtual ground to vcm was rejected on paper, because vcm comes from a 40 kOhm divider and a latched output would pull it down with it.

## Fix

The reset gate now sits at the virtual ground and reaches the output through ten R_u in series (100 kOhm, five times R_in in int1). The virtual ground is then held mainly by the sensor through R_in, so it cannot follow a collapsed output, and the common-mode loop gain through the reset falls below 0.2. With the reset closed each integrator is a lossy integrator with a DC gain of R_leak/R_in and a time constant of about 0.4 us, so the loop keeps running as a damped modulator during the search, and it is already in its normal state when the reset opens at eoc. The gate is shrunk to 0.42 um, because the leak string sets the current.

The supply-dip case is the dip bench (benches/dip.sp), kept as the project's own row reset_dip at ss_cold, where the reset latched before its fix: the integrators must be back within 50 mV of their common mode within 4 us of the supply's return, with the reset still closed. The deck prints no figure when they are still away at the end, so a latched pair fails the row. Scratch runs of the same deck on the schematic before the layout gave 1.39 us at ss_cold, 0.60 us at tt and 0.47 us at ff_hot for the dip to 0.3 V, and 0.72 us at ss_cold for a dip to 0 V. The power-up case that latched before (lf_reset high from the ramp, DAC held) now ends with the virtual grounds at 0.83 V at ss_cold. The clean-clone CI run of commit 783f93e, with int1 extracted, gave 1.21 us at ss_cold.

The controller still closes the reset one clock after rst_n and no longer needs to.
