# int2 phase margin and R_z

The first stability run at ss_cold gave 52.6 degrees for the int2 differential loop against 87 degrees for int1. Above 1/(2 pi R_z C2), about 8 MHz, the feedback through R_z meets the capacitance on vg2 and adds a pole near 1/(2 pi R_z C_vg), about 90 MHz for 350 fF. The input pair was narrowed from 200 um to 120 um, which raised int2 to 60.1 degrees at ss_cold and still meets the input headroom. At code 14 the margin at ff_hot was 53.6 degrees. More margin would need less capacitance on vg2, or a small capacitor across R_z, which would add about R_z times its value to the loop delay of the k0 path.

The stability testbench now runs at codes 0 and 31, the ends of the bank, instead of code 14. The int2 margin falls as the bank grows, to 53.7 degrees at ss_cold, 41.1 degrees at tt and 36.1 degrees at ff_hot at code 31, while int1 keeps 66.7 degrees or more. At tt the int2 crossing moves from 35.8 MHz at code 0 to 54.9 MHz at code 31. With the full bank, 1/(2 pi R_z C2) falls to about 6 MHz, so the loop sees R_z instead of the bank over more of the band below the crossing and crosses closer to the R_z pole. The row stays missed until int2 is re-solved. Moving R_z between the virtual ground and the bank still leaves it in series with the feedback path, so the new int2 must be checked at code 31 at every corner.

With R_z moved between the virtual ground and the bank and raised to 6.0 kOhm, the int2 margin improved but still missed: 56.0 and 49.2 degrees at tt (codes 0 and 31), 48.8 and 43.0 degrees at ff_hot, and 63.6 and 59.5 degrees at ss_cold. The larger R_z moves its pole with the capacitance on vg2 down to about 75 MHz, close to the crossing of 60 to 74 MHz.

A MIM capacitor C_z of 12 x 12 um (about 0.3 pF) across each R_z now cancels most of that pole. Scratch runs at ff_hot with ideal capacitors of 100, 200 and 300 fF gave 49.8, 55.4 and 59.7 degrees at code 31, and the stability bench with the drawn MIM gives 67.0 degrees at tt, 81.3 at ss_cold and 58.0 at ff_hot at code 31, and 69.9, 83.8 and 59.7 at code 0 (schematic). C_z low-passes the R_z path with R_z C_z of about 1.8 ns, but the NRZ pulse through that path has settled long before the next sampling instant, so k0 is not moved, and the ramp that int1 feeds through R_z is delayed by only 0.06 T.
