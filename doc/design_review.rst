Design review
=============

The plan of the modulator was reviewed before design work by reviewers who had no part in it. They worked concrete cases through it (headroom, range, stability and start-up at the worst corner, the controller's sequences and the CPU time of the longest run), recomputed its budgets, and kept only faults that they could show with a failing case. A second reading of the plan and the specification added cases C1 to C4. The table keeps each fault, its fix and the run that covers it. A run marked *pending* is not built yet and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The relax delay and the ota's finite bandwidth add about 35 ns to the oscillator period at ss_cold. The search then trims the bank to the delay as well, and the integrators' RC ends 5 to 7% low although the frequency is right.
     - high
     - The period equation includes both terms. The oscillator integrator is a copy of int1 with the same ota, the tap ratio is set with the typical delays included, and the relax delay is held under 2 ns at ss_cold.
     - ``rc_error_pct`` of the system bench, every corner
   * - R2
     - With the banks blocking DC, the static DAC current or a small offset drives int1 to a rail, so every small-signal figure would be read on a saturated opamp.
     - high
     - Every .ac bench holds its operating point with a bench-only servo on the differential output, averages both DAC states where the DAC is present, and prints its figure only when the differential output is within 50 mV of zero.
     - opamp, psrr and stability benches
   * - R3
     - At ff, -40 C, with res and cap low, the RC product is 27.9% low, beyond the reach of a bank of 36 fixed and 31 switched units.
     - medium
     - Fixed with C2 below. The bank now reaches 1.39 times nominal capacitance.
     - system bench at ff, -40 C, 1.62 V with res and cap low, in ``make crossed``
   * - R4
     - The virtual grounds of int1 sit at the sensor common mode, as low as 0.76 V at 1.62 V. An lvt input stack of 0.73 V leaves 30 mV.
     - medium
     - The input pair's V_gs plus the tail's saturation voltage is held at 0.68 V or less at ss_cold.
     - opamp bench at ss_cold with the sensor at vdd/2 - 50 mV
   * - R5
     - A dead oscillator made every trial time out with a saturated count, so the search dropped every bit and raised eoc with code 0 and nothing to warn the SoC.
     - medium
     - A trial with no oscillator edge for 2048 cycles ends the search, loads the nominal code and raises ``cal_fail``.
     - stopped-oscillator and stopped-mid-search cases of the logic bench, which expect code 14 with ``cal_fail``; the slow-oscillator cases, which found the trial count wrapping past 4095 (see the note on the very slow oscillator)
   * - R6
     - With R_z = R_u/3 and I2 = 6 uA the loop coefficients were B/A = 2.21 and k0/A = 0.745 instead of 2 and 0.875, costing 2 to 5 dB of SQNR with extra loop delay.
     - medium
     - int2 carries R_z = R_u/2 + R_u/10 (6.0 kOhm) between its virtual ground and its bank (see D1), and the DAC's second cell gives I2 = 4/11 I1 (4.55 uA at tt), solved for the real loop delay.
     - sndr bench at every corner, which also prints the SNDR with 3 ns more and 3 ns less loop delay
   * - R7
     - Measurement copies of the oscillator and both integrators on the code pins made the calibrate-and-convert run take 20 to 30 minutes a corner.
     - medium
     - The system bench runs two decks: the whole circuit with no copies, then a short deck at the code that it found and at the nominal code.
     - CI run time, stated in the README
   * - R8
     - The input current flows through R_in and the 500 Ohm source, so full scale is 2.2 to 2.7% low against vref.
     - medium
     - The density is compared with the differential voltage at the pins, in % of the 1 Vpp span, and the datasheet states the source-impedance gain error.
     - ``function_typ`` and ``function_corners``
   * - R9
     - With the sensor common mode following vdd/2, supply ripple reaches the input, and one R_u of mismatch fails 50 dB in 43% of 20 samples.
     - medium
     - The psrr bench ripples only the IP's vdd, with the sensor common mode on a clean source, and R_in is eight R_u a side for a side-to-side sigma under 0.15%.
     - ``int1_psrr`` at 20 mismatch samples
   * - C1
     - A servo of two inductors from output to virtual ground forces the virtual grounds to the CMFB level (0.81 V at 1.62 V) instead of the sensor's 0.76 V, so gain and bandwidth were read with 50 mV of headroom that the product lacks.
     - medium
     - The servo acts on the differential output only, and the figures are printed only when the virtual-ground common mode is within 5 mV of the sensor's.
     - opamp bench at ss_cold
   * - C2
     - At ff, -40 C, inside the specified range, the RC is 27.9% low and needs 1.39 times nominal capacitance. A bank of 36 fixed and 31 switched units stops at 1.30, so calibration ends 6% off with ``cal_fail`` low.
     - medium
     - The bank has 31 fixed and 31 switched units of 87.1 fF, with nominal at 44.7 units (between codes 13 and 14), so it spans 0.69 to 1.39 of nominal. The timeout and the uncalibrated figures use the nominal code 14.
     - system bench at ff, -40 C, 1.62 V with res and cap low, in ``make crossed``
   * - C3
     - With no minimum reset time, a SoC that releases rst_n as soon as vdd is valid starts the search while the bias is still settling, and a slow first trial drops bit 4 for good.
     - medium
     - rst_n must stay low until 10 us after vdd and vref are valid. The system bench ramps the supply from 0 V and releases reset exactly 10 us later.
     - system bench, every corner
   * - C4
     - The period scales with the distance between the two trip points, so window-comparator offset is calibrated into the integrators' RC and had no budget and no mismatch run.
     - medium
     - A 3-sigma window error of 0.8% is allocated in the RC budget. relax makes both trips with one comparator whose input is switched between the two thresholds, so the comparator's offset moves the window but does not change its width.
     - ``window_mismatch`` and ``replica_tracking`` of the tracking bench, 10 mismatch samples at tt; replica_tracking is met, window_mismatch is listed in pending at 0.300% sigma against 0.267% (three sigma 0.90% against the 0.8% allocated)

The first transistor-level cut was then read as a design review reads it: its netlists, benches, sign-off configuration, pending list and the logs of one complete CI run, with one short deck of int1 and int2 at ss_cold, code 4, each on its own bias cell. Cases D1 to D5 come from that reading.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - In int2 the bank sat between the virtual ground and a node bk, with R_z from bk to the output. Switched-off units tied their free plate to vcm and still hung from bk, so R_z carried their current too, its drop settled over about 200 ns, and the bench's 20 to 80 ns slope window read int2's time constant 9.8% low at ss_cold. The loop coefficients also moved with the code.
     - high
     - R_z sits between the virtual ground and the bank, and the switches close on the bank side, so off units load only the output. R_z = 6.0 kOhm with I2 = 4/11 I1 is solved for 2.1 ns of excess loop delay (DAC 0.6 ns and 1/w_u 1.5 ns at tt).
     - ``rc_error_pct`` of int2 at every corner, with the slope taken 30 to 300 ns after the step; the sndr bench, whose model takes int2's R_z between the virtual ground and the bank
   * - D2
     - The calibrated frequency came from a separate deck whose oscillator shared a bias cell with integrator copies stepped into their rails, and no run recorded the counts of the search.
     - high
     - The system bench takes ``freq_error_pct`` from the eight periods that the counter timed at the final code in the calibrate-and-convert run, and prints the code and count of every trial. Its second deck gives every block a bias cell of its own and steps no integrator near the oscillator.
     - ``cal_freq`` and ``rc_error`` at every corner
   * - D3
     - The stability and opamp benches held code 14, while the product calibrates to about code 4 at ss_cold and near 31 at ff_hot.
     - medium
     - Both benches run at codes 0 and 31 at each of their corners, and the stability bench computes every margin in one loop over the loops and the codes.
     - ``stability_dm``, ``stability_cm``, ``int1_gain``, ``int1_ugb``
   * - D4
     - The supply bench timed three periods from the second rising edge, while vcm and the oscillator's common mode were still settling, and passed at 0.996% at ss_cold against a limit of 1%.
     - medium
     - The bench times eight periods, as the calibration counter does, from the seventh rising edge, which comes at twice the settling time seen at ss_cold, and prints the three frequencies beside ``shift_pct``. The bias filters feed only the DAC gates, so they do not delay the oscillator.
     - ``osc_supply`` at every corner
   * - D5
     - With the reset closed each virtual ground followed its output, so a collapsed output common mode cut off the input pair and held itself there. A 1 us dip of the supply to 0.3 V during the search latched both integrators at ss_cold.
     - medium
     - The reset gate reaches the output through ten R_u, so the virtual ground stays with the sensor and the reset cannot latch.
     - ``reset_dip`` (dip bench) at ss_cold, where the reset latched

The design after the corners, layout and model work was read again in the same way: its netlists, benches, sign-off configurations, pending list, design notes and the logs of one complete CI run on a clean clone. The transistor loop was run at each corner's calibrated code over 4096 and 1024 cycles, and the comparator and the DAC alone. Cases E1 to E5 come from that reading.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - At ngspice's default reltol, which every loop bench used, the quantizer in the whole loop decided against the sign of x2 in 226 of 4096 decisions at tt (up to 104 mV) and 608 at ss_cold, although the same x2 replayed into the comparator alone decided right. The wrong decisions act as an unshaped DAC error, so no transistor SNDR was known, and no bench would have noticed.
     - high
     - Every loop deck runs at reltol 1e-4 without device bypass, shown against reference runs at reltol 1e-5 with a 0.25 ns step (note on the simulator settings of the loop), and so do the latch benches (note on the settings of the latch benches). The system and agreement benches check every quantizer decision against the sign of x2 beyond 3 mV and every bs edge against the DAC's update window, and print the counts.
     - ``system_decisions`` and ``system_bs_edges`` at every corner, ``agreement_decisions`` and ``agreement_bs_edges`` at tt; the transistor spectrum at every corner (``make spectrum``)
   * - E2
     - The agreement row compares only the bitstream density at a quarter of full scale, which sees gain and offset. On the model, half of I2 moved it by 0.39 %FS while the SNDR fell by 15 dB, and 6 ns of extra loop delay moved it by nothing.
     - high
     - A row of the project's own compares the 99th percentile of |x2| at the 512 decisions of the agreement run, transistors against the model without noise. Loops 3 dB worse on the model move it past its 10% limit (description of the model).
     - ``model_shaping`` at tt, and its planted fault ``model_rz_dropped``, which drops R_z from the model's loop equations
   * - E3
     - The calibrate-and-convert deck ran with device bypass and a 3 ns step, chosen for run time and never shown against a reference. Its oscillator ran 0.58% fast, and the tt code moved on a change of trtol alone.
     - medium
     - The deck runs at the loop decks' options with a 1 ns step, which kept the first two trials' counts within one and their frequencies within 0.05% of the reference at tt, and, run through ``signoff sim``, within 0.03% of references in signoff's own simulator mode at tt and ss_cold. With device bypass the loop settled ten times slower at ff_hot, and with a 3 ns step the oscillator ran 0.4 to 0.5% fast.
     - the comparison in the note on the simulator settings of the loop; ``cal_freq``, ``rc_error`` and the decision rows at every corner
   * - E4
     - The DAC's edges were not measured for asymmetry, and the model's comparator offset came from an upward ramp alone, which cannot show hysteresis.
     - low
     - The model's parameter decks ramp the comparator up and down and report the hysteresis beside the offset, and take the charge-equivalent delay of rising and falling bits of I1 and I2. The model now switches each DAC at its own rising and falling delay, which costs 0.3 to 0.6 dB of model SNDR.
     - ``cmp_hysteresis_mv`` and the four DAC delays, printed by the sndr bench at every corner
   * - E5
     - Read as an integrator would, the datasheet gave FoM_S as 116.7 dB where SNDR + 10·log10(BW/P) with P in watts gives about 146 dB. Its crossed-corner summary quoted figures that doc/crossed.md did not hold and called code 29 the nearest to a bank end while two corners ended on code 31. ``make typ`` printed nothing for its whole run, and the README gave neither its run time nor where its table is written, nor a setup step. The datasheet gave no clock accuracy (the search counts clock cycles, so a clock error moves the RC product one for one), no logic levels or bs timing, and no current at other corners or during calibration. cal_fail covered a stopped oscillator only, not a search that ends on a bank end with its count still off.
     - medium
     - The controller raises cal_limit when the search ends on code 0 or 31 with its final count more than 2% from 128, and the datasheet says what to do after it and after cal_fail. The datasheet gives FoM_S and the supply current in reset, during the search and while converting at every corner, the clock's accuracy, high time, edges and jitter, every digital pin's levels and timing with the edge to sample bs on, and the code pins in reset and during the search. Its crossed-corner section quotes only what doc/crossed.md holds, which now lists each search with its final count and every figure outside a limit of another corner. ``make typ`` prints the search as the controller decides it, and the README has a setup step, the typical run's time and table, and the terms of its results table.
     - The logic bench's bank-end cases (counts either side of 2% at codes 0 and 31); the supply-current figures of the system bench at every corner; ``python3 crossed/run.py --report`` on the crossed run of commit 95d2805; a reading of the README and the datasheet from a clean clone
   * - E6
     - The PSRR row was silent on the dac's bit. An oscillator slower than 16 us at code 0 ended on code 1 with no flag.
     - low
     - The datasheet states both.
     - Reading the psrr deck and the controller
   * - E7
     - The supply bench held code 14. At ss_cold, calibrated on code 3, the oscillator shifted 1.30%.
     - high
     - The bench also times the calibrated code, and relax's comparator delay no longer follows the supply.
     - ``osc_supply`` at every corner
