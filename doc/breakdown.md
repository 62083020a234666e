# Mismatch breakdown of the untrimmed threshold

The untrimmed threshold is the smallest sensor charge that fires the channel at mid code (16) within the 1 us decision window, after the global tune on the mismatch-free channel, exactly as the trim bench defines it. `benches/breakdown.sp` bisects it in nine steps of the trim bench's slots from 600 to 3800 e-, so each threshold is known within 3.1 e-. Each group run draws the same mismatch samples as the whole run, with every kit device outside the group made nominal by `mult=1e12` in copies of the cells that `measure/breakdown.py` writes under `build/breakdown/cells/` (the kit's models use `mult` only in the mismatch term, so such a device keeps a millionth of its draw).

At fs_hot the mismatch-free channel's threshold is 2009.4 e-, and its output step is 14.81 uV per electron, which converts electrons into mV at `out` below.

| Group | Sigma (e-) | Sigma at out (mV) | Baseline sigma (mV) | Share of the variance |
|---|---|---|---|---|
| Krummenacher pair (XMK1, XMK2) | 166.1 | 2.46 | 2.43 | 36.6% |
| Krummenacher mirror (XMP1 to XMP4) | 181.9 | 2.69 | 2.54 | 43.8% |
| Krummenacher tail (XMT1 to XMT5) | 11.3 | 0.17 | 0.13 | 0.2% |
| Discriminator pair (XM1, XM2) | 80.4 | 1.19 | 0.00 | 8.6% |
| Discriminator loads and mirror (XM3, XM4, XM11 to XM14) | 95.1 | 1.41 | 0.00 | 12.0% |
| Discriminator tail (XM5 to XM8) | 2.4 | 0.04 | 0.00 | 0.0% |
| Trim DAC units, switches and gate drive | 6.1 | 0.09 | 0.00 | 0.0% |
| Bias block, with its filter MIMs | 43.6 | 0.65 | 0.56 | 2.5% |
| CF and Cinj (MIM) | 4.5 | 0.07 | 0.00 | 0.0% |
| Everything else: input device, folding branch, follower, XCC, XCD, kit inverter, injection and latch logic | 4.0 | 0.06 | 0.02 | 0.0% |
| Quadrature sum of the groups | 279.8 | 4.14 | | 103.8% |
| Sum of the group shifts, sample by sample | 274.0 | 4.06 | | 99.5% |
| Whole, schematic | 274.7 | 4.07 | 3.77 | 100% |
| Whole, preamp, discriminator and trim DAC extracted | 369.4 | 5.10 | 4.61 | |

The share is each group's variance over the whole schematic's. The baseline sigma is that of `out` at the operating point that starts each sample's transient, so a group whose threshold sigma exceeds its baseline sigma over the output step moves the threshold through the discriminator or the pulse response as well. The quadrature sum takes the groups as independent, while 30 samples leave chance correlations between them, so it differs from the whole by more than the additivity check below. The per-sample sum of the group shifts carries those correlations and matches the whole.

Extraction renumbers the devices, so the extracted run gives each device another draw of the same samples, and its sigma differs from the schematic's by that draw as well as by the layout's capacitance.

## Checks

With every device nominal, the 30 samples give the nominal threshold within 0.00 e-. One probed device of each group takes the whole run's draw in its own group's run (largest relative difference 0.0e+00) and stays nominal in every other group's run (largest relative difference 1.2e-06), so the groups split one draw. The table below holds each sample's shift from the nominal threshold in the whole run against the sum of its shifts in the group runs. Interactions between groups and the bisection's 6.25 e- steps make up the difference, 15.8 e- rms.

