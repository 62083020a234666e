# Trim DAC steps

The trim DAC steers 31 equal unit currents between trim_p and trim_n. Each code step moves one unit's worth from trim_p to trim_n, and at the major step from code 15 to code 16 the 16 units of bit 4 replace the 15 of the lower bits, so the units' mismatch shows most there. The search needs only that every step is positive and none is near two LSB. A step below is the change of the differential current (trim_n minus trim_p) from the code below, in LSB of the end-point line, whose LSB is twice the unit current.

Made on 2026-12-22 by `make dac-steps` (`signoff sim records/dac_steps.toml steps --corner fs_hot --samples 2`, then `measure/dac_steps.py`) from commit 39ed006 with uncommitted changes to 10 files that make the figures. The table is mismatch sample 1 of signoff's fixed-seed draw at fs_hot, with the trim DAC simulated from its extracted layout.

| Code | Bits that change | Step (LSB) | Step (nA) |
|---|---|---|---|
| 1 | 0 | 0.9833 | 18.595 |
| 2 | 1, 0 | 0.9943 | 18.804 |
| 3 | 0 | 0.9832 | 18.593 |
| 4 | 2, 1, 0 | 1.0036 | 18.979 |
| 5 | 0 | 0.9832 | 18.593 |
| 6 | 1, 0 | 0.9943 | 18.804 |
| 7 | 0 | 0.9832 | 18.593 |
| 8 | 3, 2, 1, 0 | 1.1048 | 20.893 |
| 9 | 0 | 0.9832 | 18.593 |
| 10 | 1, 0 | 0.9943 | 18.804 |
| 11 | 0 | 0.9832 | 18.593 |
| 12 | 2, 1, 0 | 1.0036 | 18.979 |
| 13 | 0 | 0.9832 | 18.593 |
| 14 | 1, 0 | 0.9943 | 18.804 |
| 15 | 0 | 0.9832 | 18.593 |
| 16 | 4, 3, 2, 1, 0 | 1.0895 | 20.603 |
| 17 | 0 | 0.9834 | 18.597 |
| 18 | 1, 0 | 0.9944 | 18.804 |
| 19 | 0 | 0.9832 | 18.593 |
| 20 | 2, 1, 0 | 1.0036 | 18.979 |
| 21 | 0 | 0.9832 | 18.593 |
| 22 | 1, 0 | 0.9943 | 18.804 |
| 23 | 0 | 0.9832 | 18.593 |
| 24 | 3, 2, 1, 0 | 1.1048 | 20.893 |
| 25 | 0 | 0.9832 | 18.593 |
| 26 | 1, 0 | 0.9943 | 18.804 |
| 27 | 0 | 0.9832 | 18.593 |
| 28 | 2, 1, 0 | 1.0036 | 18.979 |
| 29 | 0 | 0.9832 | 18.593 |
| 30 | 1, 0 | 0.9944 | 18.804 |
| 31 | 0 | 0.9832 | 18.593 |

The smallest step is 0.9832 LSB (to code 23) and the largest 1.1048 LSB (to code 8), so no step is negative or double. The unit current of this sample is 9.46 nA.

You rerun the record after a change to the trim DAC with `make dac-steps`.
