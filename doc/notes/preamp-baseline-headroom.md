# Open-loop gain at fs_hot after the mirror change

With the one-to-three Krummenacher mirror the baseline of `out` sat 45 mV above vref. The node `high` follows `out` one follower VGS higher, so the PMOS cascode XM3 kept only about 0.17 V across it at fs_hot, and the preamp's own gain bench gave 70.2 dB on the extracted layout against the 70 dB row (schematic 70.0 dB). A slow PMOS at 70 C and 1.7 V, a crossing outside the four corners, gave 67.0 dB.

vref was lowered from 0.60 V to 0.56 V, which puts the baseline back near 0.60 V. The same bench then gives 75.0 dB at fs_hot and 78.4 dB at ss_cold on the extracted layout (`signoff sim signoff/preamp.toml preamp_gain`). A longer cascode (8/2 instead of 4/1) would add about 6 dB and was not needed.
