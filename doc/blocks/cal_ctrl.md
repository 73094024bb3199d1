# Calibration controller

cal_ctrl (rtl/cal_ctrl.sv) sets the 5-bit bank code of int1, int2 and the oscillator by a successive-approximation search at every power-up. It runs on clkb at 32 MHz and resets asynchronously on rst_n. The oscillator output is synchronized by two flip-flops, and the controller acts on its rising edges only. The same RTL runs inside the transistor-level system bench through ngspice's d_cosim, wrapped by rtl/cal_ctrl_cosim.sv into one input vector {osc, rst_n, clk} and one output vector {cal_limit, q_en, lf_reset, osc_en, cal_fail, eoc, code}. The wrapper also prints each trial's code and count, the end of the search and eoc as the simulation runs, so that a transistor-level calibration shows its progress.

## Ports

| Port | Direction | Description |
|---|---|---|
| clk | input | 32 MHz clock (clkb from the clock buffer) |
| rst_n | input | asynchronous reset, active low |
| osc | input | calibration oscillator output, asynchronous |
| code[4:0] | output | bank code, 16 in reset, the result after eoc |
| eoc | output | high once the search has ended, held until reset |
| cal_fail | output | high when a trial saw no oscillator edge for 2048 cycles |
| cal_limit | output | high when the search ended on code 0 or 31 with the final count more than 2% from 128 |
| osc_en | output | enables the oscillator from the first clock after reset until the end |
| lf_reset | output | closes the integrator reset from the first clock after reset until eoc |
| q_en | output | enables the quantizer for the last 64 cycles before eoc and after it, low in reset and during the search |

## Parameters

| Parameter | Value | Meaning |
|---|---|---|
| WAIT_CYCLES | 128 | cycles from reset to the first trial |
| PERIODS | 8 | oscillator periods counted in each trial |
| TARGET | 128 | count of eight periods at 2 MHz |
| TIMEOUT | 2048 | cycles without an oscillator edge that end the search |
| SETTLE_CYCLES | 64 | cycles with the quantizer running and the reset closed before eoc |
| FALLBACK | 14 | nominal code loaded when the search gives up |
| LIMIT_PERCENT | 2 | distance of the final count from TARGET, in percent, beyond which a search that ends on a bank end raises cal_limit |

## Operation

| State | Action | Leaves when |
|---|---|---|
| WAIT_START | raises osc_en and lf_reset, counts cycles | 128 cycles have passed |
| DISCARD | skips the oscillator period in which the code changed | a rising edge arrives |
| COUNT | counts clock cycles | eight more rising edges have arrived |
| DECIDE | keeps the trial's bit when the count is below 128 and sets the next trial | at once, to DISCARD or SETTLE |
| SETTLE | lowers osc_en, raises q_en, keeps lf_reset high, counts cycles | 64 cycles have passed |
| DONE | raises eoc, lowers lf_reset, holds the code and q_en | reset only |

The search starts from code 16 and tries bits 4 to 0 in turn. A bit is kept when eight periods take fewer than 128 cycles, because a fast oscillator means a small RC and needs more bank units. After bit 0 a sixth trial counts the neighbouring code on the other side of 128 (the last trial plus one if bit 0 was kept, minus one if it was dropped), and the code whose count lies nearer 128 is kept. A tie keeps the fifth trial. When all five bits are kept the search ends on code 31 without the sixth trial.

The decision that ends the search also sets cal_limit, from the code it keeps and that code's own count. The flag rises when the code is 0 or 31 and the count lies more than LIMIT_PERCENT of TARGET from it, that is more than 2.56 counts, so at 125 or below and at 131 or above. The RC product then lies beyond the bank by about that much, and the SoC learns that the coefficients are not held. A timeout leaves cal_limit low, and reset clears it.

The trial count holds at 4095 instead of wrapping, so an oscillator with a period between 512 and 2048 cycles drops every bit. Where the period is 512 cycles or more at code 0 as well, the fifth trial (code 1) and the sixth (code 0) both count 4095, and the tie of the two saturated counts keeps code 1, so the search ends on code 1 with neither cal_fail nor cal_limit raised (see the note on the very slow oscillator). A period under 512 cycles at code 0 leaves code 0 nearer 128, and cal_limit rises. A trial in DISCARD or COUNT that sees no rising edge for 2048 cycles ends the search at once with code 14 and cal_fail high.

