# Common-mode margin of int1 after extraction

On the extraction of the first layout, the stability testbench gave 48.6 degrees for the common-mode loop of int1 at tt and 46.7 degrees at ff_hot, against 53.0 degrees at ff_hot on the schematic and the specification's 45. The sense node cms carried 57 fF, most of it on a channel trunk 140 um long from the common-mode amplifier to the bypass capacitors at the far end of the opamp. The bypass capacitors were moved beside the sense strings and the common-mode amplifier, which cut cms to 36 fF and raised the margin to 49.3 degrees at tt and 47.4 degrees at ff_hot. Interleaving the two sense strings, tried next, took half a degree back at ff_hot (46.8), so they stay one beside the other. The layout as committed gives 49.2 degrees at tt and 47.2 degrees at ff_hot. The rest of the loss has not been traced yet. The differential loop lost about 10 degrees at ff_hot as well (63.1 against 73.4). Each output of int1 carries about 750 fF of extracted capacitance, mostly the bottom plates of its bank, its share of the dummy ring and the wires down the sides, and 93 fF of it lies between the two outputs.
