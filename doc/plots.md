# Datasheet plots

Every plot of the datasheet is a small PNG in doc/, drawn by a script in plots/. The calibration, oscillator and SNDR-against-level plots are drawn from tables recorded beside them in doc/. The spectra are drawn from bitstreams that stay in build/plots and are not committed, so each is remade by its own make target. `make plots` redraws every picture whose data is at hand in a few seconds and simulates nothing. The simulations behind the data run outside CI through `signoff sim` with plots/plots.toml, which holds the three corners of the specification, the drawn int1 and the benches below. You need matplotlib besides the packages of the build (`python3 -m pip install -r plots/requirements.txt`).

| Picture | Shows | Script | Recorded data | Remade by | Netlists |
|---|---|---|---|---|---|
| calibration.png | code and count of every trial of the search | plots/calibration.py | calibration_trials.csv | a signoff run, see below | int1 extracted, other blocks schematic |
| oscillator_sweep.png | oscillator frequency against code | plots/oscillator.py | oscillator_sweep.csv, oscillator_sweep.md | `make oscsweep` | int1 extracted, relax and bias schematic |
| spectrum_tt.png, spectrum_ss_cold.png, spectrum_ff_hot.png | spectrum of the loop at each corner, on transistors and in the noiseless model | plots/spectrum.py | spectrum_tt.md, spectrum_ss_cold.md, spectrum_ff_hot.md | `make spectrum` | int1 extracted, other blocks schematic; model |
| model_spectrum.png | spectrum of the model at -6 dBFS | plots/model.py | none | `make modelplots` | model |
| model_sndr.png | SNDR of the model against input level | plots/model.py | model_sndr.csv | `make modelplots` | model |
| int1_layout.png | the drawn int1 with its regions labelled and its size | layout/int1_png.py | build/layout/int1.gds | see the layout of int1 | layout |

Each recorded file names the run that wrote it (command, corner, date and commit). Bitstreams are written to build/plots as hex, most significant bit first, under two comment lines.

## Calibration search

The picture shows the code and the count of 32 MHz cycles over eight oscillator periods for each of the six trials of the SAR search at tt, ss_cold and ff_hot. The last trial counts the neighbour of the fifth on the other side of 128, and the controller keeps whichever of the two counts lies nearer to 128. The data come from the system bench of a full `signoff run signoff/modulator.toml`, which prints `trialN_code` and `trialN_count` in each corner's log. The report itself holds only the row figures, so the script reads the logs beside it:

    python3 plots/calibration.py build/signoff/modulator/report.json

This rewrites calibration_trials.csv from the run and redraws the picture. The recorded data come from the CI run of commit cab60d1 on 2026-12-22 (calibrated codes 12 at tt, 3 at ss_cold and 25 at ff_hot).

## Oscillator frequency against code

`make oscsweep` runs plots/oscillator.sp at codes 0, 4, 8, ..., 28 and 31 at each corner, one oscillator with its own bias cell per run. Two corners run side by side with one code at a time in each, so at most two simulations run at once. The deck times eight periods from the seventh rising edge after the operating point, as the supply testbench does, and stops after the fifteenth edge at ss_cold. The picture marks 2 MHz (a count of 128), every code of the bank and the calibrated code of each corner from the calibration search above. The recorded run of 2026-12-22 at commit f35a4d2 (`make oscsweep`, two corners at a time, beside other simulations for part of the run) took 4.6, 4.4 and 6.0 CPU-minutes at tt, ss_cold and ff_hot (15.0 in all).

At the same code and corner, the oscillator alone on its bias cell runs 0.00 to 0.20% faster than in the system bench's search, over the eleven trials that share a swept code (codes 8, 12 twice and 16 at tt, 4 twice, 8 and 16 at ss_cold, 16, 24 and 28 at ff_hot, in the CI run above). At ff_hot, for example, code 16 gives 2.373 MHz here and 2.368 MHz in the search. Interpolated between the swept codes, the curves cross 2 MHz at codes 3.3 at ss_cold, 25.7 at ff_hot and 12.2 at tt. The search chose 3, 25 and 12. At ff_hot the system bench's oscillator counted 127 at code 25 and 129 at code 26.

## Transistor spectrum

`make spectrum` runs plots/spectrum_bench.py at tt, ss_cold and ff_hot side by side, one simulation at each corner at a time, and then records each corner with plots/spectrum.py from the log of its run, a failure included. `make spectrum-tt` (or ss_cold, ff_hot) runs one corner alone, and `SPECTRUM_CYCLES=4096` on the make command line sets a shorter record.

The loop of bias, int1, int2, comparator and dac runs on transistors at the corner's calibrated code, without the oscillator and the controller. The codes (12 at tt, 3 at ss_cold and 26 at ff_hot) are held in a table in the bench and come from the system bench's calibration search in the CI run of commit 8d002c8, which ran with device bypass, reltol 1e-3 and a 3 ns step. The CI run of commit bcdb096, at the present settings and with the quantizer's enable, found the same three codes. The CI run of commit cab60d1, with the relax comparator whose delay holds across the supply, found code 25 at ff_hot, where codes 25 and 26 counted 127 and 129, and the spectra were not run again. The sensor drives a coherent sine near 90 kHz (89.84 kHz over 8192 cycles, 101.56 kHz over 4096) through 500 Ohm a side, sized for -6 dBFS at the pins with the nominal 20 kOhm input resistors, and the clock comes through 50 Ohm with 200 ps edges. The integrators are released at 2 us and the bench takes 8192 bits (by default) at the rising clock edges from 128 cycles later. The deck runs at the loop decks' simulator options and largest step, which it takes from the system bench, on one thread.

