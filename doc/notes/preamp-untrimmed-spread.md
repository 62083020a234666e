# Untrimmed spread at fs_hot

The mismatch breakdown (`make breakdown`, [breakdown.md](../breakdown.md)) of the design with the 1/4 Krummenacher pair, the 1:3 mirror and the trim DAC of 1.12/20 units gave, at fs_hot on the sign-off seeds and on the schematic, 167 e- for the pair, 182 e- for the mirror, 80 e- for the discriminator pair, 95 e- for its loads and mirror, 45 e- for the bias block and under 12 e- for every other group. They add in quadrature to 280 e- against 278 e- for the whole. The about 230 e- that a baseline probe had left unexplained sit in no group. The extracted whole gave 370 e-, but extraction renumbers the devices, so that run draws every device anew, and the same schematic gave 372 e- on the draw of `--seed 101`. Most of the gap between 278 and 370 e- is therefore the draw, and the rest is the drawn DAC's capacitance on `trim_n`, which the discriminator's first stage must slew.

Wide, short pair devices and a 1:10 mirror (`preamp-krummenacher-pair-size`, `preamp-krummenacher-mirror-ratio`), drawn, with CF at 1.905 um so that the extracted sensitivity kept the margins it had (87.9 to 129.3 mV/fC against 87.0 to 132.8), cut the pair's and the mirror's shares by half. The trim DAC had meanwhile been redrawn with 0.6/12.5 units. The network is not in the design, because the model could not follow it (`model-agreement-fast-krummenacher`).

| Untrimmed sigma at fs_hot (e-) | 1/4 pair, 1:3 mirror | Wide pair, 1:10 mirror |
|---|---|---|
| Krummenacher pair, schematic, sign-off seeds | 167 | 84 |
| Krummenacher mirror, schematic, sign-off seeds | 182 | 77 |
| Discriminator pair and loads, schematic, sign-off seeds | 80 and 95 | 94 and 91 |
| Whole, schematic, sign-off seeds | 278 | 141 |
| Whole, extracted, sign-off seeds (breakdown bench) | 370 | 183 |
| Whole, extracted, seed 101 (breakdown bench) | | 258 |
| Trim bench, extracted, sign-off seeds | 372 | 178 |
| Trim bench, extracted, seed 101 | 362 | 261 |

The first column is from `make breakdown` on the committed cells and from the sign-off run in the README, the second from `make breakdown`, `python3 -m measure.breakdown --seed 101` and `signoff sim signoff/duitra.toml trim --corner fs_hot --samples 30` (with `--seed 101`), all at fs_hot with 30 samples. The changed preamp also moves every later device's draw, which is why the discriminator's figures changed.

With the wide pair the 250 e- aim was met on the sign-off seeds and missed by 4% on the draw of seed 101. On that draw the preamp's baseline sigma was 2.0 mV on the schematic and 2.2 mV extracted, while the rest of the threshold's spread at `out` grew from 2.1 mV on the schematic to 2.9 mV extracted: the discriminator's offsets, made larger by its first stage slewing through the DAC's capacitance. That network could not take much more gate: with twice the pair (40/0.5 and 20/1) the schematic at ff_hot gave 160 mV/fC, an undershoot of 13.7 mV after 2000 e- and 107.5 e- of ENC, and with one and a half times (30/0.5 and 15/1) 154 mV/fC and 7.5 mV. The remainder needs the discriminator's pair and loads, or less capacitance on `trim_n`, and with the 1/4 pair and 1:3 mirror the Krummenacher's shares stay as in the first column.
