# Crossed corners

This file is written by crossed/run.py, which `make crossed` runs. Do not edit it by hand.

The locked corners pair slow transistors with cold and fast transistors with hot. The crossed corners below take the other pairings that the specification's ranges allow, and each block's shortest bench runs once at each of them through `signoff sim` with the configuration crossed/crossed.toml, which CI does not run. Every status below is signoff's own. A figure works when the bench printed it and, where the configuration holds it to a limit of the project's own (the comparator and the dac), when signoff found that row met. The specification's row is shown only at the corners where it applies. The psrr bench runs one sample without mismatch, so its figure only shows that int1 holds its operating point there, and the specification's row on it is judged under mismatch at tt. signoff names a run schematic when any block in it is a schematic. In every bench that holds int1 it is its extraction, folded as for the locked corners, and the other blocks are schematics.

| Corner | Process | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| ff_cold | ff | 1.62 | -40 | low |
| ss_hot | ss | 1.98 | 85 | high |
| ss_low_rc_162 | ss | 1.62 | -40 | low |
| ss_low_rc_198 | ss | 1.98 | -40 | low |
| ff_high_rc_162 | ff | 1.62 | 85 | high |
| ff_high_rc_198 | ff | 1.98 | 85 | high |

## Results

Run of 2026-12-21 on commit 95d2805 by `make crossed`, at most 6 simulations at a time. The last column names the netlist that each figure comes from.

