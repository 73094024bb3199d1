# sndr bench: comparator offset on a ramp

At ss_cold the first sndr run stopped with "the comparator did not switch once on the ramp". The bench ramps the comparator input by 62.5 uV a cycle and took the offset between the last decision low and the first decision high, and required every later decision to be high.

The comparator decided high at -38 uV and low again at +25 uV, then high from +88 uV on. Near its threshold the decision remembers the previous one by some tens of microvolts, so a single flip is not guaranteed.

The bench now takes the offset midway between the highest input decided low and the lowest decided high, and fails only when those two lie more than 0.3 mV apart.
