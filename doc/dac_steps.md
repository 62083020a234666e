# Trim DAC steps

The trim DAC steers 31 equal unit currents between trim_p and trim_n. Each code step moves one unit's worth from trim_p to trim_n, and at the major step from code 15 to code 16 the 16 units of bit 4 replace the 15 of the lower bits, so the units' mismatch shows most there. The search needs only that every step is positive and none is near two LSB. A step below is the change of the differential current (trim_n minus trim_p) from the code below, in LSB of the end-point line, whose LSB is twice the unit current.

Made on 2026-12-22 by `make dac-steps` (`signoff sim records/dac_steps.toml steps --corner fs_hot --samples 2`, then `measure/dac_steps.py`) from commit 2b58078. The table is mismatch sample 1 of signoff's fixed-seed draw at fs_hot, with the trim DAC simulated from its extracted layout.

| Code | Bits that change | Step (LSB) | Step (nA) |
|---|---|---|---|
| 1 | 0 | 1.0013 | 35.878 |
| 2 | 1, 0 | 1.0051 | 36.013 |
| 3 | 0 | 1.0013 | 35.878 |
| 4 | 2, 1, 0 | 0.9290 | 33.287 |
| 5 | 0 | 1.0013 | 35.878 |
| 6 | 1, 0 | 1.0051 | 36.013 |
| 7 | 0 | 1.0013 | 35.878 |
| 8 | 3, 2, 1, 0 | 1.0099 | 36.188 |
| 9 | 0 | 1.0013 | 35.878 |
| 10 | 1, 0 | 1.0051 | 36.013 |
| 11 | 0 | 1.0013 | 35.878 |
| 12 | 2, 1, 0 | 0.9290 | 33.287 |
| 13 | 0 | 1.0013 | 35.878 |
| 14 | 1, 0 | 1.0051 | 36.013 |
| 15 | 0 | 1.0013 | 35.878 |
| 16 | 4, 3, 2, 1, 0 | 1.2032 | 43.112 |
| 17 | 0 | 1.0013 | 35.879 |
| 18 | 1, 0 | 1.0050 | 36.013 |
| 19 | 0 | 1.0013 | 35.878 |
| 20 | 2, 1, 0 | 0.9290 | 33.287 |
| 21 | 0 | 1.0013 | 35.878 |
| 22 | 1, 0 | 1.0051 | 36.013 |
| 23 | 0 | 1.0013 | 35.878 |
| 24 | 3, 2, 1, 0 | 1.0099 | 36.188 |
| 25 | 0 | 1.0013 | 35.878 |
| 26 | 1, 0 | 1.0051 | 36.013 |
| 27 | 0 | 1.0013 | 35.878 |
| 28 | 2, 1, 0 | 0.9290 | 33.287 |
| 29 | 0 | 1.0013 | 35.878 |
| 30 | 1, 0 | 1.0051 | 36.013 |
| 31 | 0 | 1.0013 | 35.878 |

The smallest step is 0.9290 LSB (to code 20) and the largest 1.2032 LSB (to code 16), so no step is negative or double. The unit current of this sample is 17.92 nA.

You rerun the record after a change to the trim DAC with `make dac-steps`.
