# Crossing runs

This file is written by `make crossings` (`measure/crossings.py`), which runs every bench of `crossings/crossings.toml` once at each of its corners with `signoff sim`. The corners cross the specification's ranges beyond the four locked corners. The preamp, the discriminator and the trim DAC are simulated from their extracted layouts, the other blocks from their schematics with the estimated wire loads between blocks.

Made on 2026-12-22 from commit 11ae5ce with uncommitted changes to 1 files that make the figures.

| Row | Limit | ff_hot_low | ss_cold_high | ss_cold_low_rc | ff_hot_high_rc | sf_cold | fs_hot_high |
|---|---|---|---|---|---|---|---|
| Equivalent noise charge at 300 fF (e-) | at most 120 | 106.8 | 95.62 | 93.16 | 110.7 | 94.27 | 106.6 |
| Charge sensitivity at the discriminator input (mV/fC) | 60 to 160 | 106.8 | 110.7 | 134 | 88.61 | 109.8 | 108.1 |
| Discriminator fires on 1 fC at the 2000 e- threshold (ns) | at most 400 | 142.3 | 131.8 | 133.7 | 142.8 | 131.9 | 142.7 |
| Return within 10 mV of baseline after 4 fC with 100 pA leakage (us) | at most 20 | 6.849 | 6.323 | 8.293 | 6.849 | 6.751 | 6.591 |
| Wrong hit decisions for test charges through the injection circuit | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| Preamplifier loop phase margin at 300 fF (deg) | at least 45 | 81.85 | 81.26 | 82.25 | 81.09 | 81.16 | 81.75 |
| Preamplifier open-loop gain in the channel (dB) | at least 70 | 79.18 | 85.11 | 78.47 | 84.25 | 81.48 | 83.47 |
| Baseline within 10 mV of its final value after a supply ramp (us) | at most 1000 | 174.2 | 280.7 | 279.8 | 180.1 | 217 | 250.9 |
| Channel power, idle (uW) | no limit | 28.69 | 31.12 | 27.16 | 32.77 | 27.43 | 32.39 |
| Preamp open-loop gain, preamp alone (dB) | at least 70 | 79.18 | 85.11 | 78.47 | 84.25 | 81.48 | 83.47 |
| Discriminator delay for 50 mV of overdrive (ns) | at most 100 | 87.44 | 84.57 | 81.96 | 92.17 | 82.48 | 90.03 |
| Smallest step of the trim DAC between adjacent codes (LSB) | at least 0.5 | 0.9873 | 0.987 | 0.9884 | 0.9858 | 0.9886 | 0.9855 |

Every figure is inside its limit.
