# relax

The relax cell turns a copy of int1 into a relaxation oscillator. It holds one continuous-time comparator, an input multiplexer that chooses which threshold the comparator sees, the drive switches, two resistor ladders across the supply and the enable logic. Drive and thresholds are both fractions of vdd, so the period depends only on resistor ratios, the bank and the loop delays.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| en | input | high runs the oscillator, low stops it with osc low |
| ib | input | 12.5 uA from the bias cell (ib_relax), terminated in its own diode |
| outp, outn | input | outputs of the integrator copy |
| drvp, drvn | output | drive into the integrator's inp and inn |
| osc | output | full-swing square wave for the calibration logic |

## Operation

The drive ladder is eight R_u in series with taps dpos and dneg at 5/8 and 3/8 of vdd and a mid tap between them. While the state is low, drvp connects to dpos and drvn to dneg, so the integrator output vd = V(outp) - V(outn) ramps up. While the state is high the connection is crossed and vd ramps down.

The threshold ladder (27 R_u, built as 4 R_u + R_u/6 at each end and 3 R_u + R_u/4 between the taps) places tp and tn at 0.5 vdd plus and minus 0.1403 vdd, so V_th = V(tp) - V(tn) = 0.2806 vdd (0.505 V at 1.8 V). The taps carry no DC load, and MIM capacitors to both rails hold them against kickback from the multiplexer.

One comparator serves both thresholds. Each of its two tails and its second-stage sink carries 50 uA (four bias units), which keeps its delay from following the supply at slow, cold transistors (see the note on the oscillator supply shift at slow transistors with low passives). It sums two NMOS pairs into a PMOS mirror: the first pair compares the two upper signals and the second pair the two lower ones, lifted by lvt PMOS followers. The multiplexer feeds it (outp - tp) + (tn - outn) while vd rises and (tp - outn) + (outp - tn) while vd falls, which is vd - V_th and vd + V_th. The comparator output is the state, so a trip swings the input by 2 V_th in the same direction and the loop is regenerative without a separate latch. Because the same devices decide both trips, their offset moves the window but does not change its width.

When en is low the state is forced low, osc is low, all four drive switches are open and drvp and drvn are tied to the mid tap, so the integrator receives no drive. Note that the ladders stay on and draw about 38 uA at 1.8 V.

## Results

All figures are from the schematic. The stand-in rows use an ideal integrator in a scratch deck, which isolates relax. The remaining rows use the real int1 and bias.

| Figure | Deck, corner | Value |
|---|---|---|
| Delay t_d, mean of both trips | stand-in, tt | 1.7 ns |
| Delay t_d, mean of both trips | int1 and bias, tt, codes 13 and 14 | 2.55 ns |
| Delay t_d, mean of both trips | int1 and bias, ss_cold, code 5 | 3.4 ns |
| Period spread from relax mismatch, 7 samples | stand-in, tt | 0.16% (one sigma) |
| Window centre shift from mismatch, 7 samples | stand-in, tt | up to 38 mV |
| Supply current at 1.8 V, comparator, logic and ladders | stand-in, tt | 0.16 mA |
| Static window width against 2 V_th, no mismatch | tracking, tt | +0.59% |
| Static window width against 2 V_th, 10 mismatch samples, first cut (25 uA tails, narrower ladder) | tracking, tt | +0.48% mean, 0.24% sigma |
| Static window width against 2 V_th, 10 mismatch samples, 50 uA tails and widened ladder | tracking, tt, CI run of 2026-12-20 | 0.318% sigma, missing the row's 0.267% |
| The same, with the tracking bench's step held to 1 ns and its ramp at 40 uV/ns | tracking, tt, `signoff sim` of 2026-12-21 | 0.300% sigma, missing the row's 0.267% |

The delay is measured from the crossing of plus or minus V_th by vd to the crossing of drvp and drvn, so it includes the settling of the drive nodes through the 7.5 kOhm ladder tap. It misses the targets of 1.5 ns at tt and 2 ns at ss_cold.

## Window testbench

The tracking testbench (benches/tracking.sp) measures the static window with the relax cell's real inputs and ladders. A bench ramp through 500 Ohm a side, riding on the sensed output common mode of an oscillator copy of int1, crosses a band of 12% of V_th around each threshold at 20 uV/ns. A trip is read where the state node first leaves its rail by 10% of vdd, and window_error_pct is the width between the two trips against 2 V_th. The row window_mismatch holds the sigma of 10 samples at tt to 0.267%, a third of the 0.8% that the RC budget allocates at three sigma (see the note on the window width under mismatch). The comparator with 50 uA tails misses this row, and the row is listed in pending with its best figure and the attempts made.

