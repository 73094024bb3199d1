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

The figures below are from one run of `signoff sim signoff/modulator.toml opamp --corner CORNER` at each corner on 2026-12-20, with the drawn int1 (its extraction) in situ: bank codes 0 and 31, int2, dac, comparator and bias cell as schematics. The specification sets gain and unity-gain bandwidth at ss_cold and 1.62 V only.

| Figure | Code | ss_cold | tt | ff_hot |
|---|---|---|---|---|
| gain_db (opamp) | 0 | 67.7 | 66.0 | 57.4 |
| gain_db (opamp) | 31 | 67.5 | 65.9 | 57.4 |
| ugb_mhz (opamp) | 0 | 97.3 | 102.6 | 113.7 |
| ugb_mhz (opamp) | 31 | 97.5 | 107.0 | 116.9 |

The opamp testbench reads ugb_mhz as the gain at 10 MHz times 10 MHz, the amplifier's own gain-bandwidth. The 0 dB crossing of v(out)/v(vg), which it also prints, lies several times higher, because above about 100 MHz the bank couples vg to the output directly.

