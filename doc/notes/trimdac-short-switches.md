# Short trim DAC switches and their drain diffusion

The steering switches were shortened from L 0.5 to L 0.15 um so that an on switch adds less channel charge to trim_n. The first redraw kept the old strip pitch of 0.79 um, which the metal 3 trim and shield lines above set, and put each short gate against its trim strip. The spare 0.35 um of diffusion went to the drain, so every drain became 0.99 by 0.42 um instead of one 0.29 um strip (as 0.2079, ps 1.41). A one-point ngspice .ac run at 1 MHz on the DAC schematic at tt, with trim_n at 0.66 V and trim_p at 0.70 V, gave 75.7 fF on trim_n at code 31 with that drain and 64.9 fF with compact drains. An on switch ties its drain to trim_n, so the spare diffusion gave back 0.35 fF of the 1.3 fF a code that the shorter channel saves.

The pair now packs inwards from the trim_n strip, which stays under its metal 3 line, with the drain and trim_p strips at the minimum pitch of 0.44 um and a jog from the unit drain. With metal 1 on every strip, this raised trim_n's wiring in `build/extracted/trimdac.spice` (from `signoff extract signoff/trimdac.toml trimdac`) from 27.8 to 29.2 fF. The drain strip sat 0.21 um beside the trim_n strip on metal 1 and was no longer under the vss shield, so it coupled 2.9 fF to trim_n against 1.6 fF before.

The drain strip and its jog now stay on li, and the trim_p strip reaches the centre line through an li bridge. The via stacks onto the metal 3 trim lines keep a pad of only 0.33 um, because the line already meets the minimum area. trim_n's wiring is 27.5 fF and trim_p's 16.1 fF, with 0.87 fF between them. The same .ac run on the extracted DAC gives 37.7 fF on trim_n at code 0 and 102.7 fF at code 31, against 38.0 and 142.1 fF with the long switches, so trim_n's load grows by 2.1 fF a code instead of 3.4 fF. trim_p gives 90.5 fF at code 0 and 26.2 fF at code 31 (125.3 and 22.2 fF before), because every p-side switch now has its own trim_p strip.

The units were later widened to 1.12 um (see trimdac-range-coverage.md), which put trim_n's wiring at 28.2 fF and trim_p's at 16.5 fF.

The stripe layout of trimdac-unit-size.md keeps these switches and the drain strip on li. Its trim node capacitances are in trimdac-trim-line-coupling.md.
