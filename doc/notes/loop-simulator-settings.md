# Simulator settings of the loop

Every deck that simulates the loop (the system bench's calibrate-and-convert deck, the agreement bench and the transistor spectrum) runs with KLU, reltol 1e-4, device bypass off, abstol 100 pA, vntol 10 uV and chgtol 1e-13 C, as `LOOP_OPTIONS` in benches/system.py holds them. The loop alone runs with a 3 ns largest step (`LOOP_STEP`), and the calibrate-and-convert deck with 1 ns (`CONVERT_STEP`). Each deck checks its own decisions with measure/decisions.py.

## Cause

The former settings (reltol 1e-3, device bypass, 3 ns largest step) simulated the loop wrongly in two ways, and only one of them shows as a wrong decision.

- At ss_cold the quantizer decided against the sign of x2 in 67 of 481 decisions, with |x2| up to 63 mV. The same waveform decides right when replayed into the comparator alone, so the simulator, not the latch, is at fault.
- At tt (former settings) and at ff_hot (reltol 1e-4 with device bypass, at either step) every decision was right, yet after the integrators' reset opened the loop took over 10 us to settle, and x2 at the decisions had an rms of 140 to 161 mV against 73 to 77 mV in the reference. Without bypass the same decks settled within 2 us, as the reference does.

A decision check alone therefore does not show that a setting is accurate. The comparison with a reference run does.

## Loop alone

The deck holds the bias, the extracted int1, int2, the comparator and the DAC at each corner's calibrated code (12 at tt, 3 at ss_cold, 26 at ff_hot), with a -6 dBFS sine at 89.84 kHz through 500 Ohm a side and the clock through 50 Ohm with 200 ps edges. The integrators are released after 16.5 cycles and the deck runs 514 cycles. Wrong decisions are counted from cycle 32 on, beyond 3 mV. The reference is reltol 1e-5, no bypass and a 0.25 ns largest step. These were scratch runs of 2026-12-21 on the netlists of commit c569a30, made by hand with six to ten simulations side by side, so CPU times are user seconds on a loaded machine.

| Corner | Settings | CPU (s) | Wrong decisions | x2 rms at the decisions (mV) | x2 rms in the first 2 us after release (mV) |
|---|---|---|---|---|---|
| tt | reltol 1e-3, bypass, 3 ns (former) | 172 | 0 | 139.8 | 361 |
| tt | reltol 1e-4, bypass, 3 ns | 220 | 0 | 70.8 | 730 |
| tt | reltol 1e-4, bypass, 1 ns | 252 | 0 | 69.0 | 730 |
| tt | reltol 1e-4, no bypass, 3 ns (chosen) | 274 | 0 | 74.1 | 730 |
| tt | reltol 1e-4, no bypass, 1 ns | 326 | 0 | 71.1 | 731 |
| tt | reference | 711 | 0 | 76.9 | 731 |
| ss_cold | reltol 1e-3, bypass, 3 ns (former) | 182 | 67, up to 62.8 mV | 115.0 | 713 |
| ss_cold | reltol 1e-4, bypass, 3 ns | 258 | 0 | 77.3 | 717 |
| ss_cold | reltol 1e-4, no bypass, 3 ns (chosen) | 342 | 0 | 75.6 | 717 |
| ss_cold | reference | 935 | 0 | 76.4 | 717 |
| ff_hot | reltol 1e-4, bypass, 3 ns | 286 | 0 | 161.0 | 378 |
| ff_hot | reltol 1e-4, bypass, 1 ns | 335 | 0 | 159.3 | 384 |
| ff_hot | reltol 1e-4, no bypass, 3 ns (chosen) | 341 | 0 | 72.2 | 795 |
| ff_hot | reltol 1e-4, no bypass, 1 ns | 360 | 0 | 73.2 | 795 |
| ff_hot | reference | 941 | 0 | 73.2 | 795 |

The loop is chaotic, so every setting gives a different bitstream, and the rms of x2 moves by several mV between settings that are all right. No bs edge fell outside its update window in any of these runs.

The same loop at tt with the system bench's DC input of a quarter of full scale and 512 cycles after 32 settling cycles gave a density of 0.62109 both at the chosen settings (416 s) and in the reference (1192 s), with no wrong decision.

## Calibrate-and-convert deck

The reference runs the system bench's deck with reltol 1e-5, no bypass and a 0.25 ns largest step until 26 us, which holds the first two trials of the search. Each setting is judged on the count and the frequency of those two trials. These runs were made by hand like the loop decks above, first on the circuit whose quantizer ran through the search and then, at tt, on the present one, whose controller stops it there (note on the quantizer stopped during the search).

| Corner | Circuit | Settings | Trial 1 count, frequency | Trial 2 count, frequency | Whole deck |
|---|---|---|---|---|---|
| tt | quantizer running | reference | 138, 1.8451 MHz | 116, 2.2008 MHz | 3058 s to 26 us |
| tt | quantizer running | reltol 1e-4, bypass, 3 ns | 139, +0.26% | 116, +0.25% | 1965 s, code 12, density error +0.110 %FS |
| tt | quantizer running | reltol 1e-4, no bypass, 3 ns | 139, +0.38% | 115, +0.50% | 2729 s, code 12, density error +0.110 %FS |
| tt | quantizer running | reltol 1e-4, no bypass, 1 ns (chosen) | 138, +0.03% | 117, +0.04% | 2050 s, code 12, density error -0.086 %FS |
| tt | quantizer stopped | reference | 139, 1.8451 MHz | 116, 2.2008 MHz | 2110 s to 26 us |
| ss_cold | quantizer running | reference | 175, 1.4669 MHz | 146, 1.7479 MHz | 2998 s to 26 us |
| ff_hot | quantizer running | reference | 107, 2.3922 MHz | 124, 2.0637 MHz | 2163 s to 26 us |

With a 3 ns step the relax trips come late, so the oscillator runs 0.4 to 0.5% fast. The 1 ns step brings it within 0.05% of the reference at tt, and it also took less CPU time than 3 ns, because fewer steps were rejected. Every decision of the conversion was right at every setting in this table.

### Runs through signoff

`signoff sim` starts ngspice with an initialization file of its own, which sets `ngbehavior=hsa` (HSPICE compatibility) among other things, while the runs above had no initialization file. The same deck at the chosen settings then gives other figures. Through `signoff sim signoff/modulator.toml system` on 2026-12-21 the first two trials read as follows, against the references above.

| Corner | Circuit | Trial 1 count, frequency against the reference | Trial 2 count, frequency against the reference |
|---|---|---|---|
| tt | quantizer running | 138, +0.22% | 116, +0.29% |
| tt | quantizer stopped | 139, +0.24% | 116, +0.25% |
| ss_cold | quantizer running | 174, +0.33% | 146, +0.38% |
| ss_cold | quantizer stopped | 174, +0.33% | 146, +0.37% |
| ff_hot | quantizer running | 107, +0.05% | 125, +0.01% |
| ff_hot | quantizer stopped | 107, +0.04% | 125, +0.01% |

Every count lies within one of the reference. At tt the frequency of the direct run (+0.03%) and of the run through signoff (+0.22 to +0.25%) differ by more than the settings do, so part of the gap at tt and ss_cold comes from the initialization and not from the step. At ss_cold the steady period of the oscillator was 679.5 ns through signoff against 681.7 ns in the reference, after a burst of chatter of about 0.8 us at its start that both runs show. The references were therefore run again with a copy of signoff's initialization file (`ngbehavior=hsa` and the rest of it, given to ngspice through SPICE_USERINIT_DIR), on the present circuit at tt and ss_cold, with the deck otherwise as above (reltol 1e-5, no bypass, 0.25 ns, to 26 us). These were scratch runs of 2026-12-21 on the netlists of commit 668a107, two side by side with six other simulations, so the CPU times are user seconds on a loaded machine.

| Corner | Run | Trial 1 count, frequency | Trial 2 count, frequency | CPU |
|---|---|---|---|---|
| tt | reference in signoff's mode | 139, 1.8489 MHz | 116, 2.2063 MHz | 2597 s to 26 us |
| tt | `signoff sim`, chosen settings | 139, +0.03% | 116, +0.00% | 2473 s, whole deck |
| ss_cold | reference in signoff's mode | 174, 1.4716 MHz | 146, 1.7540 MHz | 4003 s to 26 us |
| ss_cold | `signoff sim`, chosen settings | 174, +0.01% | 146, +0.02% | 3234 s, whole deck |

Against references in its own mode the calibrate-and-convert deck at the chosen settings is within 0.03% in frequency and gives the same counts at tt and at ss_cold. The gap of 0.2 to 0.4% in the table above came from the initialization file, which changes the devices' behaviour in both runs alike, and not from the step or the tolerances. At ff_hot the run through signoff lay within 0.05% of the reference without the initialization file, and no reference in signoff's mode was run there.

## Locked figures that moved

The CI run of commit 8d002c8 took the system bench's figures at the former settings, with the quantizer running through the search. The CI run of commit bcdb096 took them at the present settings, with the quantizer stopped during the search and 64 settling cycles before eoc (note on the quantizer stopped during the search). Both are whole-circuit runs with int1 extracted and the other blocks schematic. Every calibrated code stayed where it was (12, 3 and 26), and every figure still meets its row.

| Figure | Corner | Commit 8d002c8 | Commit bcdb096 |
|---|---|---|---|
| freq_error_pct (%) | tt | +0.950 | +0.587 |
| freq_error_pct (%) | ss_cold | +0.233 | -0.602 |
| freq_error_pct (%) | ff_hot | +0.006 | -0.273 |
| density_error_pct (%FS) | tt | -0.086 | +0.110 |
| density_error_pct (%FS) | ss_cold | +0.083 | +0.278 |
| density_error_pct (%FS) | ff_hot | -0.049 | -0.049 |
| rc_error_pct, int1 and int2 (%) | tt, ss_cold, ff_hot | -0.15 and -2.47, -0.41 and -2.76, +2.01 and -0.65 | -0.14 and -2.47, -0.40 and -2.76, +2.02 and -0.65 |
| freq_uncal_pct (%) | tt, ss_cold, ff_hot | -3.663, -23.40, +24.66 | -3.665, -23.41, +24.66 |
| power_mw (mW) | tt | 1.961 | 1.962 |
| time to eoc (us) | tt, ss_cold, ff_hot | 30.7, 33.0, 29.8 | 32.3, 34.8, 31.9 |

- The calibrated frequency fell by 0.28 to 0.83%. With a 3 ns step the relax trips came late and the oscillator ran 0.25 to 0.5% fast at tt (table of the calibrate-and-convert deck above); the present settings lie within 0.03% of the references in signoff's mode. At ss_cold the final count also moved from 128 to 129 at code 3.
- The density moved by exactly one bit in 512 cycles (0.195 %FS) at tt and at ss_cold. A DC input of a quarter of full scale gives 320 ones in 512, and the state of the loop at the start of the window decides a bit either way, so this is the figure's resolution and not a change in gain. With the quantizer still running through the search, the present settings gave -0.086 %FS at tt, as the former ones did (table above).
- The RC errors moved by 0.01 points at most, because their step responses come from a separate deck whose only changes were dropping device bypass and tying the enable of the comparator that loads int2 high.
- eoc comes 1.6 to 2.1 us later, mostly from the 2 us of settling cycles.

The other benches' locked figures that moved with their settings are in the note on the latch benches' settings (supply shift and relax window) and in the note on the quantizer stopped during the search (the supply dip, 1.207 to 1.398 us at ss_cold).
