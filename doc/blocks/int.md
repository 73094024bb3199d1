# Integrators (int1, int2)

Each integrator is one ota with a resistor on each input and a 5-bit MIM bank in each feedback path. Because vgp drives the ota's inp, the bank from vgp closes on outn (and the bank from vgn on outp), so d(V(outp) - V(outn))/dt has the same sign as V(inp) - V(inn).

The bank on each side holds 31 fixed C_u and groups of 1, 2, 4, 8 and 16 C_u. Each group is switched on the virtual-ground side by a transmission gate of nfet_01v8_lvt and pfet_01v8_lvt, and a small lvt gate ties its free plate to vcm when it is off. The gate widths scale with the group (2 um nfet and 4 um pfet per unit), so R_on C is the same in every group. The worst case is ss_cold with the virtual ground at 0.86 V, where a group has about 0.55 ns. At tt it is below 0.1 ns. The cell makes the complements of c0 to c4 and lf_reset with minimum inverters.

lf_reset closes an lvt transmission gate (2 um) from each virtual ground to its output.

| Cell | Input resistor per side | Bank output side |
|---|---|---|
| int1 | 8 R_u, two strings of four in parallel (20 kOhm) | output |
| int2 | 3 R_u in series (30 kOhm) | R_z of two R_u in parallel (5 kOhm) to the output |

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

The tracking testbench (benches/tracking.sp) compares two int1 instances at code 14, wired as the loop's int1 (its load is the input resistors of int2) and as the oscillator's copy (its load is a disabled relax), each on its own output of one bias cell. Both are stepped from one source through 500 Ohm, to +0.2 V differential and then to -0.2 V, and each time constant is the drive change over the change of slope, so the opamp offset drops out. A bench-only DC servo holds each differential output at its operating point. replica_error_pct is the copy's time constant against the loop's. The same testbench rides the relax ramp on the inner net xcopy.x1.cms, so like the stability testbench it needs that net labelled in a drawn int1.

| Figure | Run | Value |
|---|---|---|
| Time constant from the source, loop instance, no mismatch | tracking, tt | 81.84 ns |
| replica_error_pct, no mismatch | tracking, tt | -0.072% |
| replica_error_pct, 10 mismatch samples | tracking, tt | -0.066% mean, 0.123% sigma, -0.44% to +0.30% at three sigma |

The row replica_tracking holds the three-sigma range within 0.75%, the share of the RC budget left for it. Note that each bank group is one instance with m set to its unit count, so the kit draws one mismatch value for the whole group and the bank's share of this spread is overstated.

