# int2 phase margin and R_z

The first stability run at ss_cold gave 52.6 degrees for the int2 differential loop against 87 degrees for int1. Above 1/(2 pi R_z C2), about 8 MHz, the feedback through R_z meets the capacitance on vg2 and adds a pole near 1/(2 pi R_z C_vg), about 90 MHz for 350 fF. The input pair was narrowed from 200 um to 120 um, which raised int2 to 60.1 degrees at ss_cold and still meets the input headroom. The margin at ff_hot is 53.6 degrees. More margin would need less capacitance on vg2, or a small capacitor across R_z, which would add about R_z times its value to the loop delay of the k0 path.
