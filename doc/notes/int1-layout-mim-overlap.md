# Extra capacitance across every MIM in the extraction

The extraction of int1 puts about 4.2 fF in parallel with every 6.45 um bank unit and about 52 fF with each Miller capacitor. Magic counts the metal4 to metal3 overlap under the top plate, because the capm layer is not a shield for that overlap in the kit's extraction rules, although the MIM model already covers that field. The extracted bank is therefore about 5% larger than drawn. The kit's rules are not the project's to change. The ratios between the groups hold, and the oscillator uses the same extraction, so calibration takes up the offset, but every figure taken before calibration on the extraction carries it.

## Effect and fix

On a scratch system run at tt with this extraction, the oscillator copy carried the same 5%, so the search settled two codes lower (code 12) than on the schematic. int1's RC then came out 3.8% above nominal and int2's, still a schematic, 2.5% below, because only the drawn integrator carried the extra capacitance. At ss_cold and ff_hot the same shift would have left one integrator within about 0.7% of the 5% limit.

The extraction that the modulator's benches simulate is now the project's own: the make target that folds the parallel fingers also takes the area term of that overlap (84.03 aF/um2, the metal4 to metal3 value of the kit's Magic rules) times the MIM area out of the wiring capacitance between the two plates of every MIM. For the bank this removes 3.5 fF of the 5.5 fF between the plate nets per unit, and 57 fF per Miller capacitor. The fringe term at the plate edges is left in. The analog configuration of int1 still signs off on Magic's own extraction.
