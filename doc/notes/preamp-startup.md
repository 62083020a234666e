# Preamp start-up time

After the supply ramp, out settles to within 10 mV of its final value at 168 us at tt, 211 us at ss_cold and 120 us at ff_hot (decks su_tt.sp, su_ss_cold.sp, su_ff_hot.sp, schematic). This is inside the 1000 us limit but well above a few tens of microseconds. The input node starts at 0 V with 305 fF on it, and only the Krummenacher tail current (about 1 nA, less the 100 pA leakage) can charge it to its operating point near 0.5 V. While it charges, the input device is off and out sits high near 1.3 V.

The loop has no wrong stable state. Started with in at 1.2 V instead of 0 V, out settled at 88 us at tt (deck su_inhigh_tt.sp). Every bias comes from iref, so no bias loop can sit at zero current. A start-up device on in was not added, because any device there adds leakage and noise to the most sensitive node.
