# Common-mode output buffer (vcmbuf)

The buffer copies the bias cell's vcm, the res_high_po divider of vdd, to a pin from which the sensor takes its common mode. The divider node has 40 kOhm of source resistance and sets the reference of every common-mode loop, so the sensor must never load it. The buffer is a unity-gain two-stage amplifier with a class AB output, and it runs whenever the bias cell runs, through the reset and the calibration as well.

The input pair is nfet_01v8_lvt. At ss_cold the input sits at 0.81 V with a 1.62 V supply, where a pfet_01v8_lvt pair would need about 0.75 V of V_sg and leave its tail source under 0.1 V. The lvt nfet pair, weakly inverted at 1.1 uA a side, leaves 0.27 V on its tail. Cascodes on the pair lift the first-stage gain. Their gate comes from a diode that sits on the tail node, so it follows the input and keeps 0.18 to 0.26 V across each input device. The pfet mirror and sources are W/L = 4, because at ff_hot the PMOS output gate (pgate) sits only 0.38 to 0.44 V under vdd and a longer, narrower load leaves saturation there.

The first stage drives pgate directly and the NMOS output gate (ngate) through a floating pair (MFP and MFN). Their gates come from two stacks of diodes, each a copy of one floating device over a quarter of one output device, so the output devices carry 10 uA (ss_cold) to 23 uA (ff_hot) at no load, and either of them can carry over 120 uA while the other backs off. The loop is compensated by two Miller capacitors, six MIM units to pgate and four to ngate, each through one R_u. It crosses unity at 0.24 to 0.37 MHz.

The bias current is a 2/11 copy of the DAC's unit source, taken from vbp and vbpc with the unit's finger width and length, as the description of the bias cell allows for any copy of I_ref. A new mirror leg in the bias cell would have given the same current but added a port to it, and the bias cell is instantiated with its present ports by rcdsm and in 15 benches, scripts and plot decks. The buffer's gates load vbp and vbpc by about 0.1 pF against their 12.5 pF filters. A transient of the bias cell with and without the buffer on these nets, at tt over the supply ramp, gave the same vcm, vbp, vbpc, vbn, vbnc and ib_ota1 to seven digits and the same settling of vbp and vbpc within 2 ns (scratch deck, schematic).

The sense input is a port, so a testbench can break the loop at a gate. Tie it to out in the top cell, or at the pad for a Kelvin connection.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| ref | input | the bias cell's vcm (the top cell's vcm_ref) |
| sense | input | inverting input, tied to out |
| out | output | the common-mode pin |
| vbp, vbpc | input | DAC source and cascode gates from the bias cell |

## Load

The buffer is built for the following load on the pin.

| Load | Value |
|---|---|
| The modulator's input | the sensor's two 500 Ohm sources into int1's 20 kOhm input resistors; the common-mode current that returns through the pin is the DAC's source-to-sink mismatch, -0.23 to +0.03 uA in the vcm bench |
| DC sensor current | up to 100 uA out of or into the pin, which covers a resistive load of 10 kOhm or more from the pin to either rail, such as a bridge's midpoint or a reference input |
| Capacitance | 0 to 100 pF, without an external decoupling capacitor |

The phase margin falls as the capacitance grows. A sweep at no load gave 48.7 degrees at 200 pF, 41.3 at 300 pF and 10.6 at 10 nF at ss_cold (scratch deck, schematic), so do not decouple the pin.

## Results

The figures come from `signoff sim signoff/modulator.toml vcm --corner CORNER` at each corner and `signoff sim signoff/modulator.toml vcm_offset --corner tt` with its 10 mismatch samples, on commit 4a68a79 (int1 extracted, bias, vcmbuf and dac schematic). The pin's error is taken against vdd/2. The load steps go from no load to 100 uA out of the pin, and from there to 100 uA into it, with 10 ns edges.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Pin error at no load (mV) | -1.36 | -0.44 | -2.11 |
| Pin error at 100 uA out of the pin / into it (mV) | -2.28 / -0.78 | -1.39 / +0.33 | -3.26 / -1.33 |
| Pin error after the supply ramp (mV) | -1.36 | -0.44 | -2.11 |
| Output resistance at 1 Hz, no load / 100 uA out / 100 uA in (Ohm) | 14.2 / 5.7 / 2.7 | 22.5 / 6.1 / 2.8 | 18.5 / 6.4 / 3.1 |
| Phase margin at 0 pF, lowest of the three loads (deg) | 84.3 | 86.0 | 82.3 |
| Phase margin at 100 pF, lowest of the three loads (deg) | 66.0 | 62.7 | 63.3 |
| Settled within 5 mV after the start of the supply ramp, 100 pF / 0 pF (us) | 3.21 / 3.41 | 4.15 / 4.20 | 3.45 / 3.13 |
| Settled within 5 mV after the 100 uA step / the 200 uA step, 100 pF (us) | 1.86 / 2.19 | 2.07 / 2.70 | 1.58 / 1.85 |
| Peak excursion in the 100 uA step / the 200 uA step, 100 pF (mV) | 110 / 194 | 106 / 205 | 113 / 203 |
| Peak excursion in the 100 uA step / the 200 uA step, 0 pF (mV) | 150 / 199 | 140 / 206 | 156 / 210 |
| Supply current at no load, bias copy included (uA) | 34.2 | 23.8 | 41.0 |

Under mismatch at tt the pin lay -2.08 mV from vdd/2 on average with a sigma of 1.38 mV, so its 3-sigma range is -6.23 to +2.07 mV. The divider's own share had a sigma of 0.45 mV. The internal vcm moved by less than 1 uV when the pin's load changed by 100 uA either way.

The same bench at the six crossed corners of `make crossed` (a scratch copy of their configuration with the vcm bench, same netlists) kept the pin within -3.74 to +0.48 mV, the output resistance at or below 26.3 Ohm, the phase margin at or above 55.2 degrees (ss, -40 C, 1.62 V, low passives, 100 pF) and every settling time at or below 4.4 us.

## Testbenches

The vcm bench places the bias cell and the buffer as the top cell will, with the sensor's 500 Ohm sources from the pin into int1 at code 14. int1's reset is closed and the DAC holds its bit, as before calibration, and the DAC's I2 outputs return to an ideal vdd/2 because int2 is left out. For each load it prints the pin's error, the output resistance from a 1 Hz current into the pin, and the phase margin at 0 and 100 pF from a series source at the sense input, which is exact because that input is a gate. A transient then ramps the supply over 1 us, releases rst_n 10 us later and steps the sensor current, once with 100 pF and once with none. One corner takes about 23 s of CPU.

The vcm_offset bench holds the same circuit at its operating point and prints the pin's error at no load once a run, because a mismatch statistic takes one value a sample. It echoes the loaded values beside it. One sample takes about 4 s of CPU.
