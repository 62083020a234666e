# Trim DAC bit wires bend the threshold steps

The first drawing of the trim DAC joined the drains of each bit's units with one wire (bit0 to bit4) that ran along the whole array to a single pair of steering switches per bit. Each of these wires carried 30 to 40 fF, with 14 to 15 fF between neighbouring bit wires. In the channel's trim bench at tt with the extracted DAC, on the mismatch-free sample and with a fresh transient for every bisection step, the thresholds at codes 15, 16 and 17 were 2028, 2052 and 2195 e-. The schematic gives uniform steps of 71 to 75 e- there.

A bit wire is switched onto trim_n or trim_p with its bit, so the capacitance of the discriminator's load nodes changed with the code. The wires are about equally long whatever the weight of their bit, so this capacitance does not follow the code, and the threshold for a short pulse moved by up to one LSB more or less than the DC step. The DC currents, and so the steps bench, do not see it.

Every unit now has its own switch pair at its drain, and trim_n and trim_p run on metal 3 over the switches with vss lines between them and beside the code lines. A unit's drain node is a short li jog and its own diffusion strip in the switch pair. In `build/extracted/trimdac.spice` from `signoff extract signoff/trimdac.toml trimdac`, trim_n has 27.5 fF of wiring and trim_p 16.1 fF, with 0.87 fF between them. A one-point AC analysis of the extracted DAC alone at tt gives trim_n 37.7 fF in all at code 0 and 102.7 fF at code 31, which grows in step with the code and only scales the LSB slightly. The channel's trim bench with this layout and short switches gives 20.7 to 27.9 e- of trimmed dispersion over the four corners (see the README's results).

The units were later widened to 1.12 um (see trimdac-range-coverage.md), which put trim_n's wiring at 28.2 fF and trim_p's at 16.5 fF.

The stripe layout of trimdac-unit-size.md keeps a switch pair at every unit drain, with the drain joined on li. Its trim wiring is in trimdac-trim-line-coupling.md.
