# First drawing of the trim DAC stripes

The first run of DRC and LVS on the stripe layout (`signoff run --only drc,lvs` on a copy of `signoff/trimdac.toml`) failed in four ways, each fixed in `layout/trimdac.py` or the schematic.

- The switch pairs, 0.33 um apart, and the stripes' ends, 0.5 um under them, broke the 0.38 um nsdm spacing. One nsdm rectangle now covers the band and the stripe ends.
- A via2 landing pad grown to met3's minimum area spread past the 0.3 um code lines at a 0.6 um pitch. A riser now lands with only the via2 cut and a narrow met2 pad, and the line, 0.34 um wide at a 0.65 um pitch, is its met3.
- The inverters' risers crossed the switch gates' risers on met2 and shorted the code ports. The slices are two slots wide, and their risers come down midway between two gate risers.
- The dummy stripes share the gate plates, so their devices have vbn_disc on the gate and vss on both ends. LVS kept them as one extra device, whereas the earlier dummies, with their gates on vss too, were dropped as shorted. The schematic now lists the nine dummy segments.
