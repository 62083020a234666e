# DUITRA channel datasheet

DUITRA is a trimmed charge-sensitive pixel channel for a SKY130 monolithic tracker. Charge collected on the deep n-well diode is integrated on a 2 x 2 um MIM feedback capacitor by a folded-cascode preamplifier with an NMOS source follower. A Krummenacher network discharges the capacitor at constant current, so the output returns to its baseline linearly, and the same slow loop holds the baseline near vref and sinks the sensor leakage. A continuous-time discriminator compares the output with a global threshold vth, and a 5-bit current-steering DAC in the discriminator's load moves each channel's threshold. A test-charge capacitor with its switch and a hit latch let a shared controller search each channel's trim code.

The preamp, the discriminator and the trim DAC are drawn, and every channel figure in this document is simulated with those three blocks extracted from their layouts (capacitance only), while the bias, injection and hit latch stay schematics with the estimated wire loads of `cells/wires.spice` between blocks. The results, noise and limitation sections come from `signoff run signoff/duitra.toml` as run by `.ci/run`, the block rows from `signoff run` on `signoff/preamp.toml`, `signoff/discriminator.toml`, `signoff/trimdac.toml` and `signoff/opmargin.toml`. In the block sections, gm/ID values are read from the tt tables of `sizing/tables.py`.

## Sign conventions

Charge is given in electrons and is positive for collected electrons. The sensor's signal and leakage are currents drawn out of `in`, and collected electrons make `out` rise. The falling edge of the injection step injects electron-like charge. Supply current is positive into the channel.

## Ports

| Port | Direction | Domain | Description |
|---|---|---|---|
| in | analog | vdda | sensor node, gate of the input device |
| out | analog out | vdda | preamplifier output, discriminator input |
| vref | analog in | vdda | baseline reference, 0.56 V |
| vth | analog in | vdda | global threshold |
| iref | current in | vdda | 1 uA reference current into the bias block |
| inj | digital in | vddd | high while the test charge is applied |
| vinj_hi, vinj_lo | analog in | vddd | levels of the injection capacitor's bottom plate |
| clear | digital in | vddd | active-high reset of the hit latch |
| code4 to code0 | digital in | vddd | trim code, code4 most significant |
| hit | digital out | vddd | high while out is above the trimmed threshold |
| hit_q | digital out | vddd | latched hit, held until clear |
| vdda, vddd, vss | supply | | 1.7 to 1.9 V, both supplies at the same level |

## Normal operation

At rest the Krummenacher loop holds `out` about 40 mV above vref, near 0.60 V. The mirror returns a third of its diode current, so the pair settles with three quarters of its 1.5 nA tail in the device on `out` and a quarter in the device on `in`, and the leakage moves that split a little. A charge Q raises `out` by about Q/CF with a peaking time of 90 to 190 ns. The device on `in` then turns off and the mirror output, a third of the tail, pulls `out` back at about 0.04 V/us with the leakage. The return undershoots the baseline by 2 to 5 mV after 2000 e- and by 5 to 8 mV after 10 fC, and has settled within 0.02 mV 10 us after a charge that is given back. The figure shows `out` at the four corners.

![Pulse response at the four corners](plots/pulse_response.png)

The global threshold is set as a chip's global tune would set it, once for the corner and never from the channel itself. The bench switches the kit's mismatch off, bisects vth until the mismatch-free channel at mid code (16) with 100 pA of leakage fires on 2000 e- from the sensor within 1 us, and restores the mismatch and the tuned vth for the channel under test. Each channel's baseline, gain and discriminator offsets therefore stay in its untrimmed spread, and the untrimmed thresholds centre on 2000 e-.

A higher trim code raises the threshold. The trim search runs from the top bit, one 10 us slot a bit: the bit is set while `clear` holds the hit latch through a 1 us DAC wait, `clear` falls one 50 MHz clock before `inj` rises, `inj` injects 2000 e- through Cinj, `hit_q` is read 1 us after `inj` rises, and `inj` falls 0.5 us after the read. The bit is kept when the channel fired. The step is set from the injection capacitor of the corner (2.645 fF at tt, 3.457 fF at ss_cold and fs_hot, 1.981 fF at ff_hot) without its mismatch. A threshold is the smallest charge from the sensor that sets `hit` within 1 us of the charge, and the search, its check and every threshold measurement use that one window.