Every search ends in SETTLE, the timeout included. While the search runs, q_en is low, so the quantizer holds its last decision and the DAC does not switch, which saves the comparator's and the DAC's switching current and most of the transistor simulation's time. The held DAC bit then drives int1 and int2 to a rail through their reset leaks (ten R_u, a DC gain of five for int1). In SETTLE the oscillator is disabled and q_en rises, so the loop runs as a damped modulator with the reset still closed. At tt it left the rails within 0.8 us, and SETTLE gives it 2 us, so the integrators are in their normal state when DONE opens the reset and raises eoc one cycle later.

A calibration takes 4 us of wait, about nine oscillator periods for each of the six trials and 2 us of SETTLE. On the oscillator model with its design parameters eoc comes with code 13 about 33 us after reset, and with codes 31 and 0 after 26 us and 37 us at 0.7 and 1.4 times the design RC. A stopped oscillator gives eoc 70 us after reset.

## Testbench

The self-checking testbench (benches/logic/cal_ctrl_tb.sv) runs cal_ctrl in Icarus with the oscillator model (model/relax_osc.sv) on its code and osc_en. Every stop, glitch and exact count is made in the testbench, in a path between the model's output and the controller's osc input. The path also delays the oscillator by a random 1 to 30 ns in each case, and reset is released at a random point of the clock cycle, from a fixed seed.

The expected result is worked out from the oscillator's period equation, with each half period rounded to the model's 1 ps grid, and not from the controller. A trial at a code can count floor or ceil of eight periods over the clock period, widened by the chatter width where there is chatter, and no more than 4095. The search must end on the code whose eight-period count lies nearest 128, or on its neighbour where the neighbour's closest possible count is no farther from 128 than the nearest code's farthest one. The following checks are also made in every search:

- the first trial is on code 16, and each next trial keeps or drops one bit and sets the next,
- a bit is kept only where the count can be below 128, and dropped only where it can be 128 or more,
- the sixth trial is next to the fifth, and the result is one of the two,
- the search ends (q_en rises) within the time that the wait and the trial periods allow, and eoc comes 64 cycles later,
- from the third clock edge after reset every cycle is searching (osc_en and lf_reset high, q_en low), settling (lf_reset and q_en high, osc_en low) or done (eoc and q_en high, osc_en and lf_reset low), in that order,
- cal_limit is high when the search ends on code 0 or 31 and every count that the equation allows for that code lies more than 2% from 128, low when every such count lies within 2%, and either where the range straddles the limit,
- the code, eoc, cal_fail and cal_limit hold for 3 us after eoc.

| Case | Runs | What it checks |
|---|---|---|
| RC sweep | rc_scale 0.55 to 1.80 in steps of 0.01 | the search across the bank and beyond both ends, where it must end on code 31 or 0 |
| Exact count | rc_scale that puts eight periods at exactly 4000 ns on each code 0 to 31 | a count of exactly 128 drops the bit, and the search ends on that code |
| Bank ends | counts of 126.4, 124.6, 129.6, 131.4, 100 and 160 at code 31 or 0, then a search at the design RC | cal_limit stays low for counts within 2% (126 to 127 at code 31, 129 to 130 at code 0) and rises beyond it, and a new search clears it |
| Slow oscillator | 4160, 6200, 8250 and 12000 counts at code 16 | counts beyond 4095 drop every bit, and no cal_fail is raised |
| Stopped oscillator | osc held low, and held high, from reset | code 14 and cal_fail, with the search ending 2176 to 2178 cycles after reset |
| Stop in the search | osc stops a quarter period after rising edge 3, 9, 14, 19, 30, 45 or 53, from the wait to the sixth trial | code 14 and cal_fail, with the search ending 2049 to 2052 cycles after the last rising edge |
| Reset in the search | rst_n low for 100 ns or 2 us in the wait and after 5, 20, 40 and 56 edges | every output at its reset value during reset, cal_limit included, then a complete search |
| Reset after a failure | a stopped search, then reset and a running oscillator | cal_fail is cleared and the search is right |
| Chatter | every edge bounces twice within 3.5 ns, rc_scale 0.6 to 1.8 | edges that bounce within one clock period count once |
| Mid-phase pulses | a 5 ns pulse in each half period, placed between two clock edges, rc_scale 0.6 to 1.8 | pulses that no clock edge samples change nothing |
| Start-up burst | 700 MHz chatter for 0.6 us after osc_en rises, rc_scale 0.8 to 1.2 | chatter during the wait changes nothing |