| Block | Bench | Corner | Figure | Value | Unit | Works | Specification's row | Netlist |
|---|---|---|---|---|---|---|---|---|
| int1 and its ota | opamp | ff_cold | gain_db | 66.82 to 66.88 (2 values) | dB | yes | applies at ss_low_rc_162 only | schematic |
| int1 and its ota | opamp | ff_cold | ugb_mhz | 156.7 to 161 (2 values) | MHz | yes | applies at ss_low_rc_162 only | schematic |
| int1 and its ota | opamp | ss_hot | gain_db | 65.04 to 65.21 (2 values) | dB | yes | applies at ss_low_rc_162 only | schematic |
| int1 and its ota | opamp | ss_hot | ugb_mhz | 69.36 to 73.43 (2 values) | MHz | yes | applies at ss_low_rc_162 only | schematic |
| int1 and its ota | opamp | ss_low_rc_162 | gain_db | 67.92 to 67.99 (2 values) | dB | yes | int1_gain: met on the schematic | schematic |
| int1 and its ota | opamp | ss_low_rc_162 | ugb_mhz | 159.1 to 160 (2 values) | MHz | yes | int1_ugb: met on the schematic | schematic |
| int1 and its ota | opamp | ss_low_rc_198 | gain_db | 68.9 to 69 (2 values) | dB | yes | applies at ss_low_rc_162 only | schematic |
| int1 and its ota | opamp | ss_low_rc_198 | ugb_mhz | 168.1 to 172.7 (2 values) | MHz | yes | applies at ss_low_rc_162 only | schematic |
| int1 and its ota | opamp | ff_high_rc_162 | gain_db | 56.6 to 56.63 (2 values) | dB | yes | applies at ss_low_rc_162 only | schematic |
| int1 and its ota | opamp | ff_high_rc_162 | ugb_mhz | 63.12 to 66.86 (2 values) | MHz | yes | applies at ss_low_rc_162 only | schematic |
| int1 and its ota | opamp | ff_high_rc_198 | gain_db | 56.71 to 56.74 (2 values) | dB | yes | applies at ss_low_rc_162 only | schematic |
| int1 and its ota | opamp | ff_high_rc_198 | ugb_mhz | 66.46 to 70.02 (2 values) | MHz | yes | applies at ss_low_rc_162 only | schematic |
| int1, int2 and bias | stability | ff_cold | pm_dm_deg | 58.98 to 68.05 (4 values) | deg | yes | stability_dm: met on the schematic | schematic |
| int1, int2 and bias | stability | ff_cold | pm_cm_deg | 44.65 to 115.5 (6 values) | deg | yes | stability_cm: missed on the schematic | schematic |
| int1, int2 and bias | stability | ss_hot | pm_dm_deg | 63.96 to 71.6 (4 values) | deg | yes | stability_dm: met on the schematic | schematic |
| int1, int2 and bias | stability | ss_hot | pm_cm_deg | 51.62 to 104.9 (6 values) | deg | yes | stability_cm: met on the schematic | schematic |
| int1, int2 and bias | stability | ss_low_rc_162 | pm_dm_deg | 61.59 to 68.16 (4 values) | deg | yes | stability_dm: met on the schematic | schematic |
| int1, int2 and bias | stability | ss_low_rc_162 | pm_cm_deg | 56.42 to 94.33 (6 values) | deg | yes | stability_cm: met on the schematic | schematic |
| int1, int2 and bias | stability | ss_low_rc_198 | pm_dm_deg | 61.17 to 69.8 (4 values) | deg | yes | stability_dm: met on the schematic | schematic |
| int1, int2 and bias | stability | ss_low_rc_198 | pm_cm_deg | 50.85 to 115.2 (6 values) | deg | yes | stability_cm: met on the schematic | schematic |
| int1, int2 and bias | stability | ff_high_rc_162 | pm_dm_deg | 63.24 to 70.39 (4 values) | deg | yes | stability_dm: met on the schematic | schematic |
| int1, int2 and bias | stability | ff_high_rc_162 | pm_cm_deg | 49.81 to 99.97 (6 values) | deg | yes | stability_cm: met on the schematic | schematic |
| int1, int2 and bias | stability | ff_high_rc_198 | pm_dm_deg | 63.46 to 68.26 (4 values) | deg | yes | stability_dm: met on the schematic | schematic |
| int1, int2 and bias | stability | ff_high_rc_198 | pm_cm_deg | 50.55 to 96.82 (6 values) | deg | yes | stability_cm: met on the schematic | schematic |
| int1 | psrr | ff_cold | psrr_db | 93.54 | dB | yes | none | schematic |
| int1 | psrr | ss_hot | psrr_db | 90.47 | dB | yes | none | schematic |
| int1 | psrr | ss_low_rc_162 | psrr_db | 93.47 | dB | yes | none | schematic |
| int1 | psrr | ss_low_rc_198 | psrr_db | 93.49 | dB | yes | none | schematic |
| int1 | psrr | ff_high_rc_162 | psrr_db | 90.52 | dB | yes | none | schematic |
| int1 | psrr | ff_high_rc_198 | psrr_db | 90.45 | dB | yes | none | schematic |
| relax and oscillator | supply | ff_cold | shift_pct | 0.6307 | % | yes | osc_supply: met on the schematic | schematic |
| relax and oscillator | supply | ss_hot | shift_pct | 0.3393 | % | yes | osc_supply: met on the schematic | schematic |
| relax and oscillator | supply | ss_low_rc_162 | shift_pct | 0.7987 | % | yes | osc_supply: met on the schematic | schematic |
| relax and oscillator | supply | ff_high_rc_162 | shift_pct | 0.05873 | % | yes | osc_supply: met on the schematic | schematic |
| bias and oscillator | startup | ff_cold | ready_us | 2.479 | us | yes | startup: met on the schematic | schematic |
| bias and oscillator | startup | ss_hot | ready_us | 3.359 | us | yes | startup: met on the schematic | schematic |
| bias and oscillator | startup | ss_low_rc_162 | ready_us | 2.933 | us | yes | startup: met on the schematic | schematic |
| bias and oscillator | startup | ss_low_rc_198 | ready_us | 2.113 | us | yes | startup: met on the schematic | schematic |
| bias and oscillator | startup | ff_high_rc_162 | ready_us | 3.722 | us | yes | startup: met on the schematic | schematic |
| bias and oscillator | startup | ff_high_rc_198 | ready_us | 3.399 | us | yes | startup: met on the schematic | schematic |
| comparator | comparator | ff_cold | decision_ns | 0.6481 | ns | yes | none | schematic |
| comparator | comparator | ff_cold | errors | 0 |  | yes | none | schematic |
| comparator | comparator | ss_hot | decision_ns | 0.6695 | ns | yes | none | schematic |
| comparator | comparator | ss_hot | errors | 0 |  | yes | none | schematic |
| comparator | comparator | ss_low_rc_162 | decision_ns | 0.973 | ns | yes | none | schematic |
| comparator | comparator | ss_low_rc_162 | errors | 0 |  | yes | none | schematic |
| comparator | comparator | ss_low_rc_198 | decision_ns | 0.6073 | ns | yes | none | schematic |
| comparator | comparator | ss_low_rc_198 | errors | 0 |  | yes | none | schematic |
| comparator | comparator | ff_high_rc_162 | decision_ns | 0.6708 | ns | yes | none | schematic |
| comparator | comparator | ff_high_rc_162 | errors | 0 |  | yes | none | schematic |
| comparator | comparator | ff_high_rc_198 | decision_ns | 0.4928 | ns | yes | none | schematic |
| comparator | comparator | ff_high_rc_198 | errors | 0 |  | yes | none | schematic |
| whole circuit, calibrating | system | ff_cold | freq_error_pct | 0.5675 | % | yes | cal_freq: met on the schematic | schematic |
| whole circuit, calibrating | system | ff_cold | rc_error_pct | -2.104 to 0.232 (2 values) | % | yes | rc_error: met on the schematic | schematic |
| whole circuit, calibrating | system | ff_cold | density_error_pct | -0.0275 | %FS | yes | function_corners: met on the schematic | schematic |
| whole circuit, calibrating | system | ff_cold | cal_code | 29 |  | yes | none | schematic |
| whole circuit, calibrating | system | ss_hot | freq_error_pct | -0.4561 | % | yes | cal_freq: met on the schematic | schematic |
| whole circuit, calibrating | system | ss_hot | rc_error_pct | -2.332 to 0.1483 (2 values) | % | yes | rc_error: met on the schematic | schematic |
| whole circuit, calibrating | system | ss_hot | density_error_pct | 0.0669 | %FS | yes | function_corners: met on the schematic | schematic |
| whole circuit, calibrating | system | ss_hot | cal_code | 1 |  | yes | none | schematic |
| whole circuit, calibrating | system | ss_low_rc_162 | freq_error_pct | -0.8047 | % | yes | applies at ff_cold, ss_hot only | schematic |
| whole circuit, calibrating | system | ss_low_rc_162 | rc_error_pct | -0.4232 to 1.967 (2 values) | % | yes | applies at ff_cold, ss_hot only | schematic |
| whole circuit, calibrating | system | ss_low_rc_162 | density_error_pct | -0.022 | %FS | yes | applies at ff_cold, ss_hot only | schematic |
| whole circuit, calibrating | system | ss_low_rc_162 | cal_code | 31 |  | yes | none | schematic |
| whole circuit, calibrating | system | ss_low_rc_198 | freq_error_pct | -0.8112 | % | yes | applies at ff_cold, ss_hot only | schematic |
| whole circuit, calibrating | system | ss_low_rc_198 | rc_error_pct | -0.5033 to 1.841 (2 values) | % | yes | applies at ff_cold, ss_hot only | schematic |
| whole circuit, calibrating | system | ss_low_rc_198 | density_error_pct | -0.022 | %FS | yes | applies at ff_cold, ss_hot only | schematic |
| whole circuit, calibrating | system | ss_low_rc_198 | cal_code | 31 |  | yes | none | schematic |
| whole circuit, calibrating | system | ff_high_rc_162 | freq_error_pct | -1.587 | % | yes | applies at ff_cold, ss_hot only | schematic |
| whole circuit, calibrating | system | ff_high_rc_162 | rc_error_pct | -0.3824 to 2.339 (2 values) | % | yes | applies at ff_cold, ss_hot only | schematic |
| whole circuit, calibrating | system | ff_high_rc_162 | density_error_pct | 0.0627 | %FS | yes | applies at ff_cold, ss_hot only | schematic |
| whole circuit, calibrating | system | ff_high_rc_162 | cal_code | 1 |  | yes | none | schematic |
| whole circuit, calibrating | system | ff_high_rc_198 | freq_error_pct | -1.535 | % | yes | applies at ff_cold, ss_hot only | schematic |
| whole circuit, calibrating | system | ff_high_rc_198 | rc_error_pct | -0.4747 to 2.215 (2 values) | % | yes | applies at ff_cold, ss_hot only | schematic |
| whole circuit, calibrating | system | ff_high_rc_198 | density_error_pct | -0.1326 | %FS | yes | applies at ff_cold, ss_hot only | schematic |
| whole circuit, calibrating | system | ff_high_rc_198 | cal_code | 1 |  | yes | none | schematic |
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