## Preamplifier

| Group | Devices | Reason |
|---|---|---|
| Input device XM1 | nfet_01v8_lvt 20/0.5 at 7.6 uA | gm/ID 22 /V. A narrower device gave the same noise at equal peaking time, and its 1/f noise is negligible. |
| Folding source XM2 | pfet_01v8, 38 fingers of 0.5/8 | gm/ID 5.9 /V keeps its noise well below the input device's. Fingers of exactly the bias unit's width keep the mirror ratio (see the notes). |
| Folded cascode XM3, XM4 | pfet_01v8 4/1, nfet_01v8 2/1 at 1 uA | The folded branch runs at 1 uA, and the other 0.5 uA of the plan goes to the input device. |
| Sinks XM5, XM7 | four nfet_01v8 0.5/16 units each | gm/ID 6.8 /V keeps their current noise small. |
| Compensation XCC | cap_mim_m3_1 7 x 7 um, about 100 fF on `high` | sets the 1 fC peaking time near 200 ns, which the series noise needs |
| Follower XM6 | nfet_01v8_lvt 5/1 at 1 uA, body on its source | in its own p-well, VGS 0.40 to 0.49 V, which puts `high` near 1.05 V |
| Feedback XCF | cap_mim_m3_1 2 x 2 um | 9.25 fF at tt, 7.5 to 11.2 fF over the cap corners |
| Krummenacher pair XMK1, XMK2 | nfet_01v8 1/4, two fingers, common-centroid | weak inversion at 1.2 and 0.3 nA with the leakage |
| Krummenacher tail XMT1 to XMT5 | five nfet_01v8 1/8 in series | mirrored at 1/15 from three parallel 1/8 devices in the bias block, 1.5 nA |
| Krummenacher mirror XMP1 to XMP4 | pfet_01v8 1/4, a diode and three units in series | returns a third of the diode current, so less shot noise reaches `in` (see the notes). 1/4 units settle within one search slot and keep the baseline sigma near 3.6 mV. |

The input device is drawn as four fingers and the folding source as four rows of 0.5/8 fingers, each with dummies, and the follower sits in its own p-well over a deep n-well, ringed by an n-well on vdda. The feedback network sits on its own port `fb`, which `channel.spice` joins to `out`, so that the loop bench can break the loop between the follower and the feedback network.

## Bias

The bench's 1 uA enters a diode of four nfet_01v8 1/2 units. A pfet_01v8 0.5/8 unit at 0.25 uA sets `vbp_src`, and pfet units feed `vbn_disc` (two units into the nfet_01v8 2/2 reference unit, 0.5 uA), `vbn_snk` (one unit into a 0.5/16 diode) and the Krummenacher chain (ten units in series, 23 nA, into three 1/8 diodes). `vbn_cas` comes from two stacked nfet 1/2 diodes at 0.12 uA, and `vbp_cas` from a pfet 0.42/2 diode over three 0.42/14 devices in triode. Each gate line except `vbn_cas` is filtered by long nfet devices in series with their gates on vdda and a MIM capacitor: 2 pF on `vbp_src`, 1 pF on `vbn_snk`, 0.45 pF on each cascode gate and 0.2 pF on `vbn_krum`. Without the filters the bias noise dominated the channel (see the notes). The bias block draws about 2.25 uA including iref and holds about 2100 um2 of MIM capacitance.

| Net | Function |
|---|---|
| vbp_src | folding source gate |
| vbp_cas | PMOS cascode gate |
| vbn_cas | NMOS cascode gate |
| vbn_snk | folded sink and follower sink gate |
| vbn_krum | Krummenacher tail gate |
| vbn_disc | gate of the nfet_01v8 2/2 unit at 0.5 uA, for the discriminator and trim DAC |

## Discriminator

