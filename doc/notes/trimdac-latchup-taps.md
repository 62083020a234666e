# Trim DAC stripes too far from a substrate tap

The first stripe layout ran each unit as one vertical diffusion of about 39 um under its three gate plates, with a p-tap row under the sources and another over the switch band. `signoff run` on a configuration of that layout failed Magic's LU.2 rule (n-diffusion within 15 um of a p-tap) at 34 places, one in the middle of every stripe. The KLayout deck has no such rule.

The stripes sit 0.9 um apart under continuous poly, so a tap can go between them only where the plates stop. The series nodes between the segments were opened from 0.29 to 0.8 um, and a 0.41 um p-tap island sits in each gap between neighbouring stripes, on a met1 vss line that runs to the right edge. The slot widened from 1.5 to 1.6 um for the tap's 0.27 um spacing on both sides. With islands at both series nodes, every length from 9 to 15.5 um passes DRC (see trimdac-unit-size.md).
