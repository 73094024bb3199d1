# Feedback DAC

The DAC holds two bipolar current-steering cells, one for each integrator. Each cell has one cascoded PMOS source and one cascoded NMOS sink, both steered by a pair of switches. When the latched bit is 1 the sink pulls I from the p output and the source pushes I into the n output, and when it is 0 the roles swap. Because the same source and sink serve both outputs, the common-mode current into the virtual grounds is only the P-to-N mismatch of one cell.

The bit comes from a static transparent-low latch (transmission gates, passes q while clk is low), so the output updates on the falling clock edge, half a period after the quantizer decides. Two cross-coupled gate pairs drive the switches. A NOR pair drives the PMOS switches so their gates are never high together, and a NAND pair drives the NMOS switches so their gates are never low together. The NOR gates rise slowly and fall fast and the NAND gates do the opposite, so the crossing sits where each switch really turns off (near its source voltage plus a threshold), not at mid-rail. bs is the latched bit through a two-stage buffer sized for about 0.1 pF.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| q | input | quantizer decision |
| clk | input | buffered clock (clkb of the comparator) |
| vbp, vbpc, vbn, vbnc | input | gate voltages from the bias cell |
| o1p, o1n | output | I1 into int1's virtual grounds (sensor common mode, 0.76 to 1.04 V) |
| o2p, o2n | output | I2 into int2's virtual grounds (at vcm) |
| bs | output | latched bit for the pad |

## Devices

The I1 source, cascode, sink and cascode are exactly the bias cell's unit devices (see the bias generator note). The I2 devices keep the same finger width and length with 4/11 of the fingers, so I2 = 4/11 I1 = 4.55 uA at tt, 0.5% above the 4.52 uA target. The PMOS switches are pfet_01v8_lvt (W/L = 2/0.35 for I1, 1/0.35 for I2) and the NMOS switches nfet_01v8 (1/0.15 and 0.5/0.15).

## Results

Compliance figures come from the operating point with the latch transparent and both bit values (scratch deck dac_op.sp, schematic netlists of bias and dac). The margin is |V_DS| - |V_DSAT| as the model reports it. The o1 outputs are held at 0.76 V and 1.04 V, and o2 at the bias cell's vcm.

| Figure | tt, o1 at 0.9 V | ss_cold, o1 at 0.76 V | ss_cold, o1 at 1.04 V | ff_hot, o1 at 0.76 V | ff_hot, o1 at 1.04 V |
|---|---|---|---|---|---|
| I1 source / sink (uA) | 12.50 / 12.52 | 11.37 / 11.38 | 11.35 / 11.38 | 14.14 / 14.16 | 14.12 / 14.16 |
| I2 source / sink (uA) | 4.544 / 4.553 | 4.114 / 4.112 | 4.114 / 4.112 | 5.153 / 5.175 | 5.153 / 5.175 |
| Lowest margin, PMOS source or cascode (mV) | 185 | 185 | 86 | 180 | 177 |
| Lowest margin, NMOS sink or cascode (mV) | 130 | 143 | 143 | 116 | 118 |

Switching figures come from a transient with the clock through 50 Ohm and 200 ps edges, outputs held by voltage sources and bs loaded with 0.1 pF (scratch deck dac_tran.sp). The delay runs from the falling clock at half vdd to the zero crossing of the differential I1 current, and settling to the last point outside 1% of the full differential swing.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Delay to I1 zero crossing (ns) | 0.44 | 0.62 | 0.34 |
| Settled within 1% (ns) | 1.36 | 1.10 | 1.26 |
| Peak common-mode current at an edge (uA) | 41 | 11 | 77 |
| Delay to bs at half vdd (ns) | 0.56 | 0.89 | 0.41 |
| Mean common-mode current (nA) | -25 | -16 | -39 |

The common-mode spikes last about 100 ps and come from the switch gates coupling into the outputs. The two edges of a bit settle differently (0.7 ns rising, 1.36 ns falling at tt), which you should expect to see as a small even-order term in the system runs.
