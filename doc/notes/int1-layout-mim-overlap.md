# Extra capacitance across every MIM in the extraction

The extraction of int1 puts about 4.2 fF in parallel with every 6.45 um bank unit and about 52 fF with each Miller capacitor. Magic counts the metal4 to metal3 overlap under the top plate, because the capm layer is not a shield for that overlap in the kit's extraction rules, although the MIM model already covers that field. The extracted bank is therefore about 5% larger than drawn. The kit's rules are not the project's to change. The ratios between the groups hold, and the oscillator uses the same extraction, so calibration takes up the offset, but every figure taken before calibration on the extraction carries it.
