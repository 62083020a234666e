# Larger Krummenacher pair

The untrimmed spread at fs_hot is mostly the preamplifier's baseline, which the Krummenacher pair and its mirror set. A baseline probe (an operating point of `out` in 30 mismatch samples at fs_hot on the schematic) gave 3.77 mV sigma with the drawn 1/4 pair and mirror, 2.56 mV with the pair made 4/16 and 2.64 mV with the mirror made 4/16, so the pair and the mirror give about 2.7 mV each.

The pair was then enlarged on the schematic with the trim bench at fs_hot (30 samples, `signoff sim signoff/duitra.toml trim gain pulse noise --corner fs_hot --schematic`). With 2/8 the untrimmed sigma fell from 275 to 156 e-, but the sensitivity rose from 96 to 152 mV/fC, the undershoot after 2000 e- from 2.0 to 21 mV and the ENC from 112.6 to 123.6 e-. With 2/4 the untrimmed sigma was 210 e-, the sensitivity 106 mV/fC, the undershoot 4.3 mV and the ENC 114.9 e-. With 1/8 it was 202 e-, 116 mV/fC, 7.0 mV and 116.3 e-. The larger gate on `fb` couples the output's step into the pair's tail during the rise and changes the loop's pulse response, and the mirror cannot grow without lowering its pole. The pair stays 1/4, and the untrimmed spread is held by the trim range instead.
