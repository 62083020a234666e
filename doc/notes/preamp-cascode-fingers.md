# Preamp cascode finger split

The PMOS cascode XM3 was first drawn as two fingers of 2/1 to fit a 3 um row, and the schematic was given nf = 2 to match. The open-loop gain at fs_hot fell from 70.58 to 68.59 dB (`preamp_gain` bench, schematic), under the 70 dB row. The narrower fingers need 18 mV less VSG at the same current, so fold settles at 1.265 V instead of 1.283 V while high stays at 1.099 V. XM3 then keeps only 0.166 V across it against a saturation voltage of 0.11 V, and its output resistance sets the gain at that corner.

XM3 is drawn as one 4/1 finger again, in a step of the n-well beside the mirror row. The extracted layout then gave 70.19 dB at fs_hot (`signoff run signoff/preamp.toml`), because the 38 separate fingers of XM2 in the extracted netlist read 0.4 dB below the schematic's nf = 38 device. Lowering the baseline by 45 mV (see preamp-baseline-headroom.md) gave XM3 its headroom back, and the same run now gives 74.8 dB at fs_hot. In a scratch deck, XM3 as 8/2 raised the gain by about 6 dB more, which is not needed.
