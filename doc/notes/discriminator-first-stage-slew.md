# First stage slewing through the trim DAC's capacitance

The first discriminator had an nfet_01v8_lvt pair on a pfet mirror, whose output `trim_n` drove a pfet common-source gain stage. The trim DAC hung on `trim_p` and `trim_n`. At rest vth sits 30 to 40 mV over `out`, so the device on vth took most of the tail and `trim_n` idled near 0.21 V with that device in triode. Before hit could rise, `trim_n` had to climb about 0.6 V through the drawn DAC's 38 to 103 fF, which changes with the code. Near threshold the pair steers only tens of nA, so the decision time, and with it the charge that just fires within the 1 us window, varied from channel to channel and from code to code. With the three blocks extracted the untrimmed sigma at fs_hot was 367 e- (40% over the schematic DAC), the trimmed sigma 38.8 e-, the ENC 116.2 e- against 109.4 e- on the schematic, and the block's own 50 mV delay reached 126 ns at a crossing (`signoff run signoff/duitra.toml`, `make crossings`).

The first stage now has pfet diode loads, so `trim_p` and `trim_n` stay within tens of mV of each other and the DAC's capacitance sees a small linear swing. Two more pfets copy the load currents onto `decide` (one directly, one through an nfet mirror), so only the few fF of `decide` are slewed. On the schematic at fs_hot (30 samples, `signoff sim signoff/duitra.toml trim --corner fs_hot --schematic --samples 30`) the untrimmed sigma fell to 275 e- and the trimmed sigma to 26 e-, and the 50 mV delay to 53 to 55 ns at the four corners.

A first stage this fast no longer filters the preamplifier's white noise. Measured between `trim_p` and `trim_n`, the ENC at fs_hot on the schematic was 122.5 e- without a filter. A cap_mim_m3_1 between the two loads sets a differential pole: 8 x 8 um gave 114.8 e- and a 70 to 74 ns delay, 10 x 10 um 112.6 e- and 77 to 84 ns, 12 x 12 um 110.9 e- and 86 to 95 ns, 16 x 16 um 109.1 e- and 108 to 121 ns (`noise` at fs_hot and `discriminator_delay` at the four corners, schematic). The 10 x 10 um filter keeps the 100 ns delay row with margin for the crossings, so the ENC aim of 110 e- is not reached with this filter.
