# Bias generator

The bias cell turns the 0.5 V reference into I_ref = vref / (4 R_u) = 12.5 uA and hands copies of it to every analog block. An amplifier forces vref across four R_u units in series (node x) by driving the gate of a PMOS source and cascode that feed the string. That gate (g) is the mirror gate for every current the cell gives out, so all currents track 1/R_u and the DAC full scale follows vref at every corner.

The loop amplifier is a symmetrical OTA with a pfet_01v8_lvt input pair in its own well, because the 0.5 V input common mode rules out NMOS inputs and a simple five-transistor stage cannot swing its output up to the 1.45 V gate level of ff_hot. Its tail is a 4/11 copy of the unit source, so the loop is self-biased. A start-up inverter senses the NMOS cascode gate and, while that node is low, pulls the loop gate and the PMOS cascode gate down. Once the loop runs, the inverter output sits within 2 mV of vss.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vref | input | 0.5 V reference |
| rst_n | input | low closes the fast-settle bypass of the four gate filters |
| osc_en | input | high routes ib_osc and ib_relax to their pins |
| vcm | output | vdd/2 from 8 + 8 R_u, split-decoupled to both rails |
| ib_ota1, ib_ota2, ib_osc, ib_relax | output | 12.5 uA sourced into a diode-connected nfet_01v8 at 0.4 to 0.8 V |
| vbp, vbpc, vbn, vbnc | output | filtered gate voltages for the DAC sources, cascodes, sinks and cascodes |

## DAC unit devices

The gate voltages are meant for the following unit devices, which the cell uses as its own references. A DAC source or sink that carries I1 must use exactly this geometry, and I2 uses the same finger width and length with fewer fingers.

| Device | Model | W / L (um) | Fingers | Gate | Current |
|---|---|---|---|---|---|
| PMOS source | pfet_01v8_lvt | 22 / 2 | 11 | vbp | 12.5 uA |
| PMOS cascode | pfet_01v8_lvt | 22 / 0.5 | 11 | vbpc | 12.5 uA |
| NMOS sink | nfet_01v8 | 22 / 2 | 22 | vbn | 12.5 uA |
| NMOS cascode | nfet_01v8 | 22 / 0.5 | 22 | vbnc | 12.5 uA |
| I2 PMOS source and cascode | pfet_01v8_lvt | 8 / 2 and 8 / 0.5 | 4 | vbp, vbpc | 4/11 I1 |
| I2 NMOS sink and cascode | nfet_01v8 | 8 / 2 and 8 / 0.5 | 8 | vbn, vbnc | 4/11 I1 |

The cascode gates sit I_ref x 2 R_u = vref/2 = 0.25 V beyond a replica of the unit device, so the source or sink below each cascode keeps about 0.25 V across it at every corner. The NMOS gate reference is a wide-swing diode (sink under a cascode, gate tied to the cascode drain), so the reference sink runs at the same drain voltage as the DAC sinks.

## Filters and reset

Each gate voltage leaves the cell through 40 R_u in series (400 kOhm) into a 10-unit 25 x 25 um MIM capacitor referred to the rail of its mirror (vdd for vbp and vbpc, vss for vbn and vbnc). The corner is 31.5 kHz at tt, 25.5 kHz at ss_cold and 40.1 kHz at ff_hot. While rst_n is low a transmission gate bypasses each resistor string, so the capacitors charge straight from the reference branches. Opening the bypass moves the outputs by far less than 1%.

ib_osc and ib_relax are steered, not switched off. While osc_en is low their current flows into a dummy diode-connected nfet_01v8, so the mirror keeps running and the loop gate sees no step when the oscillator is enabled.

## Results

Figures are from the schematic netlist, with a 1 us supply ramp from 0 V, rst_n and osc_en released at 10 us, each current output into a W/L = 3/1 diode and 0.5 to 1 pF on each gate output (scratch deck bias_tran.sp). Settling is the last time any output leaves 1% of its final value, counted from the start of the ramp and before the osc_en step.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| I_ref and ib_ota1 (uA) | 12.51 | 11.38 | 14.15 |
| vbp / vbpc (V) | 1.114 / 0.841 | 0.761 / 0.501 | 1.446 / 1.163 |
| vbn / vbnc (V) | 0.648 / 0.906 | 0.702 / 0.957 | 0.606 / 0.866 |
| vcm (V) | 0.900 | 0.810 | 0.990 |
| Every output settled (us) | 2.55 | 4.11 | 2.32 |
| ib_ota1 step when osc_en rises (%) | 0.30 | 0.84 | 0.11 |
| Supply current, outputs included (uA) | 122 | 109 | 140 |
| Loop phase margin, rst_n high (deg) | 87.6 | 86.1 | 90.1 |
| Loop phase margin, rst_n low (deg) | 111.3 | 94.5 | 97.8 |
| Unity-gain frequency, rst_n high (MHz) | 2.5 | 3.3 | 1.7 |

I_ref follows 1/R_u by design (res high at ss_cold, low at ff_hot). The phase margin comes from the stability section described below, and a scratch copy of the cell with the loop broken at the amplifier input gave 87.5, 86.0 and 89.6 degrees.

## Stability section

The loop closes inside the cell, so you cannot break it from a bench. The section drives vref with an AC source and reads the internal node x (instance name xbias_pm, so the node is xbias_pm.x). Because vref and x drive the two gates of the same input pair, the loop gain is T = H / (1 - H) with H = x / vref. The section measures both rst_n states and prints the lower margin as pm_cm_deg, and prints nothing when x is more than 5 mV from vref.
