# Threshold against sensor leakage

The discriminator compares the preamplifier's output with the global threshold directly, so the threshold in electrons moves with the baseline that the Krummenacher loop sets against the sensor's leakage. The global threshold is tuned with 100 pA of leakage on the mismatch-free channel at mid code, as in every channel bench. The record below keeps that tune, sets the leakage to each value in turn and bisects the sensor charge that fires within the 1 us decision window to 3.1 e-. A leakage that differs from pixel to pixel, or one that changes with temperature after the trim, moves each trimmed threshold by the shift in the last column.

Made on 2026-12-22 by `make leakage-record` (`signoff sim records/leakage.toml leakage -j 1`, then `measure/leakage.py`) from commit 2b58078, on the nominal channel at mid code (code 16). The preamp, discriminator and trimdac are simulated from extracted layouts, the other blocks from their schematics with the estimated wire loads between blocks.

| Corner | Leakage (pA) | Baseline of out (mV) | Threshold (e-) | Shift from 100 pA (e-) |
|---|---|---|---|---|
| tt | 0 | 588.98 | 2470 | +481 |
| tt | 25 | 590.82 | 2355 | +366 |
| tt | 50 | 592.70 | 2236 | +247 |
| tt | 100 | 596.58 | 1989 | 0 |
| ss_cold | 0 | 587.35 | 2577 | +559 |
| ss_cold | 25 | 589.12 | 2439 | +422 |
| ss_cold | 50 | 590.91 | 2302 | +284 |
| ss_cold | 100 | 594.62 | 2017 | 0 |
| ff_hot | 0 | 592.64 | 2433 | +438 |
| ff_hot | 25 | 594.65 | 2327 | +331 |
| ff_hot | 50 | 596.70 | 2217 | +222 |
| ff_hot | 100 | 600.93 | 1995 | 0 |
| fs_hot | 0 | 594.68 | 2652 | +666 |
| fs_hot | 25 | 596.79 | 2489 | +503 |
| fs_hot | 50 | 598.93 | 2327 | +341 |
| fs_hot | 100 | 603.36 | 1986 | 0 |

The largest shift is +666 e- at 0 pA (fs_hot). Between 50 and 100 pA the threshold changes by -6.81 to -4.44 e- per pA of leakage over the corners. A sensor leakage that doubles every 7 to 8 C grows by 8.7 to 9.9 pA per C where it reaches 100 pA, so there each degree between trim and operation moves the threshold by 38 to 67 e-.

![Threshold at mid code against sensor leakage at each corner](plots/leakage.png)

You rerun the record after a change to the channel with `make leakage-record`.
