# Planted stability fault after int1 was drawn

The planted fault of the stability row cut both Miller capacitors of the ota from 26 um to 6 um squares in the ota schematic. Once int1 was drawn, every bench of the modulator simulates int1's extraction, and signoff checks that the extraction still belongs to the schematic it stands for. With the patch applied, the schematic's Miller capacitors no longer match the drawn ones, so signoff gave no figure and reported an error instead of a caught fault. A scratch run of the faults check with that patch (`signoff run signoff/modulator.toml --only faults` on a copy) printed: "build/extracted/int1_merged.spice is not an extraction of this cell: x1/XCCP is cap_mim_m3_1 area=36 in the schematic and area=676 in the layout". The CI run of commit 783f93e had reported this fault as an error as well.

A fault planted in the ota schematic therefore cannot reach a bench while int1 is drawn, short of drawing the fault into the layout as well. The stability fault now sits in int2, which the benches simulate from its schematic: tests/faults/cz_side.patch shrinks the capacitors across int2's R_z from 12 um to 1.2 um squares, which leaves the pole of R_z with the capacitance on int2's virtual ground uncancelled. In the clean-clone CI run of commit fba6f5d the faults check caught it, with the lowest differential margin at 39.3 degrees at ff_hot against the row's 50 (three of twelve margins under 50). The drawn int1 keeps its own planted fault in its layout configuration (a bank column tied to vss, caught by LVS).
