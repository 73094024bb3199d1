# Integrator opamp (ota)

The ota is a fully differential two-stage Miller opamp. An nfet_01v8_lvt input pair with lvt cascodes drives pfet_01v8_lvt loads, and each side has a pfet_01v8_lvt common-source second stage with an nfet current sink. Each Miller capacitor (26 x 26 um MIM) has a nulling resistor of eight R_u in parallel (1.25 kOhm), which places a left-half-plane zero near the second pole.

The output common mode is sensed by two strings of eight R_u (80 kOhm per side) with a 14 x 14 um MIM bypass across each string. An lvt pair compares the sensed level with vcm. Its diode sets a quarter of each first-stage load, and the other three quarters come from a fixed reference diode, so the loop gain and the capacitance on the control node stay low. The pair runs on one bias unit (12.5 uA), which keeps the common-mode crossing low enough to hold 45 degrees on the drawn int1 at code 0 (see the note on the common-mode margin of int1 after extraction). With half the design current in the controlled quarter, the output common mode sits 20 to 40 mV above vcm.

The cascode gate (vcas) sits one weak-inversion V_sg below vdd. It therefore tracks the second-stage gate, which keeps both the input pair and the cascode saturated from ss_cold to ff_hot.

## Ports

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | virtual grounds, common mode 0.76 to 1.04 V |
| outp, outn | output | outp rises when inp rises above inn |
| vcm | input | common-mode reference, gate only |
| ib | input | 12.5 uA sourced by the bias cell into a diode-connected nfet |

## Currents

Every nfet mirror uses the ib diode as its unit (four 5 x 0.5 um fingers for 12.5 uA).

| Branch | Current |
|---|---|
| ib diode | 12.5 uA |
| tail | 100 uA |
| second stage, each side | 150 uA |
| common-mode amplifier | 12.5 uA |
| cascode bias and load reference | 12.5 uA each |

The total at tt is about 456 uA.

## Results

All figures are from the schematic netlists with the integrator load of the opamp testbench (int1 at code 14, int2, dac, comparator and bias cell).

| Figure | ss_cold | tt | ff_hot |
|---|---|---|---|
| gain_db (opamp) | 67.7 | 65.9 | 57.3 |
| gain times frequency at 10 MHz (MHz) | 101 | 107 | 118 |
| ugb_mhz (opamp) | 407 | 329 | 267 |
| input pair V_gs plus tail V_dsat (V) | 0.604 + 0.048 | 0.549 + 0.063 | 0.504 + 0.077 |
| output common mode minus vcm (mV) | -39 | -42 | -43 |

Note that ugb_mhz reads higher than the gain-bandwidth of the amplifier, because above about 100 MHz the bank couples vg to the output directly. Use the gain times frequency at 10 MHz, which the opamp testbench also reports, as the amplifier's own unity-gain frequency.

The output common mode sits about 40 mV below vcm. The fixed loads and the tail do not share one mirror, so the common-mode amplifier must absorb a few uA of imbalance, and it has a low current gain to keep its phase margin. The output swing of 0.3 V per side has not been checked against gain yet.
