# Preamp noise above the plan

The preamplifier alone gives 121 e- at tt, 121 e- at ss_cold and 124 e- at ff_hot (decks noise_tt.sp, noise_ss_cold.sp, noise_ff_hot.sp, schematic, .noise at out from 1 Hz to 1 GHz divided by the 0.25 fC peak). This is above the 110 e- aimed for at tt. The figure of the specification's row is taken after the discriminator's first stage, which filters further.

Two groups share the noise. The input device gives 71 e- at a 1 fC peaking time of 214 ns, and the folding source 32 e-. The Krummenacher network gives about 80 e- (pair 50 and 42, mirror output 33, tail 33), which is the expected floor sqrt(a n kT CF)/q with all four devices noisy. The Krummenacher pair and mirror run in weak inversion at 0.5 nA, so their noise does not depend on their size.

Changes that were tried without a cure, all at tt: a mirror of 0.5/4, 1/2 or 2/8 instead of 1/8 (129 to 133 e- against 129 e- at the time), an input device of 10 um instead of 20 um at an equal peaking time near 240 ns (116 against 117 e-), and a capacitor of 70 to 500 fF at out, which gains 2 to 3 e- at equal peaking time and costs phase margin (46 deg at 290 fF, 37 deg at 510 fF). Only a slower rise helps clearly, and the 250 ns limit on the peaking time at ff_hot, which runs about 20 ns slower than tt, leaves no room for it.
