# Trim DAC units sized for the search

The units of two nfet_01v8 1.12/20 in series (45 um2 of gate) were sized for a 1 % current match, and the drawn DAC took 13918 um2. The search needs only steps that stay positive and well under two LSB. With a unit sigma s, the major step (16 units against 15) has a sigma of sqrt(31) s LSB, so 3 % a unit still keeps that step above 0.5 LSB at three sigma.

A unit is three nfet_01v8 0.6/unit_length devices in series on vbn_disc, 0.6/12.5 (22.5 um2 of gate) in the first draw. The width of 0.6 um stays clear of the model bin under 0.55 um that fails at ss_cold (see trimdac-unit-width.md), and at that width the current, not the match, sets the length. Over 40 units on a 2/2 reference at 0.5 uA, with 10 fixed-seed samples per corner (`signoff sim` on a deck of these units alone, schematic), the unit sigma was 1.60 % at tt and 1.51 % at fs_hot, so the major step keeps 0.73 LSB at three sigma.

The three segments share one poly gate plate each across every stripe, so `UNIT_L` in `layout/trimdac.py` and `unit_length` in `cells/trimdac.spice` set the unit current alone, and each is one line. The table gives the unit current, taken as half of the steps bench's LSB, for five lengths. Each row's currents come from `signoff run signoff/trimdac.toml` with both constants set to that length (extracted, DRC and LVS clean), and its sigma from the same deck of 40 units (schematic, mean of 10 samples).

| unit_length (um) | tt (nA) | ss_cold (nA) | ff_hot (nA) | fs_hot (nA) | Unit sigma at tt | Area (um2) |
|---|---|---|---|---|---|---|
| 6.2 | 20.84 | 19.23 | 21.84 | 17.49 | 2.34 % | 1985 |
| 9 | 15.09 | 14.04 | 15.66 | 12.63 | 1.91 % | 2451 |
| 10.5 | 13.01 | 12.12 | 13.48 | 10.91 | 1.76 % | 2700 |
| 12.5 | 11.00 | 10.26 | 11.38 | 9.23 | 1.60 % | 3033 |
| 15.5 | 8.92 | 8.33 | 9.22 | 7.50 | 1.44 % | 3533 |

The narrow units lose more current from tt to fs_hot than the old 1.12 um units did: 0.84 of their tt current against 0.90 (17.5 nA against 19.4 nA, extracted, steps bench). With 12.5 um the unit at fs_hot is 0.53 times the old one, so the 1830 e- half range of the old DAC at fs_hot became 852 to 1008 e- in the trim bench (see trimdac-range-coverage.md), an LSB near 60 e-. An LSB of 70 e- at fs_hot needs about 10.4 nA there, which is a length near 11 um. A length of 6.2 um gives back the old 17.5 nA at fs_hot, and with it today's half range, until the untrimmed spread shrinks.

The smaller gate area leaves less capacitance on vbn_disc to absorb a code edge, but the code lines now couple only 1.0 fF to it in all (7.3 fF before), and the steps bench gives 0.99975 to 0.99981 LSB over the four corners against 0.986 to 0.988 before (`signoff run signoff/trimdac.toml`, extracted).

In the channel at fs_hot, with the preamp, the discriminator and the trim DAC extracted, the smaller DAC lowered the ENC from 111.4 to 105.4 e- and raised the fire delay at 1 fC from 145.4 to 149.8 ns (`signoff sim signoff/duitra.toml noise fire --corner fs_hot`, and the same with the 1.12/20 DAC in a copy of the configuration).

The faster Krummenacher network that would have let the 12.5 um units hold the coverage broke the model's agreement (see `model-agreement-fast-krummenacher`), so the units take 6.2 um: 20.8 nA at tt and 17.5 nA at fs_hot, the former half range at fs_hot, 2.3 % unit sigma, and a drawn DAC of 1985 um2 (`signoff run signoff/trimdac.toml`, extracted, SIGNOFF PASS).