## Searches

The calibration search of the system bench at each corner, as its counter saw it, and the checks of its conversion's quantizer decisions and bs edges. A search that ends on code 0 or 31 with its final count more than 2% from 128 raises cal_limit, because the RC product then lies beyond the bank.

| Corner | Trials (code: count) | Final code | Final count | Off 128 | Bank end | cal_fail | Wrong decisions | bs faults |
|---|---|---|---|---|---|---|---|---|
| ff_cold | 16: 100, 24: 117, 28: 125, 30: 130, 29: 127, 30: 129 | 29 | 127 | -0.78% | no | 0 | 0 | 0 |
| ss_hot | 16: 185, 8: 154, 4: 140, 2: 133, 1: 129, 0: 125 | 1 | 129 | +0.78% | no | 0 | 0 | 0 |
| ss_low_rc_162 | 16: 99, 24: 116, 28: 123, 30: 127, 31: 129, 30: 127 | 31 | 129 | +0.78% | yes | 0 | 0 | 0 |
| ss_low_rc_198 | 16: 99, 24: 115, 28: 123, 30: 127, 31: 129, 30: 127 | 31 | 129 | +0.78% | yes | 0 | 0 | 0 |
| ff_high_rc_162 | 16: 187, 8: 156, 4: 142, 2: 133, 1: 130, 0: 126 | 1 | 130 | +1.56% | no | 0 | 0 | 0 |
| ff_high_rc_198 | 16: 186, 8: 157, 4: 141, 2: 134, 1: 130, 0: 126 | 1 | 130 | +1.56% | no | 0 | 0 | 0 |

Searches that end on a bank end: ss_low_rc_162 on code 31 with a final count of 129, ss_low_rc_198 on code 31 with a final count of 129.

## Failures

- stability at ff_cold: pm_cm_deg = 44.65 to 115.5 (6 values) deg, works yes, stability_cm: missed on the schematic

## Outside a limit that applies at other corners

These figures lie outside a limit of the specification that is locked to other corners, so no row fails on them here.

- opamp at ff_high_rc_162: gain_db = 56.6 to 56.63 (2 values) dB, outside int1_gain (at least 60 dB), which applies at ss_low_rc_162 only
- opamp at ff_high_rc_162: ugb_mhz = 63.12 to 66.86 (2 values) MHz, outside int1_ugb (at least 64 MHz), which applies at ss_low_rc_162 only
- opamp at ff_high_rc_198: gain_db = 56.71 to 56.74 (2 values) dB, outside int1_gain (at least 60 dB), which applies at ss_low_rc_162 only

## Not run

- supply is not run at ss_low_rc_198, ff_high_rc_198, because the bench sweeps the supply itself from vdd_min to vdd_max, so one supply end of each crossing is enough.
