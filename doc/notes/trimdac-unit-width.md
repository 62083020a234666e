# Trim DAC unit at minimum width fails at the slow corner

A unit source of nfet_01v8 w=0.42 l=20 was tried to trim the unit current down to about 16 nA. At ss_cold every DC sweep of the trip bench (`trip_ss_cold.sp`, schematic) aborted with a fatal model check, `Pclm = -0.0043 is not positive`, in the bin that covers 0.42 to 0.55 um of width and 8 to 20 um of length. The same bin still works at w=0.47, but the binning interpolation makes that parameter negative near the bin edge.

The unit became two w=1 l=20 devices in series on the reference gate. That gave 16.6 nA at tt, 16.8 nA at ss_cold and 16.0 nA at ff_hot (schematic, `char2_*.sp`) and stays clear of the narrow bin.

The devices are now w=1.12 l=20, which holds 44.8 um2 of gate a unit and trades the half range against the LSB (see the note on the trim range). The steps bench on the extracted layout (`signoff run signoff/trimdac.toml`) gives 19.4 nA a unit at tt, 19.5 nA at ss_cold, 18.8 nA at ff_hot and 17.5 nA at fs_hot, taken as half of its differential LSB. Each array row is 3.52 um high, and the drawn DAC is 169.2 by 82.2 um (13918 um2).

With the diode-load first stage the units were narrowed to w=0.96 l=20 (16.1 nA at tt), to bring the LSB at fs_hot under 100 e-. The trimmed sigma at fs_hot on the extracted channel was 29.8 e-, but the coverage reached -0.76 on the sign-off seeds and -1.01 on the draw of `--seed 101` (`signoff sim signoff/duitra.toml trim --corner fs_hot,ss_cold --samples 30 --seed 101`), where the untrimmed sigma was 484 e-, so the locked coverage row failed on another draw. The Krummenacher baseline sets most of the untrimmed spread, and the units went back to w=1.12.

The units are now three 0.6/6.2 devices in series, 20.8 nA at tt, in a stripe layout of 1985 um2, and 0.6 um is the narrowest width outside the failing bin (see trimdac-unit-size.md).