An nfet_01v8_lvt pair drives a pfet_01v8 mirror, a pfet_01v8 common-source stage with an NMOS sink amplifies the mirror output, and sky130_fd_sc_hd__inv_1 on vddd restores logic levels at `hit`. `trim_p` is the drain of the device on `out` and the mirror's diode side. `trim_n` is the drain of the device on vth, the mirror output and the first-stage output, where the noise is taken.

| Group | Devices | Reason |
|---|---|---|
| Input pair XM1, XM2 | nfet_01v8_lvt 40/1, two fingers, A B B A with dummies | gm/ID 27 /V at 0.95 uA, about 1.2 mV of offset from 40 um2 of gate. XM2 sits inside, so its two fingers share one drain diffusion, because the drain capacitance of `trim_n` sets the delay. |
| Mirror load XM3, XM4 | pfet_01v8 16/4, two fingers, A B B A with dummies | VSG 1.16 V at ss_cold keeps `trim_p` at 0.54 V for a 0.85 V input, about 0.7 mV of offset referred to the input |
| Tail XM5 to XM8 | four nfet_01v8 2/2 units | 1.88 uA |
| Gain stage XM11, XM9, XM10 | pfet_01v8 0.74/1, two 2/2 sink units | The gain device is five times weaker than the mirror in W/L, so `trim_n` balances near `trim_p` and the mid-code trip stays within 0.5 mV of vth. |

## Trim DAC

The DAC steers 31 unit currents into `trim_p` or `trim_n`. A set bit sends its units to `trim_n`, so the pair must carry more current on the `out` side to balance, and the threshold rises. The total current is constant. The half range is the DAC current over the pair's transconductance, which grows with absolute temperature, so it is smallest in electrons where the sensitivity is highest.

| Group | Devices | Reason |
|---|---|---|
| Unit | two nfet_01v8 1.12/20 in series on `vbn_disc`, 31 units | 18.7 nA at tt, 0.58 uA full scale (0.31 of the tail). 45 um2 of gate a unit. The width trades the half range against the LSB (see the notes). A single 0.42/20 device fails the model's parameter check at ss_cold. |
| Switches | nfet_01v8 0.42/0.15, a pair at every unit | Each unit switches at its own drain, so no long wire moves between `trim_n` and `trim_p` with the code (see the notes). Minimum length keeps the channel charge that the on switches add to `trim_n` small. |
| Gate drive | nfet_01v8 0.42/0.15, pfet_01v8 0.84/0.15 | one inverter a bit on vddd makes the complement |

The units form a common-centroid array with a ring of dummy units, the 16 MSB units spread over every other row and the smaller bits placed about the centre. `trim_n` and `trim_p` run on metal 3 over the switches, with vss lines between them and beside the code lines, and vss plates under the code lines keep their edges off `vbn_disc`.

## Injection and hit latch

Cinj is one cap_mim_m3_1 of 1 x 1 um, the smallest that the kit's rules allow, with its top plate on `in`. Two transmission gates (nfet_01v8 1/0.15, pfet_01v8 2/0.15) move the bottom plate from vinj_hi to vinj_lo while `inj` is high, driven break-before-make by NOR gates of minimum devices, so the switch charge goes to the vinj sources and never to `in`. 2000 e- needs a step of 0.121 V at tt, 0.093 V at ss_cold and fs_hot and 0.162 V at ff_hot.

The hit latch is a set-reset latch of two NOR gates of minimum devices with their junction areas, set by `hit` and reset by `clear`, and a two-inverter buffer drives `hit_q`. `clear` wins while both are high, so a channel that still fires when `clear` falls sets `hit_q` at once. The kit's flip-flop, simulated without node capacitance, changed state with no clock edge (see the notes).

## Results by corner

These figures come from `signoff run signoff/duitra.toml` on this machine with the preamp, discriminator and trim DAC extracted, for the circuits of the commit that the README's table names, and `.ci/run` on a clean clone reproduces them. The dispersion rows are sigmas of 30 fixed-seed mismatch samples, the others are nominal. The drain margins come from `signoff run signoff/opmargin.toml`, which keeps every block a schematic because extraction renumbers the devices.

