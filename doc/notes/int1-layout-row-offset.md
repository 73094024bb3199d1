# Metal3 spacing after the opamp rows of int1 moved

With M8 cut from eight fingers to four, every device right of it in the nfet row moved 3.2 um left against the pfet row. The layout script then stopped on a clash between the metal3 verticals of vcas and cmr, and the offset of the pfet row (pmos_offset) was raised from 2.0 um. At 3.0 um the script ran through, but both DRC decks reported metal3 spacing at (19.4, 130.9) um. Two vbl verticals, one from MLS below the channel and one from MLD above it, ended on the vbl trunk 0.17 um apart. The script's clash check compares only verticals of different nets, so it let them pass.

The offset is now 3.2 um, where those two verticals keep 0.37 um and no other pair of opamp verticals comes closer than the 0.3 um rule. Any change that moves the opamp rows must be followed by DRC, not only by the script's own check.
