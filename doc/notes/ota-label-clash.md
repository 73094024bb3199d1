# Label clash in the hand-written schematic

After the cascodes were added, the opamp testbench showed the first stage at 0 V. The netlist had the gate of M7A on vss, because a resistor body pin landed on the same point as the gate label. Two labels at one point join their nets in xschem. The common-mode amplifier was moved, and every schematic is now checked for points that carry two different nets.
