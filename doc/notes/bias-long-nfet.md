# Bias long nfet at ss

An nfet_01v8 of 0.42/20 stops the simulation at ss_cold with a BSIM4 parameter check failure (Pclm = -0.0043 is not positive), although the same device runs at tt. The filter devices of the bias block are therefore 0.5/20, which passes at tt, ss_cold and ff_hot (deck tr_ss_cold_1.0.sp, schematic). A pfet_01v8 of 0.42/30 has no model bin at all, so the triode drop of the pmos cascode gate uses three 0.42/14 devices in series.
