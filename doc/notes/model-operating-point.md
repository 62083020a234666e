# Model operating point

The model's operating point failed at every corner at first. The discriminator divides each code bit by the supply, which is zero where the solver starts, so the first iteration gave NaN everywhere. With a 1 mV floor on that divisor the solver still failed, because from 0 V the amplifier's drive is thousands of volts, the ceiling holds its output, and the loop through the Krummenacher pair has no gain, so `in` has no DC path. The model decks therefore give `.nodeset` values for `in` and `out` at the preamp's measured operating point, and the operating point converges at once.
