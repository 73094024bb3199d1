# Layout of the first integrator (int1)

int1 is drawn in Magic by the script layout/int1.tcl, which places every device from the kit's own generators (nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt, res_high_po_1p41 and cap_mim_m3_1) and writes out each wire. `make layout` runs it in batch and writes build/layout/int1.gds, and `make all` includes it. The oscillator instantiates int1, so its integrator is the same layout.

![int1 layout](../int1_layout.png)

The picture is made from the GDS with `$PYTHON_EXE layout/int1_png.py build/layout/int1.gds doc/int1_layout.png`.

## Floorplan

The cell is 209 um wide and 218 um high. From the bottom up it holds:

| Region | Contents |
|---|---|
| output buses | outn, outp and vss on metal4, fed by the bank columns |
| bank | 128 MIM units of 6.45 x 6.45 um in 16 columns of 8, inside a ring of 52 dummy units |
| plate buses | one metal2 bus for each plate, vg, vcm and output net |
| switches | the five transmission gates and plate clamps of each side, the two reset switches and the six code inverters, nfets below and pfets above a channel of gate trunks |
| opamp | one nfet row and one pfet row with a channel of metal2 trunks between them |
| passives | the sense bypass capacitors, the sense strings, the nulling resistors, the Miller capacitors and the input resistors |

The supplies and the output outn come down the left side on metal5, and outp down the right side. Horizontal wires are on metal2, short verticals on metal3 and long verticals on metal4. The script checks its own metal3 verticals and metal4 drops for clashes between nets and stops on any it finds.

## Matching

The columns of the bank alternate between the two sides in the order p n p n p n p n n p n p n p n p, so both sides share the centroid of the array. Each side fills its eight columns with the same pattern, and the pattern is point-symmetric about the centre of the array, except for the single unit of group 0 and the two spare positions. The spare positions hold units with both plates on the output, which the LVS drops. In each side the fixed units take four columns, group 4 two columns, and groups 3, 2, 1 and 0 share the two middle columns.

| Group | Units a side | Columns |
|---|---|---|
| fixed | 31 | c0, c2, c5 (from row 1), c7 |
| 4 | 16 | c1, c6 |
| 3 | 8 | c3 rows 0 to 3, c4 rows 4 to 7 |
| 2 | 4 | c3 rows 6 and 7, c4 rows 0 and 1 |
| 1 | 2 | c3 row 5, c4 row 2 |
| 0 | 1 | c3 row 4 |

Every column keeps its bottom plates on one continuous metal3 strip, which is the low-impedance output. The top plates of a column form bands of one net, and each band leaves on a metal4 track in the gap left of its column, the lowest band on the farthest track, so no track crosses another. The ring of dummies has its top and bottom rows on the output of their column and its side columns on vss.

The input resistors are one row of 18 units: 16 active units in the order p n n p repeated four times, with a dummy tied to vss at each end. Each side has two strings of four units in parallel. The nulling resistors (eight units a side in parallel) use a row of the same size and order. The sense strings (eight units a side in series) are not interleaved. outp's string takes the left half of its row and outn's the right half, mirrored, so that both meet at cms in the middle, because interleaving them cost the common-mode loop about half a degree at ff_hot.

In the opamp every matched pair is split in halves and placed A B B A: the input pair, the cascodes, the second-stage sinks, the second-stage pfets and the first-stage loads. The tail is split in two halves around the diode of the bias mirror. Every transistor has the generator's guard ring, tied to vss for nfets and to vdd for pfets.

## Ports and probes

Every port of int1 is labelled on metal in the top cell with the schematic's name. The opamp's sense node is labelled x1_cms in the top cell. signoff maps the probe xint1.x1.cms of a deck to this net of the extraction, so the stability testbench runs unchanged.

## Results

All figures below are from the extraction of int1 with capacitance only, in the run `signoff run signoff/int1.toml` unless stated.

| Figure | Result |
|---|---|
| DRC, Magic full rules and the KLayout deck | 0 errors |
| LVS | match |
| Area (int1.area_um2) | 45621 um2 |
| opamp.ugb_mhz at ss_cold, code 14 | 103.7 MHz (limit 64) |
| gain_db at ss_cold | 65.8 dB |
| planted fault tests/faults/bank_column_on_vss.patch | caught by LVS |
| verdict | SIGNOFF PASS |

The opamp testbench loads int1 with int2's input resistor into a held virtual ground and 30 fF of dac output capacitance on each virtual ground, and holds the operating point with the same DC servo as the in-situ opamp testbench.

In the modulator configuration every testbench simulates this extraction. The in-situ opamp testbench (`signoff sim signoff/modulator.toml opamp --corner ss_cold`) then gave 95.3 MHz at ss_cold. The stability testbench gave these phase margins for int1, on the extraction and, in a run with `--schematic`, on the schematic:

| Loop of int1 | tt, extracted | ff_hot, extracted | ff_hot, schematic | Limit |
|---|---|---|---|---|
| differential | 69.8 deg | 63.1 deg | 73.4 deg | 50 deg |
| common mode | 49.2 deg | 47.2 deg | 53.0 deg | 45 deg |

The layout costs about 10 degrees of the differential margin and 6 degrees of the common-mode margin at ff_hot (see the design note on that margin).

## Parasitics to know about

The extraction adds about 4.2 fF between the plates of every 6.45 um unit, because Magic counts the metal4 to metal3 overlap through the MIM as well. With the wiring, the fixed bank gains 172 fF (6.4%) and group 4 gains 87 fF in parallel with its units. The groups gain between 5.9% (group 0) and 6.4% (fixed units), and the oscillator uses the same extraction, so the calibration takes most of this up. It does move the RC product before calibration.

## Changing the layout

The sizes of the reset switches are set once, in reset_nmos and reset_pmos at the top of the switch section of the script. After any change, run `make layout` and then `signoff extract signoff/int1.toml int1`, which matches the layout in a few seconds, before the whole `signoff run signoff/int1.toml`. The script stops with a message when two nets would clash, and when a bank group does not hold its number of units.
