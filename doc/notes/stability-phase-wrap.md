# Phase margin read as 334 degrees

The stability testbench wraps the phase of each return ratio into -180 to 180 degrees and takes the margin as 180 degrees plus the phase at the last unity crossing. With the Miller capacitors cut from 26 um to 6 um a side (the planted fault of the stability row before int1 was drawn), the run at tt printed pm_dm_deg = 334 and 355. The phase had passed -180 degrees, the wrap turned -206 into +154, and the margin came out as a large positive number, so the row passed on an unstable amplifier.

The testbench now expresses every margin in -180 to 180 degrees, so a phase just past -180 gives a small negative margin and the row fails. Margins of the unfaulted circuit are all below 110 degrees and do not change.
