# Trim lines side by side couple trim_p to trim_n

In the stripe layout the trim lines run on met2 across the whole array between the unit drains and the switch band, and each pair's trim strips drop to them on met1. With the two lines 0.45 um apart, the extraction (`signoff extract`, then summing the capacitors of `build/extracted/trimdac.spice`) gave 9.6 fF between trim_p and trim_n, against 0.87 fF in the earlier layout. That capacitance adds to the discriminator's filter capacitor between the same two nodes and lowers the first stage's differential pole.

A met2 vss line now runs between the trim lines, tied to the tap rows at the right edge, and the band moved 0.4 um further from the stripes to make room. The coupling is now 4.4 fF, with 19.4 fF of wiring on trim_n and 16.5 fF on trim_p.

A one-point `.ac` run at 1 MHz on the extracted DAC at tt, with trim_n at 0.66 V and trim_p at 0.70 V, gives trim_n 29.6 fF at code 0 and 78.3 fF at code 31 (38.4 and 110.5 fF with the 1.12/20 units), and trim_p 76.1 and 26.6 fF (97.6 and 26.6 fF before). trim_n's load therefore grows by 1.57 fF a code instead of 2.33 fF.

The lowest code line still couples 0.8 fF to the gate plates in the extraction, across the 3.5 um to their edge. A met1 vss plate under the code lines lowered it only from 0.96 fF, and every code line together couples 1.0 fF to vbn_disc.
