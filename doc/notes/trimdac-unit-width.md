# Trim DAC unit at minimum width fails at the slow corner

A unit source of nfet_01v8 w=0.42 l=20 was tried to trim the unit current down to about 16 nA. At ss_cold every DC sweep of the trip bench (`trip_ss_cold.sp`, schematic) aborted with a fatal model check, `Pclm = -0.0043 is not positive`, in the bin that covers 0.42 to 0.55 um of width and 8 to 20 um of length. The same bin still works at w=0.47, but the binning interpolation makes that parameter negative near the bin edge.

The unit is now two w=1 l=20 devices in series on the reference gate. That gives 16.6 nA at tt, 16.8 nA at ss_cold and 16.0 nA at ff_hot (schematic, `char2_*.sp`), stays clear of the narrow bin, and holds 40 um2 of gate a unit.
