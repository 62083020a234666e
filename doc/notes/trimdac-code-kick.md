# Trim DAC code lines kick the unit bias

After the switches moved to the units, the code lines ran on metal 3 in two bundles over the gates of the units, near their drain ends. The extracted layout then coupled 23 fF from the code lines to vbn_disc (6.2 fF from code4 alone), and the steps bench at tt gave steps of 0.985 to 1.015 LSB, against 0.99999 to 1.0001 LSB on the schematic (`signoff sim signoff/trimdac.toml steps --corner tt`, with and without `--schematic`). With the ten capacitors between the code lines and vbn_disc deleted from the extracted netlist, the same deck gave 0.99999 to 1.00018 LSB.

A code edge couples charge into vbn_disc, which is a high-impedance bias node that also sets the discriminator's tail current. The node is still settling when the bench averages the currents from 1 us after the edge. The bundle lines coupled straight down to the gates. Once those were covered, most of the rest came from the n-side gate stubs on metal 1, which run beside the gate bar of their own row and the gate ends of the row above, and from the outer bundle lines near the edge of the cover.

Each row now has a metal 2 plate on vss under its two bundles, reaching 1.5 um past the outer line, and a metal 1 vss guard between the gate bar and the stubs. Inside each bundle a code sits next to its inverse, so the stubs stay short. The coupling to vbn_disc is now 7.0 fF in all (1.85 fF from code4), and `signoff run signoff/trimdac.toml` gives steps of 0.987 to 1.012 LSB over the four corners. The plates stop 2.5 um from the centre line, because a plate under the trim_n lines raised their capacitance from 27.8 to 35.1 fF.

The stripe layout of trimdac-unit-size.md runs the code lines above the switch band, away from the gate plates, and couples 1.0 fF to vbn_disc in all (see trimdac-trim-line-coupling.md).