| Figure | tt | ss_cold | ff_hot | fs_hot | Limit |
|---|---|---|---|---|---|
| ENC at 300 fF (e-) | 103.5 | 102.9 | 106.8 | 116.2 | 120 |
| Charge sensitivity (mV/fC) | 113.4 | 90.7 | 138.9 | 89.0 | 60 to 160 |
| Peaking time at 0.75 fC (ns) | 157 | 177 | 160 | 193 | |
| Dispersion after trim (e-) | 25.9 | 33.7 | 23.5 | 38.8 | 40 |
| Dispersion before trim (e-) | 281 | 339 | 238 | 367 | |
| Untrimmed offset over half range, mean minus and plus three sigma | -0.59 to 0.55 | -0.66 to 0.60 | -0.55 to 0.52 | -0.69 to 0.61 | -1 to 1 |
| Search errors in 30 samples | 0 | 0 | 0 | 0 | 0 |
| Fire delay at 1 fC (ns) | 105 | 104 | 111 | 121 | 400 |
| Return after 4 fC, 100 pA (us) | 6.58 | 6.79 | 6.39 | 7.10 | 20 |
| Undershoot after 2000 e- (mV) | 3.7 | 3.3 | 4.8 | 2.2 | |
| Undershoot after 10 fC (mV) | 6.6 | 6.5 | 8.1 | 4.8 | |
| Loop phase margin (deg) | 71.1 at 4.07 MHz | 69.4 at 4.53 MHz | 73.0 at 3.50 MHz | 70.8 at 4.01 MHz | 45 |
| Open-loop gain (dB) | 82.9 | 78.5 | 84.2 | 75.1 | 70 |
| Start-up to 10 mV (us) | 234 | 292 | 167 | 257 | 1000 |
| Smallest drain margin (mV, schematic) | 84 | 71 | 94 | 105 | 50 |
| Channel power (uW) | 29.0 | | | | 36 |
| Wrong hit decisions, test charges | 0 | | | | 0 |
| Wrong decisions, search and hit train | 0 | 0 | 0 | 0 | 0 |

The smallest drain margin is always the folding source XM2, whose 38 long fingers need 0.28 V of saturation voltage. The Krummenacher tail stack keeps 89 mV over the top device's saturation voltage at ss_cold, and the Krummenacher device on `in` keeps 158 mV at ff_hot. The ENC is the `.noise` output at `trim_n` with the discriminator pair balanced at the baseline, integrated from 1 kHz to 1 GHz, over the peak response of the same node to 20 e-. Leakage shot noise of 100 pA is included at every corner.

![Thresholds before and after trim, and the searched codes, at each corner](plots/dispersion.png)

The histograms are made by `make report` (`measure/dispersion.py`) from the same run. The untrimmed thresholds centre on 2000 e- (means of 1955 to 1976 e-), and the searched codes on mid scale (10 to 24). Sample 12 is the low outlier at every corner (2.6 to 2.7 sigma): its baseline sits 13 mV above the mismatch-free channel's at tt, from the Krummenacher pair and mirror, and the search trims it to codes 23 and 24 like any other sample.

The own rows of the drawn blocks, from `signoff run` on their configurations with the extracted layouts, are below. The discriminator's delay is taken for inp stepping 50 mV past vth with the trim DAC at mid code (see the notes).

| Row | tt | ss_cold | ff_hot | fs_hot | Limit |
|---|---|---|---|---|---|
| Preamp open-loop gain, preamp alone (dB) | 82.9 | 78.5 | 84.2 | 75.1 | at least 70 |
| Discriminator delay at 50 mV overdrive (ns) | 77.7 | 73.6 | 86.1 | 86.5 | at most 100 |
| Trim DAC smallest step (LSB) | 0.987 | 0.988 | 0.986 | 0.987 | at least 0.5 |

The crossings of the specification's ranges beyond these four corners are in `doc/crossings.md`. Every channel row holds there. The discriminator's own delay row misses at three of them (up to 126 ns at fs, 1.9 V and 70 C), which `signoff/pending` lists.

## Noise by device

