# Layout of the first integrator (int1)

int1 is drawn in Magic by the script layout/int1.tcl, which places every device from the kit's own generators (nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt, res_high_po_1p41 and cap_mim_m3_1) and writes out each wire. `make layout` runs it in batch and writes build/layout/int1.gds, and `make all` includes it. The oscillator instantiates int1, so its integrator is the same layout.

![int1 layout, 207.1 um by 217.8 um, with its regions labelled](../int1_layout.png)

The picture is made from the GDS with `python3 layout/int1_png.py build/layout/int1.gds doc/int1_layout.png`, which marks the bank, the switch rows, the opamp and each group of resistors and capacitors, and gives the cell's size (207.1 um by 217.8 um) in its title.

## Floorplan

The cell is 207 um wide and 218 um high. From the bottom up it holds:

| Region | Contents |
|---|---|
| output buses | outn, outp and vss on metal4, fed by the bank columns |
| bank | 128 MIM units of 6.45 x 6.45 um in 16 columns of 8, inside a ring of 52 dummy units, with the leak string of each reset beside it |
| plate buses | one metal2 bus for each plate, vg, vcm and output net |
| switches | the six code inverters, the reset switch of the p side, the five transmission gates and plate clamps of each side and the reset switch of the n side, nfets below and pfets above a channel of gate trunks |
| opamp | one nfet row and one pfet row with a channel of metal2 trunks between them |
| passives | the two sense bypass capacitors one above the other, the sense strings, the nulling resistors, the Miller capacitors and the input resistors |

The supplies and the output outn come down the left side on metal5, and outp down the right side. Horizontal wires are on metal2, short verticals on metal3 and long verticals on metal4. The script checks its own metal3 verticals and metal4 drops for clashes between nets and stops on any it finds.

Each reset switch sits at its virtual ground and reaches its leak string through a metal2 wire in a channel between the plate buses and the switch nfets. The p side's string (to outn) lies left of the bank and the n side's (to outp) right of it, both under the metal5 verticals, where they add no area. Each string is two rows of five units in series, from the reset at the top right unit to the bottom right unit, whose bottom pad lands on its output bus below the bank. With the reset open, only the small gate's junction loads the virtual ground, and the string hangs on the output. The strings need no matching, so they have no dummies. Their guard rings are tied to the vss bus below the bank.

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

The input resistors are one row of 18 units: 16 active units in the order p n n p repeated four times, with a dummy tied to vss at each end. Each side has two strings of four units in parallel. The nulling resistors (eight units a side in parallel) use a row of the same size and order. The sense strings (eight units a side in series) are not interleaved. outp's string takes the left half of its row and outn's the right half, mirrored, so that both meet at cms in the middle, because interleaving them cost the common-mode loop about half a degree at ff_hot. From there cms runs left on its track to the bottom plate strip of the bypass capacitor cbn, and one metal4 line continues down the strip of cbp below it to the common-mode amplifier. The top plate of cbp drops straight to outp, and that of cbn leaves on a jog to a drop left of the column to outn. In the extraction of the run under Results, cms carries 61 fF. Of this, 38 fF lies between the plates of the bypass capacitors (see Parasitics to know about) and 17 fF goes to vss, which is 4 fF more than with the 7 um capacitors and about what their larger bottom plates add.

In the opamp every matched pair is split in halves and placed A B B A: the input pair, the cascodes, the second-stage sinks, the second-stage pfets and the first-stage loads. The tail is split in two halves around the diode of the bias mirror. Every transistor has the generator's guard ring, tied to vss for nfets and to vdd for pfets.

## Ports and probes

Every port of int1 is labelled on metal in the top cell with the schematic's name. The opamp's sense node is labelled x1_cms in the top cell. signoff maps the probe xint1.x1.cms of a deck to this net of the extraction, but only where the deck writes that name out in full (see the design note on the common-mode probe lost on the drawn int1).

## Results

All figures below are from the extraction of int1 with capacitance only, in the run `signoff run signoff/int1.toml` of the layout with 14 x 14 um bypass capacitors and a four-finger M8, unless stated.

