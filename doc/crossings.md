# Crossing runs

This file is written by `make crossings` (`measure/crossings.py`), which runs every bench of `crossings/crossings.toml` once at each of its corners with `signoff sim`. The corners cross the specification's ranges beyond the four locked corners. The preamp, the discriminator and the trim DAC are simulated from their extracted layouts, the other blocks from their schematics with the estimated wire loads between blocks.

Made on 2026-12-21 from commit 6a993f2.

| Row | Limit | ff_hot_low | ss_cold_high | ss_cold_low_rc | ff_hot_high_rc | sf_cold | fs_hot_high |
|---|---|---|---|---|---|---|---|
| Equivalent noise charge at 300 fF (e-) | at most 120 | 110.5 | 99.76 | 96.34 | 115.5 | 97.41 | 111.7 |
| Charge sensitivity at the discriminator input (mV/fC) | 60 to 160 | 111.2 | 114 | 138.7 | 91.24 | 113.8 | 112.4 |
| Discriminator fires on 1 fC at the 2000 e- threshold (ns) | at most 400 | 103.1 | 110.9 | 95.25 | 121.6 | 86.71 | 128.2 |
| Return within 10 mV of baseline after 4 fC with 100 pA leakage (us) | at most 20 | 6.822 | 6.309 | 8.14 | 6.844 | 6.726 | 6.584 |
| Wrong hit decisions for test charges through the injection circuit | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| Preamplifier loop phase margin at 300 fF (deg) | at least 45 | 72.01 | 70.34 | 72.43 | 70.33 | 70.97 | 71.47 |
| Preamplifier open-loop gain in the channel (dB) | at least 70 | 79.18 | 85.11 | 78.47 | 84.25 | 81.48 | 83.47 |
| Baseline within 10 mV of its final value after a supply ramp (us) | at most 1000 | 173.6 | 280.4 | 279.6 | 179.9 | 216.8 | 248.8 |
| Channel power, idle (uW) | no limit | 27.63 | 30.59 | 26.63 | 31.64 | 26.84 | 31.33 |
| Preamp open-loop gain, preamp alone (dB) | at least 70 | 79.18 | 85.11 | 78.47 | 84.25 | 81.48 | 83.47 |
| Discriminator delay for 50 mV of overdrive (ns) | at most 100 | 87.67 | 104.4 (missed) | 85.96 | 108.1 (missed) | 68.95 | 126.2 (missed) |
| Smallest step of the trim DAC between adjacent codes (LSB) | at least 0.5 | 0.9873 | 0.987 | 0.9884 | 0.9858 | 0.9886 | 0.9855 |

Figures outside a limit or missing:

- discriminator_delay at ss_cold_high: 104.4 ns
- discriminator_delay at ff_hot_high_rc: 108.1 ns
- discriminator_delay at fs_hot_high: 126.2 ns