Note that a pulse that spans a clock edge is sampled and counted as a rising edge, which no case exercises. The testbench prints one line per case and, at the end, the number of failed checks as `failures = N`. It stops with an error if the simulation runs past 100 ms.

## Reset test

The reset test (benches/logic/cal_ctrl_reset_tb.sv) runs the co-simulation wrapper, so that the wrapper's port order is exercised too. Every input starts unknown. Reset is then asserted with the clock stopped, held for 8 cycles with the clock running, and released between two clock edges with osc low, and the controller runs 200 more cycles. Every output bit is sampled at those four points and at every cycle after release, and the test prints `reset_unknowns = N`, the number of the eleven output bits that were X or Z at any sample.

## Running the benches

`python3 benches/logic.py` compiles both testbenches with `iverilog -g2012 -Wall`, runs them, and prints `failures = N` and `reset_unknowns = N`. It exits non-zero when a compilation or a simulation fails or a figure line is missing. It is the command bench logic in signoff/modulator.toml, judged by the rows logic_bench and logic_reset. Run it with `signoff sim signoff/modulator.toml logic --corner tt`.

| Figure | Value | Run |
|---|---|---|
| failures | 0 (220 cases, 5603 checks, cal_limit raised in 68 of them) | `signoff sim signoff/modulator.toml logic --corner tt` on the RTL and testbenches of commit 58b136a, 2026-12-21, model |
| reset_unknowns | 0 | same run, RTL |

The run takes about 5 s of CPU time.

The planted fault tests/faults/keep_on_target.patch makes DECIDE keep a bit when the count equals 128. With it applied to a copy and `make rtl` run there, the same command gave failures = 50, one in each of 50 cases: the exact-count case at every code from 1 to 31, and 19 sweep, glitch and reset cases in which a trial counted exactly 128 and kept its bit. Every one of those searches still ended on an allowed code, so it is the check of each bit decision that finds the fault.

## Flow

flow/cal_ctrl.tcl runs the stock OpenROAD flow scripts for sky130hd from synthesis to the final report, with flow/config.mk and the constraints in flow/cal_ctrl.sdc, and then times the routed database by itself. It works in $SIGNOFF_DIR/orfs, under the project's build folder, with two threads and TMPDIR=/tmp for Yosys's abc. Run it through `signoff sim signoff/modulator.toml flow --corner tt`, which is the command bench flow. It prints `slack_ns`, the worst of setup and hold at both corners, and `violations`, the count of the last detailed routing iteration, and fails when the flow stops or a report or figure is missing.

The constraints set a 31.25 ns clock with 0.25 ns of uncertainty, 20% of the period as input and output delay, and a derate of 0.95 on early and 1.05 on late delays. The flow repairs and reports two corners, slow (sky130_fd_sc_hd ss, -40 C, 1.60 V, next to the slow corner's 1.62 V) and fast (ff, -40 C, 1.95 V, the fastest library, which covers the fast corner at 85 C too), with a hold margin of 0.1 ns. The final timing reads the extracted parasitics of the flow's own 6_final.spef with the clock propagated. The flow's `make lvs` fails as installed and is not used.

| Result | Value |
|---|---|
| Setup slack, slow | 21.509 ns |
| Hold slack, slow | 0.822 ns |
| Setup slack, fast | 23.778 ns |
| Hold slack, fast | 0.091 ns |
| slack_ns | 0.091 ns |
| violations | 0 |
| Standard cells, without fill and tap cells | 576, of which 74 are flip-flops and 39 hold delay cells |
| Cell area (report_design_area) | 5710 um2 at 50% utilization |

These come from the run of `signoff sim signoff/modulator.toml flow --corner tt` on the RTL of commit 58b136a on 2026-12-21, with the timing after detailed routing and RC extraction. The stock flow took 380 s of wall time on two threads, most of it in pin access, which the global and the detailed router each run. Before cal_limit was added the controller had 547 cells and 5249 um2 (run of commit 60671b6).
