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

The calibration sets about code 4 at ss_cold and saturates near code 31 at ff_hot, so the stability and opamp testbenches hold the bank at codes 0 and 31, the two ends of its range. The figures below come from one run of `signoff sim signoff/modulator.toml opamp stability startup --corner CORNER` at each corner on 2026-12-20. int1 is its extraction (build/extracted/int1_merged.spice), and int2, the dac, the comparator and the bias cell are schematics with junction areas and estimated wire loads. The opamp rows are specified at ss_cold only. The psrr figures are the earlier schematic runs of the first cut; CI runs the psrr bench on the extraction, and the README's results table carries its figure.

| Figure | Run | Code | ss_cold | tt | ff_hot |
|---|---|---|---|---|---|
| pm_dm_deg, int1 | stability | 0 | 77.1 | 69.3 | 61.3 |
| pm_dm_deg, int1 | stability | 31 | 73.0 | 60.8 | 53.2 |
| pm_dm_deg, int2 | stability | 0 | 79.0 | 66.6 | 56.9 |
| pm_dm_deg, int2 | stability | 31 | 75.6 | 62.6 | 54.0 |
| pm_cm_deg, int1 | stability | 0 | 57.6 | 48.9 | 49.7 |
| pm_cm_deg, int1 | stability | 31 | 67.5 | 71.2 | 71.7 |
| pm_cm_deg, int2 | stability | 0 | 63.9 | 52.8 | 53.0 |
| pm_cm_deg, int2 | stability | 31 | 75.9 | 76.4 | 76.3 |
| gain_db, int1 | opamp | 0 | 67.7 | 66.0 | 57.4 |
| gain_db, int1 | opamp | 31 | 67.5 | 65.9 | 57.4 |
| ugb_mhz, int1 | opamp | 0 | 97.3 | 102.6 | 113.7 |
| ugb_mhz, int1 | opamp | 31 | 97.5 | 107.0 | 116.9 |
| psrr_db, nominal, first cut | psrr, schematic | 14 | 225 | 257 | 267 |
| psrr_db, 20 mismatch samples, first cut | psrr, schematic | 14 | | 72.4 to 95.7 (19 of 20) | |

The unity-gain frequencies of the same loops, in MHz, are printed by the stability runs beside each margin.

| Loop | Code | ss_cold | tt | ff_hot |
|---|---|---|---|---|
| int1 differential | 0 | 84.6 | 68.3 | 65.8 |
| int1 differential | 31 | 87.7 | 78.1 | 79.1 |
| int2 differential | 0 | 61.6 | 56.7 | 58.5 |
| int2 differential | 31 | 63.6 | 64.1 | 68.6 |
| int1 common-mode | 0 | 4.44 | 4.47 | 4.9 |
| int1 common-mode | 31 | 5.57 | 5.98 | 6.36 |
| int2 common-mode | 0 | 4.16 | 4.35 | 4.78 |
| int2 common-mode | 31 | 5.42 | 5.92 | 6.31 |

Every loop meets its row at the three corners. The lowest differential margins are at code 31 and ff_hot, 53.2 degrees for int1 and 54.0 degrees for int2, and the lowest common-mode margin is int1's at code 0 and tt, 48.9 degrees against 45. int1's gain at ff_hot (57.4 dB) lies below the 60 dB that the specification sets at ss_cold and 1.62 V only.

The effective time constants were taken from the slope of the step response at tt and code 14, with lf_reset low. int1 gives 79.8 ns against 78.4 ns for R_in C, which matches the expected 1/w_u of about 1.5 ns. int2 gives 115.2 ns against 117.6 ns.

## Testbenches

Every .ac testbench holds int1 and int2 at their operating points with a DC servo. It integrates the differential output and returns equal and opposite currents into vgp and vgn, so the common mode is left to the circuit. The figures are printed only when each differential output is within 50 mV of zero, and, in the opamp and psrr testbenches, when the int1 virtual-ground common mode is within 5 mV of the sensor common mode.

The stability testbench runs at codes 0 and 31. For each code it sets the five code sources, checks the operating point, and then measures the differential and common-mode loops of int1 and int2 with the same block of control code. It finds each loop gain by double injection. It injects a test current at the amplifier input node and then at the output node of the loop, and it computes the return ratio of the forward path from the 2 x 2 admittance matrix. This is exact when the reverse path between the two nodes is the passive feedback network, which holds for both the differential loop (vg and out) and the common-mode loop (the ota's sense node cms and the output common mode). A break test on an earlier sizing at ss_cold, with the loop opened at the gate of the common-mode amplifier, gave the same curve. Note that the common-mode probe uses the inner net xint1.x1.cms. The drawn int1 labels that net x1_cms in its top cell, and signoff maps the probe to it on the extraction. The deck writes out the probe of each stage in full, because signoff does not map a name that the deck builds from a variable. The loop sweeps start at 10 kHz, because every last unity crossing lies above 6 MHz. The bias loop runs once after both codes, because it sits in its own copy of the bias cell, which the code does not reach.

The opamp testbench also runs at codes 0 and 31 and prints gain_db and ugb_mhz for each code. Both figures are read at fixed frequencies (100 Hz and 10 MHz), so its sweep uses 10 points per decade.

One stability run takes 50 to 70 s of CPU time, depending on the load of the machine, and one opamp run about 13 s.

The tracking testbench (benches/tracking.sp) compares two int1 instances at code 14, wired as the loop's int1 (its load is the input resistors of int2) and as the oscillator's copy (its load is a disabled relax), each on its own output of one bias cell. Both are stepped from one source through 500 Ohm, to +0.2 V differential and then to -0.2 V, and each time constant is the drive change over the change of slope, so the opamp offset drops out. A bench-only DC servo holds each differential output at its operating point. replica_error_pct is the copy's time constant against the loop's. The same testbench rides the relax ramp on the inner net xcopy.x1.cms, which the drawn int1 labels x1_cms.

| Figure | Run | Value |
|---|---|---|
| Time constant from the source, loop instance, no mismatch | tracking, tt | 81.84 ns |
| replica_error_pct, no mismatch | tracking, tt | -0.072% |
| replica_error_pct, 10 mismatch samples | tracking, tt | -0.066% mean, 0.123% sigma, -0.44% to +0.30% at three sigma |

The row replica_tracking holds the three-sigma range within 0.75%, the share of the RC budget left for it. Note that each bank group is one instance with m set to its unit count, so the kit draws one mismatch value for the whole group and the bank's share of this spread is overstated.

