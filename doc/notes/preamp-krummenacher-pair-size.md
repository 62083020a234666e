# Larger Krummenacher pair

The untrimmed spread at fs_hot is mostly the preamplifier's baseline, which the Krummenacher pair and its mirror set. The mismatch breakdown of the 1/4 pair with the 1:3 mirror (`make breakdown`, fs_hot, 30 samples of the sign-off seeds, schematic) gave 167 e- for the pair and 182 e- for the mirror out of 278 e-, and both moved the baseline (2.4 and 2.5 mV). Earlier attempts on the schematic with the trim bench at fs_hot showed the obstacle: a 2/8 pair cut the untrimmed sigma from 275 to 156 e- but raised the sensitivity from 96 to 152 mV/fC, the undershoot after 2000 e- from 2.0 to 21 mV and the ENC from 112.6 to 123.6 e-, and a 1/8 pair gave 202 e-, 116 mV/fC and 7.0 mV.

## Cause

The pulse bench at fs_hot on a scratch copy of the schematic with a 1/16 pair gave 190 mV/fC, an undershoot of 57 mV and a return after 4 fC of 31 us, and the output rang with a period near 5 us. The tail follows `fb`, because the device on `fb` carries three quarters of the tail, and it rose by 35 mV during the pulse against 16 mV with the 1/4 pair. An AC run of the Krummenacher network alone (`fb` driven, `in` held at its operating point, fs_hot) showed where that swing goes: the capacitance that the network presents from `fb` to `in` (CF, 11.2 fF at fs_hot, with the pair's share) fell from 9.7 to 4.0 fF at 1 MHz and from 0.6 to -9.0 fF below 30 kHz. The kit's model gives the device on `in` a drain-to-source transcapacitance, so a rising tail draws charge out of `in` in step with `out`. That charge cancels part of CF, which raises the sensitivity and leaves the slow loop too little damping. The same device's gate-to-source capacitance loads the tail, and the device on `fb` loads `out`.

Both capacitances depend on the shape of the gate, not only its area. At 0.45 nA and fs_hot (an operating point of one nfet_01v8 of 16 um2 with its source at the tail's 0.15 V):

| Device | VGS (V) | Gate to source (fF) | Drain to source (fF) |
|---|---|---|---|
| 1/16 | 0.42 | 37.2 | 18.4 |
| 2/8 | 0.35 | 28.4 | 14.7 |
| 4/4 | 0.30 | 20.5 | 11.0 |
| 16/1 | 0.22 | 8.0 | 4.8 |

The kit's mismatch term depends on the gate area alone, so a wide, short device matches as well as a long one while coupling a quarter of the charge.

## Attempt with wide, short devices

The pair was made two wide, short devices of 10 um2 each in deep weak inversion, XMK1 20/0.5 on `fb` and XMK2 10/1 on `vref`, drawn A A B B A A. With the mirror returning a tenth (see `preamp-krummenacher-mirror-ratio`), XMK1 has four times the W/L of XMK2, and the higher threshold of its shorter gate makes up the rest of the 10:1 split, so `out` still sat about 50 mV above `vref` (0.603 to 0.610 V over the four corners, schematic). With a 16/1 and 64/1 pair of the same W/L ratio the sensitivity held (96 mV/fC at fs_hot), but the 64 um2 gate on `out` cost 7 degrees of phase margin at ff_hot, 10 ns of fire delay at fs_hot and raised the undershoot after 2000 e- at ff_hot to 7.5 mV, so XMK1 took the shorter gate. That network was drawn and met the untrimmed spread's aim, but the model could no longer follow it, and the pair stays 1/4 (see `model-agreement-fast-krummenacher`).

## Other attempts

- A MIM capacitor from the tail to `in` that cancels the drain-to-source charge (2.2 x 2.2 um with 8 um2 devices): the sensitivity at fs_hot fell from 121 to 68 mV/fC, and a 1.5 x 1.5 um one gave 83 mV/fC at fs_hot and 142 mV/fC at ff_hot. The MIM follows the cap corners and the transcapacitance the process corners, so no size holds the sensitivity at both ends.
- A third device on `vref` that draws part of the tail, so the tail follows `fb` less: 8/0.5 drawing 1.7 nA held the sensitivity and cut the return at fs_hot from 8.9 to 8.0 us, but its noise, which the mirror no longer cancels above its pole, added 3 to 6 e- of ENC.

The figures are from `signoff sim` of the noise, gain, pulse, loop, fire and recovery benches at fs_hot and ff_hot on scratch copies of the schematic, with the Krummenacher section changed.
