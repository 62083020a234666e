# Systematic offset from the gain device

With a gain device of the same W/L as the mirror, the midpoint of the trip points at codes 15 and 16 sat 1.3 to 1.4 mV above vth at ss_cold and ff_hot (`trip_ss_cold.sp`, `trip_ff_hot.sp`, schematic). The gain device then settles trim_n well above trim_p, and the extra drain voltage on the vth side of the pair and the mirror output shifts the balance point. Changing the gain device width by 1.6 times moved the offset by only 0.15 mV, because it acts through the first-stage gain of about 65.

The gain device is now w=0.74 l=1, about five times weaker than the mirror in W/L, so trim_n settles within about 20 mV of trim_p. With the final 16/4 mirror the midpoint of codes 15 and 16 is -0.16 mV at tt, -0.26 mV at ss_cold and -0.11 mV at ff_hot (`trip_*.sp`, schematic).
