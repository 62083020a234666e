# Crossing runs

This file is written by `make crossings` (`measure/crossings.py`), which runs every bench of `crossings/crossings.toml` once at each of its corners with `signoff sim`. The corners cross the specification's ranges beyond the four locked corners. The preamp, the discriminator and the trim DAC are simulated from their extracted layouts, the other blocks from their schematics with the estimated wire loads between blocks.

Made on 2026-12-22 from commit 2b58078.

| Row | Limit | ff_hot_low | ss_cold_high | ss_cold_low_rc | ff_hot_high_rc | sf_cold | fs_hot_high | fs_cold |
|---|---|---|---|---|---|---|---|---|
| Equivalent noise charge at 300 fF (e-) | at most 120 | 106.8 | 95.61 | 93.16 | 110.8 | 94.22 | 106.6 | 100.1 |
| Charge sensitivity at the discriminator input (mV/fC) | 60 to 160 | 106.8 | 110.7 | 134 | 88.6 | 109.8 | 108.1 | 88.86 |
| Discriminator fires on 1 fC at the 2000 e- threshold (ns) | at most 400 | 139.7 | 131.4 | 133.8 | 141.2 | 130 | 142.1 | 131.9 |
| Return within 10 mV of baseline after 4 fC with 100 pA leakage (us) | at most 20 | 6.841 | 6.323 | 8.307 | 6.851 | 6.747 | 6.581 | 6.744 |
| Whole channel with its logic: trim search, then a hit train | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| Wrong hit decisions for test charges through the injection circuit | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| Preamplifier loop phase margin at 300 fF (deg) | at least 45 | 81.85 | 81.25 | 82.25 | 81.09 | 81.16 | 81.74 | 81.01 |
| Preamplifier open-loop gain in the channel (dB) | at least 70 | 79.18 | 85.11 | 78.47 | 84.25 | 81.48 | 83.47 | 78.59 |
| Baseline within 10 mV of its final value after a supply ramp (us) | at most 1000 | 174.2 | 280.6 | 279.9 | 180.2 | 217.1 | 250.8 | 311 |
| Channel power, idle (uW) | no limit | 29 | 31.09 | 27.14 | 33.13 | 27.81 | 32.38 | 27.3 |
| Preamp open-loop gain, preamp alone (dB) | at least 70 | 79.18 | 85.11 | 78.47 | 84.25 | 81.48 | 83.47 | 78.59 |
| Discriminator delay for 50 mV of overdrive (ns) | at most 100 | 85.64 | 84.12 | 81.25 | 90.36 | 80.53 | 89.46 | 83.59 |
| Smallest step of the trim DAC between adjacent codes (LSB) | at least 0.5 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |

Every figure is inside its limit.
