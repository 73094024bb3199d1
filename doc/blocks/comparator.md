# Quantizer and clock buffer

The comparator cell contains the clock buffer, a StrongARM latch, a NOR SR latch and an output buffer. The raw clock from the pin goes through one inverter and then two parallel stages. One, an inverter, gives clkb, the buffered clock of the same polarity for the DAC latch and the calibration logic. The other drives only the StrongARM, so a load on clkb does not slow the quantizer. It is a NOR of the inverted clock and the inverted enable, so while en is low the StrongARM stays in reset, q holds its last decision and the DAC does not switch. Its series pfets are twice the width of the former inverter's, so the StrongARM's clock rises as fast as before.

The StrongARM evaluates while the clock is high and resets both outputs to vdd while it is low. The input pair is nfet_01v8_lvt (W/L = 8/0.25 in 4 fingers, one instance a side), which keeps the pair conducting at a common mode of vdd/2 at ss_cold. The cross-coupled PMOS and the reset devices are pfet_01v8_lvt, because the plain PMOS threshold leaves almost no overdrive at 1.62 V and -40 C. Inverters on the two outputs feed a NOR SR latch, which holds q through the reset phase, and q is buffered from the latch with a matching dummy on the other side.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | int2 outputs, common mode near vdd/2 |
| clk | input | raw clock from the pin |
| clkb | output | buffered clock, same polarity |
| q | output | 1 when inp > inn at the rising edge, held until the next decision |
| en | input | quantizer enable (q_en of the calibration controller), high to decide on every rising edge |

## Results

The figures come from a transient with the clock through 50 Ohm and 200 ps edges, the input at vdd/2 with 1 mV differential alternating in sign every cycle through 100 Ohm, and the real bias and DAC cells as the load of q and clkb (scratch deck cmp_tran.sp, schematic netlists). The decision time runs from the rising clock at half vdd until q is right and stays right.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| q valid after the rising clock, 1 mV input (ns) | 0.62 | 0.88 | 0.48 |
| clk to clkb delay, rising / falling (ps) | 180 / 200 | 260 / 260 | 160 / 160 |

These figures are of the comparator before the enable was added. Every decision was right at all three corners. The input-referred offset was not simulated. The input pair has 2 um2 of gate area a side, which you should expect to give a sigma of a few mV.
