# vcm_offset: a mismatch row takes one value a run

The first mismatch deck printed error_mv at no load and at 100 uA either way. signoff gave the row no value in any of its 20 samples, because a statistic needs one value a sample. The deck now prints error_mv at no load only and echoes the two loaded values beside it. The load moves the pin by about 1 mV in every sample, and the corner rows of the vcm bench hold that part.
