# Compensation capacitor and ENC

With the diode-load discriminator the ENC at fs_hot was 116.2 e- with the three blocks extracted and 112.6 e- on the schematic. Most of the difference from the schematic came from the preamp's own extracted capacitance (114.9 e- with only the preamp extracted, 113.6 e- with only the discriminator, 112.0 e- with only the trim DAC, `signoff sim` of the noise bench at fs_hot with one layout key at a time).

The compensation capacitor on `high` sets the preamp's bandwidth and with it the white noise of the input device that reaches the discriminator. On the schematic at fs_hot a 7 x 7 um capacitor gave 112.6 e- and a 79.7 ns fire delay, 9 x 9 um 109.3 e- and 118 ns, 11 x 11 um 107.8 e- and 135 ns, 13 x 13 um 107.6 e- and 152 ns, and 15 x 15 um 108.5 e- and 169 ns, with the phase margin rising from 71 to 84 deg and the sensitivity falling by about 3% per step. The capacitor is now 11 x 11 um: extracted, the ENC at fs_hot is 111.4 e- and the fire delay 146 ns (`signoff sim signoff/duitra.toml noise fire --corner fs_hot`). The 110 e- aimed for is not reached.
