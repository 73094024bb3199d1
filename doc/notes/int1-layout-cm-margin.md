# Common-mode margin of int1 after extraction

On the extraction of the first layout, the stability testbench (then at code 14) gave 48.6 degrees for the common-mode loop of int1 at tt and 46.7 degrees at ff_hot, against 53.0 degrees at ff_hot on the schematic. The sense node cms carried 57 fF, most of it on a channel trunk 140 um long from the common-mode amplifier to the bypass capacitors at the far end of the opamp. The bypass capacitors were moved beside the sense strings and the common-mode amplifier, which raised the margin to 47.4 degrees at ff_hot. Interleaving the two sense strings took half a degree back, so they stay one beside the other.

The testbench now runs at codes 0 and 31, and code 0 is the worst case for this loop. On the extraction with the new reset, it gave 43.3 degrees at tt and 42.4 degrees at ff_hot at code 0, against 48.8 and 48.1 degrees on the schematic and the specification's 45. The layout as it was before the reset change gives the same figure at ff_hot (42.5 degrees), so the leak strings are not the cause.

## Cause

The schematic leaves only about 3 degrees above the limit at code 0, and the extracted wiring costs 5.5 degrees. This was measured on a scratch copy of the ff_hot deck at code 0, by removing the extracted wiring capacitance of one group of nets at a time.

| Wiring removed | Margin gained at ff_hot |
|---|---|
| all of int1 | 5.5 deg |
| cms | 2.3 deg |
| outp and outn | 1.3 deg, of which 0.9 deg is to the plates of the switched-off groups, mostly the MIM overlap |
| cmc | 1.2 deg |
| inner nodes of the sense strings | 0.6 deg |
| xp and xn | 0.4 deg |
| vgp and vgn | 0.4 deg |

Of the 37 fF on cms, 16.5 fF went to vss. The net ran along a channel trunk 32 um long and down three metal4 drops of 39 to 68 um, one from the sense strings and one from each bypass capacitor.

## Fix

cms now leaves the sense strings on their track, runs onto the bottom plate of cbn, crosses to cbp on a short metal3 link below the two capacitors, and takes one drop to the common-mode amplifier. This cut cms to 28 fF and raised the margin to 44.1 degrees at tt and 43.2 degrees at ff_hot at code 0. Moving the cmc trunk away from vcas saved 1.5 fF and no measurable margin, so it was not kept.

The row is still missed at code 0 on the extraction, by 0.9 degrees at tt and 1.8 degrees at ff_hot. With no wiring capacitance on cms and cmc at all, the margin would reach only 45.1 degrees at ff_hot, so the layout cannot close the gap alone. The common-mode loop needs more margin at code 0 in the schematic.

## Schematic change

Scratch copies of the stability deck on the extraction (parallel fingers folded, which gave the same margins to four digits as the unfolded netlist) tried four changes to the ota at code 0:

| Change | int1 common mode, tt | ff_hot | Lowest differential margin, ff_hot |
|---|---|---|---|
| none | 44.1 | 43.2 | 57.1 |
| bypass capacitors 10 x 10 um | 45.4 | 44.2 | 56.1 |
| bypass capacitors 14 x 14 um | 48.0 | 46.3 | 54.1 |
| bypass capacitors 20 x 20 um | 50.7 | 48.8 | 49.4 |
| 50 fF on cmc | 43.1 | 42.1 | 57.1 |
| common-mode amplifier tail halved | 46.9 | 48.2 | 57.3 |
| bypass 14 x 14 um and tail halved | 48.5 | 49.3 | 54.0 |

The larger bypass capacitors let the output common mode reach cms directly, so the wiring on cms matters less, and the halved tail (12.5 uA, one bias unit) lowers the loop's crossing. In these copies both together left about 3.5 degrees above the limit in both loops of both integrators, so the ota now carries 14 x 14 um bypass capacitors and a one-unit tail. The smaller tail no longer matches the controlled quarter of the load, so the output common mode now sits 20 to 40 mV above vcm instead of 40 mV below it.

## Drawn layout with the new values

The layout was redrawn for the new values. The two 14 um capacitors stand one above the other beside the sense strings, so cms still runs from the strings' track down the bottom plate strips of both capacitors to the common-mode amplifier on one metal4 line. M8 has four fingers of 5 um. The extraction of the drawn capacitors has about 19 fF between the plates of each (about 6 fF for the 7 um ones), from the MIM overlap count. cms has 4 fF more to vss, about what the larger bottom plates add.

The stability testbench on this extraction (`signoff sim signoff/modulator.toml stability --corner CORNER`, extracted int1) and on the schematic (the same with `--schematic`) gave:

| Corner | int1 common mode at code 0, extracted | schematic | Lowest differential margin, extracted |
|---|---|---|---|
| tt | 48.3 | 52.2 | 62.0 (int1, code 31) |
| ff_hot | 49.0 | 53.0 | 54.0 (int2, code 31) |
| ss_cold | 57.4 | not run | 74.2 (int1, code 31) |

Every loop meets its row at the three corners. At tt and ff_hot the figures lie within 0.3 degrees of the scratch copies above. The layout now costs about 4 degrees of the common-mode margin at code 0.
