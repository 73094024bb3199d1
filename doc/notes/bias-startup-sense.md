# Bias start-up stayed half on at ff_hot

After the NMOS unit was widened to 22 fingers, the ff_hot transient of the bias cell settled with x at 0.524 V instead of 0.5 V and the output currents 4.8% high. The start-up inverter sensed vbn, which is only 0.61 V at ff_hot with the wider sink, and its weak PMOS pull-up was not weak enough to lose against the NMOS at that gate voltage. Its output sat at 0.57 V and the pull-down on the loop gate stayed partly on.

The inverter now senses the NMOS cascode gate (0.87 V or more at every corner), its NMOS is stronger (W/L = 1/0.5) and its PMOS longer (W/L = 0.42/8). The inverter output is now 1.5 mV at ff_hot and x is 0.5026 V.
