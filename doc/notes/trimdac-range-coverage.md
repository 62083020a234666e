# Trim range against the untrimmed spread

With units of 1/20, the trim bench at fs_hot on the sign-off seeds gave a trim coverage of -0.76 to 0.69 (the mean minus and plus three sigma of the untrimmed offset over the half range) and a trimmed sigma of 24.8 e-. On another draw of 30 samples (`signoff sim signoff/duitra.toml trim --corner fs_hot --seed 101`, with the three blocks extracted) the untrimmed sigma was 483 e- instead of 365 e-, the coverage reached -1.001 and missed the row, and the trimmed sigma was 33.9 e-. The sample sigma of 30 draws scatters by about 13%, so the first margin was too thin to hold on draws that the sign-off does not use.

The same draw with the trim DAC as a schematic gave an untrimmed sigma of 348 e-. The extracted DAC and its wiring load trim_n, the first stage's output, which idles near the tail voltage and must slew about 0.6 V for the discriminator to fire. How far a pulse must overdrive the threshold to fire within the window then depends more on each channel's offsets and currents, and the spread of the thresholds grows.

The half range and the LSB are tied together by the five bits: the range must hold three sigma of the untrimmed spread, and the quantization of an LSB, LSB over the square root of twelve, is most of the trimmed sigma. The units were widened from 1 um to 1.12 um, which raised the extracted LSB current by 16% (33.4 to 38.8 nA at tt, `signoff run signoff/trimdac.toml`). With the three blocks extracted, fs_hot then gave a coverage of -0.69 to 0.61 and a trimmed sigma of 38.8 e- on the sign-off seeds, and -0.90 to 0.83 and 32.5 e- on the second draw. Both rows hold on both draws, with less than 10% to spare on the worse of each. A faster first stage that does not idle in saturation would shrink the spread itself and is not built yet.

With the 11.0 nA units of trimdac-unit-size.md, the trim bench at fs_hot (`signoff sim signoff/duitra.toml trim --corner fs_hot --samples 30`, three blocks extracted) gave a half range of 852 to 1008 e- and a trimmed sample sigma of 18.8 e- over 29 samples, with no search error in any of the 30. Sample 12, whose untrimmed threshold is 850 e-, lies 1.20 half ranges under 2000 e-, so even code 31 leaves its threshold at 1775 e-, and its run stops at the bench's range check. The coverage row therefore fails with today's untrimmed spread, and the smaller unit waits for that spread to shrink. Over the other 29 samples the coverage is -0.93 to 1.00.
