# Crossing runs

This file is written by `make crossings` (`measure/crossings.py`), which runs every bench of `crossings/crossings.toml` once at each of its corners with `signoff sim`. The corners cross the specification's ranges beyond the four locked corners. The preamp, the discriminator and the trim DAC are simulated from their extracted layouts, the other blocks from their schematics with the estimated wire loads between blocks.

Made on 2026-12-21 from commit 2170581.

| Row | Limit | ff_hot_low | ss_cold_high | ss_cold_low_rc | ff_hot_high_rc | sf_cold | fs_hot_high |
|---|---|---|---|---|---|---|---|
| Equivalent noise charge at 300 fF (e-) | at most 120 | 110.3 | 99.48 | 95.9 | 115.4 | 96.85 | 111.5 |
| Charge sensitivity at the discriminator input (mV/fC) | 60 to 160 | 111.3 | 114.2 | 138.7 | 91.27 | 113.8 | 112.5 |
| Discriminator fires on 1 fC at the 2000 e- threshold (ns) | at most 400 | 102.3 | 109.4 | 94.17 | 120.5 | 86.04 | 126.8 |
| Return within 10 mV of baseline after 4 fC with 100 pA leakage (us) | at most 20 | 6.831 | 6.305 | 8.149 | 6.847 | 6.726 | 6.588 |
| Wrong hit decisions for test charges through the injection circuit | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| Preamplifier loop phase margin at 300 fF (deg) | at least 45 | 72 | 70.32 | 72.4 | 70.32 | 70.9 | 71.46 |
| Preamplifier open-loop gain in the channel (dB) | at least 70 | 79.18 | 85.11 | 78.47 | 84.25 | 81.48 | 83.47 |
| Baseline within 10 mV of its final value after a supply ramp (us) | at most 1000 | 173.6 | 280.4 | 279.6 | 179.9 | 216.6 | 248.8 |
| Channel power, idle (uW) | no limit | 27.51 | 30.42 | 26.48 | 31.5 | 26.7 | 31.17 |
| Preamp open-loop gain, preamp alone (dB) | at least 70 | 79.18 | 85.11 | 78.47 | 84.25 | 81.48 | 83.47 |
| Discriminator delay for 50 mV of overdrive (ns) | at most 100 | 86.25 | 101.8 (missed) | 83.71 | 106.3 (missed) | 67.75 | 123.5 (missed) |
| Smallest step of the trim DAC between adjacent codes (LSB) | at least 0.5 | 0.9886 | 0.9886 | 0.9897 | 0.9873 | 0.9901 | 0.9868 |

Figures outside a limit or missing:

- discriminator_delay at ss_cold_high: 101.8 ns
- discriminator_delay at ff_hot_high_rc: 106.3 ns
- discriminator_delay at fs_hot_high: 123.5 ns