The noise bench prints each device's share of the ENC from ngspice's integrated noise of that device at `trim_n`. With the layouts extracted the devices are renumbered, so this table is from the schematic at fs_hot (`signoff sim signoff/duitra.toml noise --corner fs_hot --schematic`, 109.4 e- against 116.0 e- extracted):

| Device | Share (e-) |
|---|---|
| Krummenacher device on `in` (XMK2) | 61.5 |
| Krummenacher device on `out` (XMK1) | 41.2 |
| Input device (XM1) | 37.2 |
| Krummenacher mirror output, lower unit (XMP2) | 32.5 |
| Krummenacher tail, top device (XMT1) | 25.4 |
| Krummenacher mirror output, upper units (XMP3, XMP4) | 22.3 each |
| Folding source (XM2) | 17.0 |
| Bias reference mirror (bias XN1) | 16.6 |
| Krummenacher mirror diode (XMP1) | 16.3 |
| Quadrature sum of all 252 devices | 106.2 |

The Krummenacher network gives about 90 e- of the 109 e-, as expected for a shaperless front end: its noise integrates down to the network's own pole, whatever its current. The one-to-three mirror keeps only a quarter of the tail in the device on `in`, and with the 1.5 nA tail it took 14 e- off the first design at this corner on the schematic. Extraction adds about 6% through the capacitance of the trim DAC and its wiring on `trim_n`, which slows the first stage of the discriminator and lowers the signal there more than the noise.

## Layout

The three drawn blocks are written by `make layout` (`layout/preamp.py`, `layout/discriminator.py`, `layout/trimdac.py`, with the device module `layout/devices.py`) into `build/gds/`. Each is clean in the kit's KLayout deck and in Magic's rules, matches its schematic in LVS, and is extracted with capacitance only by `signoff`.

| Block | Area (um2) | Matching |
|---|---|---|
| preamp | 2789 | Krummenacher pair common-centroid with dummies, input device and folding source arrayed with dummies, mirror units in a row with dummies, follower in an isolated p-well |
| discriminator | 1135 | input pair and mirror A B B A with dummies, kit inverter placed from the kit's GDS |
| trimdac | 13918 | 31 units in a common-centroid array with a ring of dummies, MSB units spread, a switch pair at every unit |

![preamp layout](plots/preamp_layout.png)

![discriminator layout](plots/discriminator_layout.png)

![trim DAC layout](plots/trimdac_layout.png)

The pictures are made by each script's `--png` option through KLayout's Python module.

## Limitations

The ENC at fs_hot is 116.2 e- on the extracted layout, 3% inside the 120 e- row, and the 102 e- aimed for is not reached: the Krummenacher floor at the largest CF leaves little room, and the mirror size that would lower it further costs baseline spread. The trimmed dispersion at fs_hot is 38.8 e- on the sign-off seeds (32.5 e- on another draw of 30 samples), with the trim coverage at -0.69 to 0.61 (-0.90 to 0.83 on that draw). Both are set by the untrimmed spread against the five bits, and the drawn trim DAC adds to that spread because its capacitance on `trim_n` slows a first stage that idles near its tail voltage (see the notes). A first stage that does not idle in saturation would cure it and is not built yet. The return undershoots the baseline by 2 to 5 mV after 2000 e- for about 4 us, so a hit in that time sees its threshold raised by up to about 220 e- (4.8 mV at ff_hot). The recheck of the searched code fires 2010 e- at the code and 1990 e- at the next one up, because a threshold within a few electrons of 2000 e- is decided either way by the slots before it (see the notes). A charge just over threshold decides late: the discriminator's own delay is about 70 to 90 ns at 50 mV of overdrive and 170 to 210 ns at 10 mV. The bias block holds about 2100 um2 of MIM filter capacitance and is not drawn, and neither are the injection circuit and the hit latch.

## Design notes

Each design failure met while the cells were sized has a short note in `doc/notes/` with its cause and fix. Notes on the cells name the block-level working decks of the first cut, which drove a single block from ideal bench sources and are not kept. The channel benches in `benches/` make every figure that the sign-off judges.
