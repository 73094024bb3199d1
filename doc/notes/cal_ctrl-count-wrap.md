# Controller kept a bit on a very slow oscillator

The slow-oscillator cases of the logic testbench scale the model's RC so far that eight periods at code 16 take 4160, 6200, 8250 and 12000 clock cycles. Every trial should then drop its bit and the search should end on code 0 without cal_fail, because each period is still shorter than the 2048-cycle timeout. The controller ended on codes 17, 1 and 16 instead, and kept bits whose counts were far above 128 (bit 4 at 4160 and 8250 counts, bit 0 at 4224).

## Cause

The cycle counter of a trial is 12 bits wide, so it wrapped past 4095. A count of 4160 read as 64, below the target, and the bit was kept. Any oscillator with a period between 512 and 2048 clock cycles (16 to 64 us) could do this, so a nearly dead oscillator could give an arbitrary code with a normal eoc, which is the failure that cal_fail was added to report.

## Fix

The counter now holds at 4095 during a trial. An oscillator with a period of 512 to 2048 cycles then drops every bit. Where the period is 512 cycles or more even at code 0, the counts of the fifth trial (code 1) and the sixth (code 0) both hold at 4095, and the tie keeps the fifth, so the search ends on code 1 with no flag raised. The 8250 and 12000 count cases end so. At 4160 and 6200 counts at code 16 the count at code 0 stays below 4095, so the search ends on code 0 with cal_limit high. Counts below 4095 are unchanged, so a normal search gives the same trials and code as before. The slow-oscillator cases remain in the testbench, and the testbench treats 4095 as the highest count a trial can give.
