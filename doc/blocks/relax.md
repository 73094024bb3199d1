# relax

The relax cell turns a copy of int1 into a relaxation oscillator. It holds one continuous-time comparator, an input multiplexer that chooses which threshold the comparator sees, the drive switches, two resistor ladders across the supply and the enable logic. Drive and thresholds are both fractions of vdd, so the period depends only on resistor ratios, the bank and the loop delays.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| en | input | high runs the oscillator once the start-up hold has ended, low stops it at once with osc low |
| ib | input | 12.5 uA from the bias cell (ib_relax), terminated in its own diode |
| outp, outn | input | outputs of the integrator copy |
| drvp, drvn | output | drive into the integrator's inp and inn |
| osc | output | full-swing square wave for the calibration logic |

## Operation

The drive ladder is eight R_u in series with taps dpos and dneg at 5/8 and 3/8 of vdd and a mid tap between them. While the state is low, drvp connects to dpos and drvn to dneg, so the integrator output vd = V(outp) - V(outn) ramps up. While the state is high the connection is crossed and vd ramps down.

The threshold ladder (25 R_u, built as 4 R_u + R_u/4 at each end and 3 R_u + R_u/6 between the taps) places tp and tn at 0.5 vdd plus and minus 0.1357 vdd, so V_th = V(tp) - V(tn) = 0.2714 vdd (0.489 V at 1.8 V). The taps carry no DC load, and MIM capacitors to both rails hold them against kickback from the multiplexer.

One comparator serves both thresholds. It sums two NMOS pairs (lvt, L=0.5 W=12) into a mirror of lvt PMOS at L=0.7 W=32: the first pair compares the two upper signals and the second pair the two lower ones, lifted by lvt PMOS followers. The multiplexer feeds it (outp - tp) + (tn - outn) while vd rises and (tp - outn) + (outp - tn) while vd falls, which is vd - V_th and vd + V_th. The comparator output is the state, so a trip swings the input by 2 V_th in the same direction and the loop is regenerative without a separate latch. Because the same devices decide both trips, their offset moves the window but does not change its width.

Each of the two tails and the second-stage sink carries 100 uA (eight bias units). The long lvt load holds node x at about 0.72 V at the trips at 1.62 V and ss_cold, against 0.50 V with the former short load, so the follower-fed pair stays in saturation, and it gives the first stage most of the comparator's gain. Its large nodes then make the delay slew-limited, with swings set by the devices rather than by the supply. The delay is about 6.7 ns a trip, against 2.6 ns for the former short-channel comparator, but it hardly changes across the supply range, which the shorter one did by 1 ns at ss_cold (see the note on the oscillator supply shift at the calibrated code). The tap ratio takes up the longer delay at tt, and only its spread over the corners, 0.7 ns, remains as an error of the calibration.

When en is low the state is forced low, osc is low, all four drive switches are open and drvp and drvn are tied to the mid tap, so the integrator receives no drive. Note that the ladders stay on and draw about 38 uA at 1.8 V.

### Start-up hold

The cell stays in this disabled state for a while after en rises, until the integrator copy's output common mode is back near vcm. The copy's ota has no bias while en is low, so its outputs sit at vdd. Once biased, its common-mode loop pulls them down so fast that the bank drags the virtual grounds below the input pair's range, and the outputs rest at the low rail until the virtual grounds recover through R_in (about 1 us at ss_cold and 0.5 us at tt). With both outputs far from vcm, one input pair compares the upper signals and the other the lower ones, and each is fully steered by the common-mode error in opposite directions. The multiplexer then reverses the sign of what is left, so the loop through the state is negative and rings at 250 to 750 MHz. The hold keeps the multiplexer still and the drive neutral until that phase is over.

