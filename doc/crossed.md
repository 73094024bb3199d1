# Crossed corners

This file is written by crossed/run.py, which `make crossed` runs. Do not edit it by hand.

The locked corners pair slow transistors with cold and fast transistors with hot. The crossed corners below take the other pairings that the specification's ranges allow, and each block's shortest bench runs once at each of them through `signoff sim` with the configuration crossed/crossed.toml, which CI does not run. Every status below is signoff's own. A figure works when the bench printed it and, where the configuration holds it to a limit of the project's own (the comparator and the dac), when signoff found that row met. The specification's row is shown only at the corners where it applies. The psrr bench runs one sample without mismatch, so its figure only shows that int1 holds its operating point there, and the specification's row on it is judged under mismatch at tt.

| Corner | Process | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| ff_cold | ff | 1.62 | -40 | low |
| ss_hot | ss | 1.98 | 85 | high |
| ss_low_rc_162 | ss | 1.62 | -40 | low |
| ss_low_rc_198 | ss | 1.98 | -40 | low |
| ff_high_rc_162 | ff | 1.62 | 85 | high |
| ff_high_rc_198 | ff | 1.98 | 85 | high |

## Results

Run of 2026-12-20 by `make crossed`, at most two simulations at a time. The last column names the netlist that each figure comes from.

