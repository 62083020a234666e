# Model discriminator pole

A tanh stage with the discriminator's DC gain (6e3 to 1e5 at its trip point) and one pole after it decides as fast on 1 mV of overdrive as on 50 mV, because the tanh saturates first. The first-cut discriminator needed 228 ns for 10 mV against 83 ns for 50 mV at tt, so the model fired on pulses the transistors missed and its global tune ended at the top of its range. With the pole on the input's excess ahead of the tanh, a step from 40 mV under the trip point to an overdrive x crosses after tau ln((x + 40 mV)/x). Fitted on the 50 mV delay, this predicted the first cut's 10 mV delay within 3% at the four corners. The reworked first stage decides relatively sooner on 10 mV (185 against 89 ns at tt), so tau is now the geometric mean of what the two delays ask for, which leaves the model 12 to 13% fast at 50 mV and 14 to 15% slow at 10 mV.
