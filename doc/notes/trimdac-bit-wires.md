# Trim DAC bit wires bend the threshold steps

The first drawing of the trim DAC joined the drains of each bit's units with one wire (bit0 to bit4) that ran along the whole array to a single pair of steering switches per bit. Each of these wires carried 30 to 40 fF, with 14 to 15 fF between neighbouring bit wires. In the channel's trim bench at tt with the extracted DAC, on the mismatch-free sample and with a fresh transient for every bisection step, the thresholds at codes 15, 16 and 17 were 2028, 2052 and 2195 e-. The schematic gives uniform steps of 71 to 75 e- there.

A bit wire is switched onto trim_n or trim_p with its bit, so the capacitance of the discriminator's load nodes changed with the code. The wires are about equally long whatever the weight of their bit, so this capacitance does not follow the code, and the threshold for a short pulse moved by up to one LSB more or less than the DC step. The DC currents, and so the steps bench, do not see it.

Every unit now has its own switch pair directly above its drain strip, and trim_n and trim_p run on metal 3 over the switches with vss lines between them and beside the code lines. A unit's drain node is about 2 um of metal 1 and one shared diffusion strip, 0.50 to 0.52 fF of wiring. In `build/extracted/trimdac.spice` from `signoff extract signoff/trimdac.toml trimdac`, trim_n has 27.8 fF of wiring and trim_p 14.7 fF, with 0.41 fF between them. When each drain node is counted on the side that its switch selects, the wiring on trim_n grows from 27.8 fF at code 0 to 37.7 fF at code 31. That is 0.32 fF a code, within 0.62 fF of a straight line. A load that grows in step with the code only scales the LSB slightly, as the channel capacitance of the switches already does in the schematic. The channel's trim bench has not yet been rerun with this layout.
