# Trim range too wide with an 18.7 nA unit

With a single nfet_01v8 w=0.5 l=20 unit (18.6 nA at tt, 0.58 uA full scale), the trip bench gave a half range of 21.7 mV at ss_cold and 26.5 mV at ff_hot, an LSB of 1.4 to 1.7 mV (`trip_ss_cold.sp`, `trip_ff_hot.sp`, schematic, with the first 40/1 pair). The range is the DAC current over the pair's transconductance, and the pair runs at a gm/ID of 27 to 29 /V rather than the 1/(n UT) that a slope factor of 1.3 would give, so the same current moves the threshold further than the budget assumed.

The unit was lowered to 16.7 nA (two w=1 l=20 devices in series, 0.52 uA full scale, 0.26 of the tail). With the final 40/1 pair the half range is 20.1 mV at ss_cold, 21.1 mV at tt and 22.3 mV at ff_hot (`trip_*.sp`, schematic), which keeps the 18 mV needed at the cold corner with an LSB of 1.30 mV there and 1.44 mV at ff_hot.

The unit was later widened to 1.12 um, 18.7 nA at tt, to hold three sigma of the untrimmed spread that the drawn DAC brings (see trimdac-range-coverage.md).

The unit became three 0.6 um devices in series whose length sets its current (see trimdac-unit-size.md); at 6.2 um it gives 20.8 nA at tt and keeps this half range at fs_hot.