The same bench first measures the model's parameters at the corner with the block decks of the sndr bench. The model then calibrates, holds the same code and converts the same source amplitude and frequency through the same source resistance, 32 records of the transistor record's length in one run, once with every noise source at zero and once with them all. Each record holds:

| Figure | Source |
|---|---|
| SNDR in 250 kHz, noiseless | transistors and the model's first record, with the model's mean, sigma and range over its 32 records |
| noise in 250 kHz and from 0.5 to 2 MHz, in dBFS | transistors and the model's first record |
| x1 and x2 at the decisions, rms and peak | transistors only, because the model writes no states |
| decision check over every decision after the release | transistors, with the decision threshold and update window of the system bench |
| SNDR with the model's noise, an estimate | the transistor record's noise in 250 kHz plus the noise power that the model's noise sources add to its mean over its records |

ngspice's transient analysis is noiseless, so the noise is added as a power in the band. The model's noise is the loop filter's thermal noise and the DAC's noise, both from .noise in the block decks (see the noise estimate of the model).

Judge a corner on its record against the model's spread over records of the same length. One record of this loop scatters by about 1.6 dB one sigma at 4096 cycles, even in the ideal loop, so a single model record alone is not the reference. A corner is short of the model when its transistor SNDR falls more than 2 dB below the model's mean, or when its noise-added estimate falls below 62 dB.

The recorded runs are `make spectrum SPECTRUM_CYCLES=4096` at commit f271885 on 2026-12-21, the three corners side by side, each 4096 cycles at 101.56 kHz. Transistor figures are int1 extracted with the other blocks schematic, and model figures come from the model with each corner's measured parameters.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Code | 12 | 3 | 26 |
| SNDR on transistors, noiseless | 69.3 dB | 64.7 dB | 73.6 dB |
| SNDR of the model, noiseless, first record | 70.7 dB | 66.5 dB | 71.1 dB |
| SNDR of the model, noiseless, mean and sigma of 32 records | 68.5 dB, 1.8 dB | 66.0 dB, 1.3 dB | 69.8 dB, 1.2 dB |
| Noise in 250 kHz, transistors and the model's first record | -75.3, -76.7 dBFS | -70.7, -72.5 dBFS | -79.7, -77.2 dBFS |
| Noise from 0.5 to 2 MHz, transistors and the model's first record | -30.5, -29.4 dBFS | -31.5, -28.1 dBFS | -31.2, -30.9 dBFS |
| x1 at the decisions, rms and peak, transistors | 139.3, 432.1 mV | 142.8, 455.0 mV | 133.2, 403.1 mV |
| x2 at the decisions, rms and peak, transistors | 73.4, 219.7 mV | 73.9, 250.9 mV | 70.8, 201.8 mV |
| Decisions checked, wrong, bs faults | 4231, 0, 0 | 4231, 0, 0 | 4231, 0, 0 |
| SNDR on transistors with the model's noise, estimate | 67.3 dB | 64.1 dB | 68.7 dB |
| CPU minutes, whole bench and transistor loop | 39.8, 37.9 | 47.7, 41.7 | 45.7, 43.8 |

Every corner lies within 2 dB of the model's mean (tt 0.8 dB and ff_hot 3.8 dB above it, ss_cold 1.3 dB below it) and every estimate is above 62 dB. No decision went against x2 beyond the threshold and no bs edge fell outside its update window in any of the three runs. An earlier run of the same bench at commit d3c517b, before the comparator's enable and the model's separate DAC edge delays, gave 70.4, 66.5 and 68.2 dB on the transistors, which shows the spread of one record. The spectra have not yet been run over 8192 cycles, which take about 80 CPU-minutes a corner.

## Model

`make modelplots` runs plots/model_bench.py through `signoff sim`. It first takes the model's parameters from the block decks at tt, as the sndr bench does, and then calibrates and converts a 50 kHz sine at -6 dBFS over 65536 cycles and at 14 levels from -80 to 0 dBFS over 16384 cycles each. The run of 2026-12-20 at commit f861404 took 1.6 CPU-minutes. The model calibrated to code 12 and gave 65.6 dB at -6 dBFS, the same figure as the sndr bench at tt, with a peak of 67.4 dB at -4 dBFS.

## Layout of int1

int1_layout.png is drawn by `python3 layout/int1_png.py build/layout/int1.gds doc/int1_layout.png` after `make layout`. KLayout renders the drawn layers, and the script then marks the regions in micrometres (the bank, the switch rows, the opamp, each group of resistors and capacitors), found from the kit devices that the layout places, and gives the cell's size in the title. The picture was last drawn on 2026-12-21 from the layout of the present script.