| Block | Bench | Corner | Figure | Value | Unit | Works | Specification's row | Netlist |
|---|---|---|---|---|---|---|---|---|
| int1 and its ota | opamp | ff_cold | gain_db | 66.9 | dB | yes | applies at ss_low_rc_162 only | schematic |
| int1 and its ota | opamp | ff_cold | ugb_mhz | 160.6 | MHz | yes | applies at ss_low_rc_162 only | schematic |
| int1 and its ota | opamp | ss_hot | gain_db | 65.12 | dB | yes | applies at ss_low_rc_162 only | schematic |
| int1 and its ota | opamp | ss_hot | ugb_mhz | 73.8 | MHz | yes | applies at ss_low_rc_162 only | schematic |
| int1 and its ota | opamp | ss_low_rc_162 | gain_db | 68.04 | dB | yes | int1_gain: met on the schematic | schematic |
| int1 and its ota | opamp | ss_low_rc_162 | ugb_mhz | 164.3 | MHz | yes | int1_ugb: met on the schematic | schematic |
| int1 and its ota | opamp | ss_low_rc_198 | gain_db | 69.03 | dB | yes | applies at ss_low_rc_162 only | schematic |
| int1 and its ota | opamp | ss_low_rc_198 | ugb_mhz | 174.1 | MHz | yes | applies at ss_low_rc_162 only | schematic |
| int1 and its ota | opamp | ff_high_rc_162 | gain_db | 56.53 | dB | yes | applies at ss_low_rc_162 only | schematic |
| int1 and its ota | opamp | ff_high_rc_162 | ugb_mhz | 66.71 | MHz | yes | applies at ss_low_rc_162 only | schematic |
| int1 and its ota | opamp | ff_high_rc_198 | gain_db | 56.64 | dB | yes | applies at ss_low_rc_162 only | schematic |
| int1 and its ota | opamp | ff_high_rc_198 | ugb_mhz | 69.86 | MHz | yes | applies at ss_low_rc_162 only | schematic |
| int1, int2 and bias | stability | ff_cold | pm_dm_deg | 55.36 to 79.95 (2 values) | deg | yes | stability_dm: met on the schematic | schematic |
| int1, int2 and bias | stability | ff_cold | pm_cm_deg | 52.22 to 115.5 (4 values) | deg | yes | stability_cm: met on the schematic | schematic |
| int1, int2 and bias | stability | ss_hot | pm_dm_deg | 60.65 to 82.83 (2 values) | deg | yes | stability_dm: met on the schematic | schematic |
| int1, int2 and bias | stability | ss_hot | pm_cm_deg | 56.03 to 104.9 (4 values) | deg | yes | stability_cm: met on the schematic | schematic |
| int1, int2 and bias | stability | ss_low_rc_162 | pm_dm_deg | 50.13 to 81.8 (2 values) | deg | yes | stability_dm: met on the schematic | schematic |
| int1, int2 and bias | stability | ss_low_rc_162 | pm_cm_deg | 63.4 to 94.33 (4 values) | deg | yes | stability_cm: met on the schematic | schematic |
| int1, int2 and bias | stability | ss_low_rc_198 | pm_dm_deg | 55.19 to 82.57 (2 values) | deg | yes | stability_dm: met on the schematic | schematic |
| int1, int2 and bias | stability | ss_low_rc_198 | pm_cm_deg | 57.94 to 115.2 (4 values) | deg | yes | stability_cm: met on the schematic | schematic |
| int1, int2 and bias | stability | ff_high_rc_162 | pm_dm_deg | 61.12 to 81.48 (2 values) | deg | yes | stability_dm: met on the schematic | schematic |
| int1, int2 and bias | stability | ff_high_rc_162 | pm_cm_deg | 53.88 to 99.97 (4 values) | deg | yes | stability_cm: met on the schematic | schematic |
| int1, int2 and bias | stability | ff_high_rc_198 | pm_dm_deg | 58.27 to 81.87 (2 values) | deg | yes | stability_dm: met on the schematic | schematic |
| int1, int2 and bias | stability | ff_high_rc_198 | pm_cm_deg | 53.66 to 96.82 (4 values) | deg | yes | stability_cm: met on the schematic | schematic |
| int1 | psrr | ff_cold | psrr_db | 253.6 | dB | yes | none | schematic |
| int1 | psrr | ss_hot | psrr_db | 257.9 | dB | yes | none | schematic |
| int1 | psrr | ss_low_rc_162 | psrr_db | 207.2 | dB | yes | none | schematic |
| int1 | psrr | ss_low_rc_198 | psrr_db | 257.9 | dB | yes | none | schematic |
| int1 | psrr | ff_high_rc_162 | psrr_db | 261.9 | dB | yes | none | schematic |
| int1 | psrr | ff_high_rc_198 | psrr_db | 255.5 | dB | yes | none | schematic |
| relax and oscillator | supply | ff_cold | shift_pct | 0.1994 | % | yes | osc_supply: met on the schematic | schematic |
| relax and oscillator | supply | ss_hot | shift_pct | 0.5642 | % | yes | osc_supply: met on the schematic | schematic |
| relax and oscillator | supply | ss_low_rc_162 | shift_pct | 1.48 | % | yes | osc_supply: missed on the schematic | schematic |
| relax and oscillator | supply | ff_high_rc_162 | shift_pct | 0.5058 | % | yes | osc_supply: met on the schematic | schematic |
| bias and oscillator | startup | ff_cold | ready_us | 2.465 | us | yes | startup: met on the schematic | schematic |
| bias and oscillator | startup | ss_hot | ready_us | 3.359 | us | yes | startup: met on the schematic | schematic |
| bias and oscillator | startup | ss_low_rc_162 | ready_us | 2.933 | us | yes | startup: met on the schematic | schematic |
| bias and oscillator | startup | ss_low_rc_198 | ready_us | 2.134 | us | yes | startup: met on the schematic | schematic |
| bias and oscillator | startup | ff_high_rc_162 | ready_us | 3.722 | us | yes | startup: met on the schematic | schematic |
| bias and oscillator | startup | ff_high_rc_198 | ready_us | 3.399 | us | yes | startup: met on the schematic | schematic |
| comparator | comparator | ff_cold | decision_ns | 0.6486 | ns | yes | none | schematic |
| comparator | comparator | ff_cold | errors | 0 |  | yes | none | schematic |
| comparator | comparator | ss_hot | decision_ns | 0.6538 | ns | yes | none | schematic |
| comparator | comparator | ss_hot | errors | 0 |  | yes | none | schematic |
| comparator | comparator | ss_low_rc_162 | decision_ns | 0.9484 | ns | yes | none | schematic |
| comparator | comparator | ss_low_rc_162 | errors | 0 |  | yes | none | schematic |
| comparator | comparator | ss_low_rc_198 | decision_ns | 0.5972 | ns | yes | none | schematic |
| comparator | comparator | ss_low_rc_198 | errors | 0 |  | yes | none | schematic |
| comparator | comparator | ff_high_rc_162 | decision_ns | 0.6604 | ns | yes | none | schematic |
| comparator | comparator | ff_high_rc_162 | errors | 0 |  | yes | none | schematic |
| comparator | comparator | ff_high_rc_198 | decision_ns | 0.4781 | ns | yes | none | schematic |
| comparator | comparator | ff_high_rc_198 | errors | 0 |  | yes | none | schematic |
| dac | dac | ff_cold | i1_ua | 14.96 | uA | yes | none | schematic |
| dac | dac | ff_cold | i2_ua | 5.467 | uA | yes | none | schematic |
| dac | dac | ff_cold | i1_spread_pct | 0.2145 | % | yes | none | schematic |
| dac | dac | ff_cold | i2_spread_pct | 0.409 | % | yes | none | schematic |
| dac | dac | ff_cold | ratio_error_pct | 0.4807 | % | yes | none | schematic |
| dac | dac | ss_hot | i1_ua | 10.73 | uA | yes | none | schematic |
| dac | dac | ss_hot | i2_ua | 3.886 | uA | yes | none | schematic |
| dac | dac | ss_hot | i1_spread_pct | 0.3394 | % | yes | none | schematic |
| dac | dac | ss_hot | i2_spread_pct | 0.1929 | % | yes | none | schematic |
| dac | dac | ss_hot | ratio_error_pct | -0.4179 | % | yes | none | schematic |
| dac | dac | ss_low_rc_162 | i1_ua | 15.18 | uA | yes | none | schematic |
| dac | dac | ss_low_rc_162 | i2_ua | 5.494 | uA | yes | none | schematic |
| dac | dac | ss_low_rc_162 | i1_spread_pct | 0.247 | % | yes | none | schematic |
| dac | dac | ss_low_rc_162 | i2_spread_pct | 0.05597 | % | yes | none | schematic |
| dac | dac | ss_low_rc_162 | ratio_error_pct | -0.461 | % | yes | none | schematic |
| dac | dac | ss_low_rc_198 | i1_ua | 15.19 | uA | yes | none | schematic |
| dac | dac | ss_low_rc_198 | i2_ua | 5.498 | uA | yes | none | schematic |
| dac | dac | ss_low_rc_198 | i1_spread_pct | 0.2834 | % | yes | none | schematic |
| dac | dac | ss_low_rc_198 | i2_spread_pct | 0.1157 | % | yes | none | schematic |
| dac | dac | ss_low_rc_198 | ratio_error_pct | -0.4715 | % | yes | none | schematic |
| dac | dac | ff_high_rc_162 | i1_ua | 10.6 | uA | yes | none | schematic |
| dac | dac | ff_high_rc_162 | i2_ua | 3.87 | uA | yes | none | schematic |
| dac | dac | ff_high_rc_162 | i1_spread_pct | 0.3005 | % | yes | none | schematic |
| dac | dac | ff_high_rc_162 | i2_spread_pct | 0.4617 | % | yes | none | schematic |
| dac | dac | ff_high_rc_162 | ratio_error_pct | 0.4311 | % | yes | none | schematic |
| dac | dac | ff_high_rc_198 | i1_ua | 10.6 | uA | yes | none | schematic |
| dac | dac | ff_high_rc_198 | i2_ua | 3.872 | uA | yes | none | schematic |
| dac | dac | ff_high_rc_198 | i1_spread_pct | 0.3436 | % | yes | none | schematic |
| dac | dac | ff_high_rc_198 | i2_spread_pct | 0.5155 | % | yes | none | schematic |
| dac | dac | ff_high_rc_198 | ratio_error_pct | 0.4248 | % | yes | none | schematic |

## Failures

- supply at ss_low_rc_162: shift_pct = 1.48 %, works yes, osc_supply: missed on the schematic

## Not run

- supply is not run at ss_low_rc_198, ff_high_rc_198, because the bench sweeps the supply itself from vdd_min to vdd_max, so one supply end of each crossing is enough.