Two lvt NMOS devices with their gates on outp and outn pull the node railed low while either output is above their threshold, against a small PMOS source. While railed is high, a weak NMOS clears the timer node tmr, which a PMOS source of W/L 1/32 of the PMOS reference charges into a 10 x 10 um MIM capacitor. When tmr crosses the inverter's threshold, a PMOS latches it high and run (en and tmr) rises. Its complement, stop, drives the state NOR, the up-drive NOR and the neutral switches, which en and enb drove before. The timer trips 0.18 to 0.25 us after the outputs leave the low rail. That covers their fall from vdd, which takes less than 0.2 us from en at every corner, and their return to the common mode. A fall of en clears the timer through a strong NMOS that overrides the latch, so the oscillator stops at once. Once latched the hold ignores the outputs, and the devices on outp and outn add only their gate capacitance of about 1 fF to each output.

Where en is high from the operating point, as in the tracking bench, the oscillator plot deck and the measurement deck of the system bench, the timer is charged at the operating point and the cell runs from the start.

## Results

All figures are from relax's schematic. The stand-in rows use an ideal integrator in a scratch deck, which isolates relax. The remaining rows use the real int1 and bias.

| Figure | Deck, corner | Value |
|---|---|---|
| Delay t_d, from the period at code 14 through the period equation | sndr bench's oscillator deck, int1 extracted, tt, ss_cold, ff_hot | 6.71, 6.68, 5.99 ns |
| The same, with the former comparator (50 uA tails, short pairs and load) | int1 and bias, tt, codes 13 and 14 | 2.55 ns |
| Period spread from relax mismatch, 7 samples | stand-in, tt, first cut | 0.16% (one sigma) |
| Window centre shift from mismatch, 7 samples | stand-in, tt, first cut | up to 38 mV |
| Supply current while running, comparator, logic and ladders | oscillator alone on its bias cell, int1 extracted, tt, code 12, 1.8 V | 0.348 mA (0.215 mA with the former comparator) |
| Static window width against 2 V_th, no mismatch | tracking, tt, `signoff sim` of 2026-12-22 | -0.31% (+0.59% with the former comparator) |
| Static window width against 2 V_th, 10 mismatch samples, first cut (25 uA tails, narrower ladder) | tracking, tt | +0.48% mean, 0.24% sigma |
| Static window width against 2 V_th, 10 mismatch samples, 50 uA tails and widened ladder | tracking, tt, CI run of 2026-12-20 | 0.318% sigma, missing the row's 0.267% |
| The same, with the tracking bench's step held to 1 ns and its ramp at 40 uV/ns | tracking, tt, `signoff sim` of 2026-12-21 | 0.300% sigma, missing the row's 0.267% |
| The same, with the start-up hold (a new draw of the relax devices' mismatch) | tracking, tt, `signoff sim` of 2026-12-22 | 0.309% sigma, missing the row's 0.267% |
| The same, with the long comparator and the 25-unit threshold ladder | tracking, tt, `signoff sim` of 2026-12-22 | 0.312% sigma, missing the row's 0.267% |
| Start-up hold, en to release | sndr bench's oscillator deck, int1 extracted, tt, ss_cold, ff_hot | 0.97, 1.46, 0.69 us |

The sndr bench takes the delay from the period, with the measured unit RC and opamp bandwidth and the tap ratio of 1.50, so it includes the settling of the drive nodes through the 7.5 kOhm ladder tap and the drive switches. It misses the architecture's targets of 1.5 ns at tt and 2 ns at ss_cold, which the former comparator also missed, and its spread over the three corners is 0.72 ns.

## Window testbench

The tracking testbench (benches/tracking.sp) measures the static window with the relax cell's real inputs and ladders. A bench ramp through 500 Ohm a side, riding on the sensed output common mode of an oscillator copy of int1, crosses a band of 12% of V_th around each threshold at 20 uV/ns. A trip is read where the state node first leaves its rail by 10% of vdd, and window_error_pct is the width between the two trips against 2 V_th. The row window_mismatch holds the sigma of 10 samples at tt to 0.267%, a third of the 0.8% that the RC budget allocates at three sigma (see the note on the window width under mismatch). The comparator misses this row, and the row is listed in pending with its best figure and the attempts made.

