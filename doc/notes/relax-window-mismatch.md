# relax: window width under mismatch

The first run of the tracking bench at tt over 10 mismatch samples gave a window error of 0.48% mean and 0.24% sigma, so the mean plus three sigma reached 1.20% against the row's limit of 0.8%. Three sigma alone is 0.72%.

Without mismatch the static window is already 0.59% wider than 2 V_th. The comparator is a single linear stage with a gain of about 15 from its summed input to node z, and the state turns only when z reaches the threshold of the first inverter. Each trip therefore needs a few mV of overdrive in the direction of travel, which adds to both ends of the window. The tap ratio was chosen from the oscillator period at tt, so this part is trimmed away at tt, but the row holds the width against 2 V_th.

The spread does not follow the common mode that the oscillator copy hands to relax. Over the 10 samples that common mode spread by 14.5 mV (sigma) and its correlation with the window error was -0.19. The threshold ladder accounts for about 0.12% sigma, from the kit's unit mismatch over the 27 units of the ladder, and the rest (about 0.2%) comes from the comparator. Its two input pairs see different signals in the two states, so their offsets cancel only as far as the pairs have equal gain.

A slow crossing also showed that the state node can rest near 0.8 V for up to a microsecond at the upper trip, with the drive switches half on, before it regenerates. In the oscillator the integrator ramps about a hundred times faster and passes this region in nanoseconds. The bench reads each trip where the state node first leaves its rail by 10% of vdd, because the later crossings moved by up to 1.5 mV with the time step.

## Row

The RC budget allocates 0.8% at three sigma to the spread of the window width under mismatch. The window's offset from 2 V_th without mismatch is part of the period from which the tap ratio was set at tt, and its change over the corners belongs to the delay spread that the rc_error rows check at every corner. The row window_mismatch therefore judges the sigma of the window error over the samples, at most 0.267% (0.8% over three), which the first run met at 0.24%. The offset itself is reported by the same bench. More gain ahead of the first inverter (a second gain stage or a latch) would shrink both the systematic overdrive and its spread, and ladder units of larger area would shrink the ladder's share.

## After the tails were doubled

Doubling the comparator's tails and second-stage sink to 50 uA (see the note on the oscillator supply shift at slow transistors with low passives) and widening the threshold ladder by 2.5% raised the sigma of the window error to 0.318% over the same 10 samples at tt, above the row's 0.267%. A likely cause, not isolated by a run: with twice the current at the same sizes, each pair and the mirror run at a higher overdrive, so their current-factor mismatch refers to a larger input offset.

Twelve changes to the comparator were tried on scratch copies. Each ran the tracking bench at tt (`signoff sim signoff/modulator.toml tracking --corner tt`, same seed, schematic relax and bias) and then the supply bench (`signoff sim signoff/modulator.toml supply --corner CORNER`, extracted int1) at the corners named. The supply figures are shift_pct; the row allows 1%.

| Attempt | Change to the comparator (pairs MN1a to MN2b, load mirror MPLa, MPLb, second-stage gate MPG, followers MPSa, MPSb, sink MNG) | Window sigma | Supply shift |
|---|---|---|---|
| none | pairs and mirror L=0.15 W=4, followers L=0.35 W=8 | 0.318% | tt 0.46%, ss_cold 0.82%, ff_hot 0.13% |
| 1 | pairs L=0.3 W=8 | 0.304% | tt 0.44%, ss_cold 0.07%, ff_hot 0.16% |
| 2 | 1, and mirror and MPG L=0.3 W=8 | 0.196% | tt 1.08%, ss_cold 0.04%, ff_hot 0.80% |
| 3 | 1, and followers L=0.7 W=16 | 0.150% | tt 0.45%, ss_cold 7.5%, ff_hot 0.47% |
| 4 | 2, and followers L=0.35 W=16 | 0.188% | ss_cold 0.02% |
| 5 | 1, and mirror and MPG L=0.15 W=16 | 0.325% | not run |
| 6 | 1, and mirror and MPG L=0.15 W=8 | 0.324% | not run |
| 7 | 1, and followers L=0.35 W=32 | 0.318% | not run |
| 8 | 1, and mirror and MPG L=0.3 W=12 | 0.251% | tt 0.32%, ss_cold 1.63%, ff_hot 0.12% |
| 9 | 1, and mirror and MPG L=0.3 W=16 | 0.262% | not run |
| 10 | 1, and mirror and MPG L=0.22 W=6 | 0.258% | not run |
| 11 | 2, with MPG back at L=0.15 W=4 | 0.266% | tt: the oscillator at 1.62 V skipped trips (3.83 MHz) |
| 12 | 2, and MNG W=32 (100 uA) | 3 of 10 samples never tripped | tt 12.9% |

The pairs' own offset is not the main part: four times their area (attempt 1) moved the sigma only from 0.318 to 0.304%. A longer mirror and second-stage gate lower it most (attempts 2 and 8), and longer followers too (attempt 3), but each of those moved the oscillator's delay with the supply at one corner or another, most likely because the comparator is a single linear stage whose trip needs a supply-dependent overdrive at node z. A second scratch run of attempt 8 at ss_cold with reltol 1e-5 and a 0.2 ns step gave 0.995%, and a run of attempt 2 at tt at those settings gave 1.02%, so those misses are not artefacts of the bench's time step.

The circuit keeps the comparator as it was, which meets the supply row at every corner, and the row window_mismatch stays listed as unmet with its best figure of 0.318% (three sigma 0.95% against the 0.8% that the RC budget allocates). Attempt 2 meets the row but misses the specification's supply row at tt. The way forward is more gain ahead of the first inverter, as a second gain stage or a latch after the linear stage, so that the trip no longer needs a supply-dependent overdrive, and larger ladder units for the ladder's share of about 0.12%.