| Figure | Result |
|---|---|
| DRC, Magic full rules and the KLayout deck | 0 errors |
| LVS | match, 163 devices and 16 ports |
| Area (int1.area_um2) | 45110 um2 |
| opamp.ugb_mhz at ss_cold, code 14 | 103.1 MHz (limit 64) |
| gain_db at ss_cold | 65.7 dB |
| planted fault tests/faults/bank_column_on_vss.patch | caught by LVS |
| verdict | SIGNOFF PASS |

The opamp testbench loads int1 with int2's input resistor into a held virtual ground and 30 fF of dac output capacitance on each virtual ground, and holds the operating point with the same DC servo as the in-situ opamp testbench.

In the modulator configuration every testbench simulates this extraction. The in-situ opamp testbench (`signoff sim signoff/modulator.toml opamp --corner ss_cold`) gave 93.9 MHz and 67.7 dB at code 0, and 94.1 MHz and 67.5 dB at code 31. The stability testbench (`signoff sim signoff/modulator.toml stability --corner CORNER`, and with `--schematic` for the schematic columns) gave these phase margins for int1:

| Loop of int1 | Code | tt, extracted | tt, schematic | ff_hot, extracted | ff_hot, schematic | ss_cold, extracted | Limit |
|---|---|---|---|---|---|---|---|
| differential | 0 | 70.4 deg | 79.5 deg | 62.2 deg | 69.9 deg | 78.3 deg | 50 deg |
| differential | 31 | 62.0 deg | 72.0 deg | 54.4 deg | 63.3 deg | 74.2 deg | 50 deg |
| common mode | 0 | 48.3 deg | 52.2 deg | 49.0 deg | 53.0 deg | 57.4 deg | 45 deg |
| common mode | 31 | 71.6 deg | 74.4 deg | 72.1 deg | 75.1 deg | 67.8 deg | 45 deg |

Every loop of the modulator meets its row at the three corners in the same runs. These runs simulated Magic's extraction with the parallel fingers folded. The runs after the metal4 to metal3 overlap under the MIM plates was taken out of the simulated netlist are in the results of the block description of the integrators: there the lowest differential margin is int1's at code 31 and ff_hot (53.2 deg), and the lowest common-mode margin is int1's at code 0 and tt (48.9 deg).

The supply-dip testbench (`signoff sim signoff/modulator.toml dip --corner ss_cold`) brought the integrators back within 1.21 us with the drawn reset (limit 4 us), against 1.05 us with the previous bypass capacitors and tail.

The layout costs about 4 degrees of the common-mode margin at code 0 and 8 to 10 degrees of the differential margin. The design note on the common-mode margin of int1 after extraction gives the breakdown and the schematic change that restored the margin.

## Parasitics to know about

The extraction adds about 4.2 fF between the plates of every 6.45 um unit, because Magic counts the metal4 to metal3 overlap through the MIM as well. With the wiring, the fixed bank gains 172 fF (6.4%) and group 4 gains 87 fF in parallel with its units. The groups gain between 5.9% (group 0) and 6.4% (fixed units), and the oscillator uses the same extraction, so the calibration takes most of this up. It does move the RC product before calibration. Each 14 um bypass capacitor gains about 19 fF in the same way. This is Magic's own extraction, on which signoff/int1.toml signs off. The netlist that the modulator's benches simulate, build/extracted/int1_merged.spice, is made from it by `make extract` (layout/merge_parallel.py): identical parallel fingers are folded into one instance, and the area term of the metal4 to metal3 overlap (84.03 aF/um2) under each MIM top plate is taken out of the capacitance between its plates, because the MIM model already holds that field. The fringe term is left in (see the note on the extra capacitance across every MIM).

## Changing the layout

The sizes of the reset switches are set once, in reset_nmos and reset_pmos at the top of the switch section of the script. After any change, run `make layout` and then `signoff extract signoff/int1.toml int1`, which matches the layout in a few seconds, before the whole `signoff run signoff/int1.toml`. The script stops with a message when two nets would clash, and when a bank group does not hold its number of units. The clash check skips wires of one net that come too close, so a change that moves the opamp rows (a finger count, for example) must pass DRC as well. The offset of the pfet row against the nfet row, pmos_offset, is the setting to adjust.
