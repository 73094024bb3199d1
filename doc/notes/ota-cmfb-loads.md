# Common-mode feedback had no control

In the second opamp run at ss_cold the outputs sat at 1.06 V with vcm at 0.81 V. The first-stage loads were split into a half on the sensing diode and a half on the reference diode of the common-mode amplifier. Because the two diode currents always sum to the amplifier tail, the total load current was constant and the loop had no gain. The controlled part of the load now mirrors only the sensing diode, and the fixed part comes from a separate reference diode.
