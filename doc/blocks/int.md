# Integrators (int1, int2)

Each integrator is one ota with a resistor on each input and a 5-bit MIM bank in each feedback path. Because vgp drives the ota's inp, the bank from vgp closes on outn (and the bank from vgn on outp), so d(V(outp) - V(outn))/dt has the same sign as V(inp) - V(inn).

The bank on each side holds 31 fixed C_u and groups of 1, 2, 4, 8 and 16 C_u. Each group is switched on the virtual-ground side by a transmission gate of nfet_01v8_lvt and pfet_01v8_lvt, and a small lvt gate ties its free plate to vcm when it is off. The gate widths scale with the group (2 um nfet and 4 um pfet per unit), so R_on C is the same in every group. The worst case is ss_cold with the virtual ground at 0.86 V, where a group has about 0.55 ns. At tt it is below 0.1 ns. The cell makes the complements of c0 to c4 and lf_reset with minimum inverters.

lf_reset closes a small lvt transmission gate (0.42 um) at each virtual ground, which reaches the output through ten R_u in series (100 kOhm). With the reset closed the integrator is lossy, with a DC gain of R_leak/R_in and a time constant near 0.4 us, and its virtual ground stays with the sensor instead of following the output, so the reset cannot latch (see the note on outputs latched low with lf_reset high).

| Cell | Input resistor per side | Between virtual ground and bank |
|---|---|---|
| int1 | 8 R_u, two strings of four in parallel (20 kOhm) | nothing |
| int2 | 3 R_u in series (30 kOhm) | R_z = R_u/2 + R_u/10 = 6.0 kOhm |

In int2, R_z runs from the virtual ground to the node bk, and the whole bank (fixed units and switched groups) hangs between bk and the output. The switches close on bk, so a unit that is switched off ties its free plate to vcm and loads only the output. R_z therefore carries exactly the input current and sets the loop-delay term k0 at every code.

## Loop coefficients

The DAC switches half a period after the sampling edge plus its own delay, and each integrator adds about 1/w_u. The delay from the clock pin to the zero crossing of the I1 current, through the comparator's clock buffer, was 0.60 ns at tt, 0.92 ns at ss_cold and 0.50 ns at ff_hot (scratch deck of the bias, comparator and DAC, schematic netlists). With 1/w_u of 1.49, 1.58 and 1.35 ns, the excess delay is 2.1 ns at tt, 2.5 ns at ss_cold and 1.85 ns at ff_hot. For an NRZ pulse that starts at a fraction a of the period, impulse-invariant mapping of NTF(z) = (1 - z^-1)^2 gives B/A = 1.5 + a and k0/A = 2 - (1 - a)^2/2 - B(1 - a), so a = 0.567 at tt asks for B/A = 2.067 and k0/A = 1.011.

With p = R_z C2/T and q = (I2/I1) R2 C1/T, B/A = p + q and k0/A = p q. The DAC keeps I2 = 4/11 I1, because its devices are the bias cell's units, which gives q = 1.359 at the nominal 44.7 units. R_z = 6.0 kOhm gives p = 0.748, so B/A = 2.106 (+1.9%) and k0/A = 1.016 (+0.5%) at tt. At the ss_cold delay the targets are 2.08 and 1.04, and at ff_hot 2.06 and 1.00. Both p and q are ratios of calibrated RC products to T, so they hold at every corner after calibration.

Both cells use the port order vdd vss inp inn vgp vgn outp outn vcm ib c0 c1 c2 c3 c4 lf_reset.

## Results

| Figure | Run | ss_cold | tt | ff_hot |
|---|---|---|---|---|
| pm_dm_deg, int1 | stability | 93.8 | 80.8 | 72.6 |
| pm_dm_deg, int2 | stability | 60.1 | 57.9 | 53.6 |
| pm_cm_deg, int1 | stability | 66.0 | 54.5 | 52.9 |
| pm_cm_deg, int2 | stability | 69.9 | 63.6 | 61.1 |
| psrr_db, nominal | psrr | 225 | 257 | 267 |
| psrr_db, 20 mismatch samples | psrr | | 72.4 to 95.7 (19 of 20) | |

The effective time constants were taken from the slope of the step response at tt and code 14, with lf_reset low. int1 gives 79.8 ns against 78.4 ns for R_in C, which matches the expected 1/w_u of about 1.5 ns. int2 gives 115.2 ns against 117.6 ns.

## Testbenches

Every .ac testbench holds int1 and int2 at their operating points with a DC servo. It integrates the differential output and returns equal and opposite currents into vgp and vgn, so the common mode is left to the circuit. The figures are printed only when each differential output is within 50 mV of zero, and, in the opamp and psrr testbenches, when the int1 virtual-ground common mode is within 5 mV of the sensor common mode.

The stability testbench finds each loop gain by double injection. It injects a test current at the amplifier input node and then at the output node of the loop, and it computes the return ratio of the forward path from the 2 x 2 admittance matrix. This is exact when the reverse path between the two nodes is the passive feedback network, which holds for both the differential loop (vg and out) and the common-mode loop (the ota's sense node cms and the output common mode). A break test on an earlier sizing at ss_cold, with the loop opened at the gate of the common-mode amplifier, gave the same curve. Note that the common-mode probe uses the inner net xint1.x1.cms, so it must be kept as a labelled net when the block is drawn.