| Sample | Whole shift (e-) | Sum of the group shifts (e-) | Difference (e-) |
|---|---|---|---|
| 1 | 100.0 | 87.5 | -12.5 |
| 2 | -206.3 | -225.1 | -18.8 |
| 3 | 150.0 | 125.0 | -25.0 |
| 4 | -93.8 | -93.8 | -0.1 |
| 5 | 275.0 | 256.2 | -18.8 |
| 6 | -268.8 | -281.3 | -12.6 |
| 7 | -81.3 | -93.8 | -12.5 |
| 8 | -293.8 | -312.5 | -18.8 |
| 9 | -556.3 | -587.5 | -31.3 |
| 10 | -406.3 | -425.0 | -18.8 |
| 11 | -100.0 | -112.5 | -12.5 |
| 12 | -275.0 | -300.1 | -25.1 |
| 13 | -56.3 | -68.8 | -12.5 |
| 14 | -606.3 | -606.3 | -0.1 |
| 15 | 162.5 | 150.0 | -12.5 |
| 16 | -175.0 | -181.3 | -6.3 |
| 17 | 175.0 | 162.5 | -12.5 |
| 18 | -125.0 | -137.6 | -12.6 |
| 19 | 468.7 | 456.2 | -12.5 |
| 20 | -81.3 | -100.1 | -18.8 |
| 21 | 131.2 | 112.4 | -18.8 |
| 22 | 125.0 | 112.4 | -12.6 |
| 23 | -25.0 | -43.8 | -18.8 |
| 24 | 0.0 | -12.6 | -12.6 |
| 25 | 368.7 | 349.9 | -18.8 |
| 26 | -181.3 | -187.5 | -6.3 |
| 27 | 6.2 | -6.3 | -12.5 |
| 28 | 37.5 | 31.2 | -6.3 |
| 29 | -606.3 | -612.6 | -6.3 |
| 30 | 368.7 | 350.0 | -18.8 |

## Run

Made by `make breakdown` (commit 2b58078 with uncommitted changes to 2 files that make the figures) at fs_hot, 30 samples of the sign-off seeds, every run but the last on the schematic. The runs were:

- `signoff sim records/breakdown.toml breakdown --corner fs_hot --samples 30 -D group=none --out build/breakdown/none -j 3 --schematic --at draws=1`
- `signoff sim records/breakdown.toml breakdown --corner fs_hot --samples 30 -D group=whole --out build/breakdown/whole -j 3 --schematic --at draws=1`
- `signoff sim records/breakdown.toml breakdown --corner fs_hot --samples 30 -D group=krummenacher_pair --out build/breakdown/krummenacher_pair -j 3 --schematic --at draws=1`
- `signoff sim records/breakdown.toml breakdown --corner fs_hot --samples 30 -D group=krummenacher_mirror --out build/breakdown/krummenacher_mirror -j 3 --schematic --at draws=1`
- `signoff sim records/breakdown.toml breakdown --corner fs_hot --samples 30 -D group=krummenacher_tail --out build/breakdown/krummenacher_tail -j 3 --schematic --at draws=1`
- `signoff sim records/breakdown.toml breakdown --corner fs_hot --samples 30 -D group=discriminator_pair --out build/breakdown/discriminator_pair -j 3 --schematic --at draws=1`
- `signoff sim records/breakdown.toml breakdown --corner fs_hot --samples 30 -D group=discriminator_loads --out build/breakdown/discriminator_loads -j 3 --schematic --at draws=1`
- `signoff sim records/breakdown.toml breakdown --corner fs_hot --samples 30 -D group=discriminator_tail --out build/breakdown/discriminator_tail -j 3 --schematic --at draws=1`
- `signoff sim records/breakdown.toml breakdown --corner fs_hot --samples 30 -D group=dac --out build/breakdown/dac -j 3 --schematic --at draws=1`
- `signoff sim records/breakdown.toml breakdown --corner fs_hot --samples 30 -D group=bias --out build/breakdown/bias -j 3 --schematic --at draws=1`
- `signoff sim records/breakdown.toml breakdown --corner fs_hot --samples 30 -D group=capacitors --out build/breakdown/capacitors -j 3 --schematic --at draws=1`
- `signoff sim records/breakdown.toml breakdown --corner fs_hot --samples 30 -D group=rest --out build/breakdown/rest -j 3 --schematic --at draws=1`
- `signoff sim records/breakdown.toml breakdown --corner fs_hot --samples 30 -D group=whole --out build/breakdown/whole_extracted -j 3`

The generated cells are never committed and never used by CI.
