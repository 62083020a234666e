# DUITRA channel datasheet

DUITRA is a trimmed charge-sensitive pixel channel for a SKY130 monolithic tracker. Charge collected on the deep n-well diode is integrated on a 2 x 2 um MIM feedback capacitor by a folded-cascode preamplifier with an NMOS source follower. A Krummenacher network discharges the capacitor at constant current, so the output returns to its baseline linearly, and the same slow loop sets the baseline to vref and sinks the sensor leakage. A continuous-time discriminator compares the output with a global threshold vth, and a 5-bit current-steering DAC in the discriminator's load moves each channel's threshold. A test-charge capacitor with its switch and a hit latch let a shared controller search each channel's trim code.

All figures in this document are from the schematic netlists in `cells/` with the estimated wire loads of `cells/wires.spice`. Nothing is drawn or extracted yet. The results, noise and limitation sections come from `signoff run signoff/duitra.toml` as run by `.ci/run`. In the block sections, gm/ID values are read from the tt tables of `sizing/tables.py`, and branch currents, voltages and capacitances come from the block-level working decks of the first cut at tt, which drove one block from ideal bench sources and are not kept.

## Sign conventions

Charge is given in electrons and is positive for collected electrons. The sensor's signal and leakage are currents drawn out of `in`, and collected electrons make `out` rise. The falling edge of the injection step injects electron-like charge. Supply current is positive into the channel.

## Ports

| Port | Direction | Domain | Description |
|---|---|---|---|
| in | analog | vdda | sensor node, gate of the input device |
| out | analog out | vdda | preamplifier output, discriminator input |
| vref | analog in | vdda | baseline reference, 0.60 V |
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

At rest the Krummenacher loop holds `out` at vref plus the shift that the leakage causes, 2 n U_T atanh(I_L/I_K). A charge Q raises `out` by about Q/CF with a peaking time of 140 to 200 ns, and the network pulls it back at I_K/CF, about 0.1 V/us. The discriminator's `hit` is high while `out` is above vth plus the trim offset, and the hit latch holds the first rising edge of `hit` until `clear`.

The global threshold is set as a chip's global tune would set it: vth = vref + (baseline with the leakage minus baseline without) + (peak of the response to 2000 e-). The channel's own baseline offset is not removed, so it stays in the untrimmed spread that the trim DAC takes out.

A higher trim code raises the threshold. Mid code is 16. The trim search runs from the top bit: it sets the bit, holds `clear` through a 1 us DAC wait, releases `clear` one 50 MHz clock before `inj`, drives `inj` high for 0.5 us with a step that injects 2000 e- through Cinj, reads `hit_q` 1 us after `inj` rises, and keeps the bit when the channel fired. It then waits 7 us after `inj` falls, so a bit takes 10 us and a search 50 us. The step is set from the injection capacitor of the corner (2.645 fF at tt, 3.457 fF at ss_cold and 1.981 fF at ff_hot), without its mismatch.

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
| Krummenacher pair XMK1, XMK2 | nfet_01v8 1/4 | weak inversion at 0.5 nA each |
| Krummenacher tail XMT1 to XMT5 | five nfet_01v8 1/8 in series | mirrored at 1/25 from five parallel 1/8 devices in the bias block, 1.0 to 1.1 nA over the corners |
| Krummenacher mirror XMP1, XMP2 | pfet_01v8 1/8 | long, to keep its current noise low |

The feedback network sits on its own port `fb`, which `channel.spice` joins to `out`, so that the loop bench can break the loop between the follower and the feedback network.

## Bias

The bench's 1 uA enters a diode of four nfet_01v8 1/2 units. A pfet_01v8 0.5/8 unit at 0.25 uA sets `vbp_src`, and pfet units feed `vbn_disc` (two units into the nfet_01v8 2/2 reference unit, 0.5 uA), `vbn_snk` (one unit into a 0.5/16 diode) and the Krummenacher chain (ten units in series, 23 nA, into five 1/8 diodes). `vbn_cas` comes from two stacked nfet 1/2 diodes at 0.12 uA, and `vbp_cas` from a pfet 0.42/2 diode over three 0.42/14 devices in triode. Each gate line except `vbn_cas` is filtered by long nfet devices in series with their gates on vdda and a MIM capacitor: 2 pF on `vbp_src`, 1 pF on `vbn_snk`, 0.45 pF on each cascode gate and 0.2 pF on `vbn_krum`. Without the filters the bias noise dominated the channel (see the notes). The bias block draws about 2.25 uA including iref and holds about 2100 um2 of MIM capacitance.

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
| Input pair XM1, XM2 | nfet_01v8_lvt 40/1, two fingers | gm/ID 27 /V at 0.95 uA, about 1.2 mV of offset from 40 um2 of gate. The two fingers share one drain diffusion, because the drain capacitance of `trim_n` sets the delay. |
| Mirror load XM3, XM4 | pfet_01v8 16/4 | VSG 1.16 V at ss_cold keeps `trim_p` at 0.54 V for a 0.85 V input, about 0.7 mV of offset referred to the input |
| Tail XM5 to XM8 | four nfet_01v8 2/2 units | 1.88 uA |
| Gain stage XM11, XM9, XM10 | pfet_01v8 0.74/1, two 2/2 sink units | The gain device is five times weaker than the mirror in W/L, so `trim_n` balances near `trim_p` and the mid-code trip stays within 0.5 mV of vth. |

## Trim DAC

The DAC steers 31 unit currents into `trim_p` or `trim_n`. A set bit sends its units to `trim_n`, so the pair must carry more current on the `out` side to balance, and the threshold rises. The total current is constant. The half range is the DAC current over the pair's transconductance, which grows with absolute temperature, so it is smallest at ss_cold.

| Group | Devices | Reason |
|---|---|---|
| Unit | two nfet_01v8 1/20 in series on `vbn_disc`, 31 units | 16.7 nA at tt, 0.52 uA full scale (0.26 of the tail). 40 um2 of gate a unit. A single 0.42/20 device fails the model's parameter check at ss_cold. |
| Switches | nfet_01v8 0.5/0.5, one a side a bit | pass the unit drains to the load nodes |
| Gate drive | nfet_01v8 0.42/0.15, pfet_01v8 0.84/0.15 | one inverter a bit on vddd makes the complement |

## Injection and hit latch

Cinj is one cap_mim_m3_1 of 1 x 1 um, the smallest that the kit's rules allow, with its top plate on `in`. Two transmission gates (nfet_01v8 1/0.15, pfet_01v8 2/0.15) move the bottom plate from vinj_hi to vinj_lo while `inj` is high, driven break-before-make by NOR gates of minimum devices, so the switch charge goes to the vinj sources and never to `in`. 2000 e- needs a step of 0.121 V at tt, 0.093 V at ss_cold and 0.162 V at ff_hot.

The hit latch is sky130_fd_sc_hd__dfrtp_1 clocked by `hit` with D tied to vddd, and sky130_fd_sc_hd__inv_1 turns `clear` into its RESET_B.

## Results by corner

These figures come from the run that made the README's table (`.ci/run` on a clean clone of commit 21d744b, schematic). The dispersion rows are sigmas of 30 fixed-seed mismatch samples; the others are nominal.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| ENC at 300 fF (e-) | 107.8 | 107.2 | 111.2 | 120 |
| Charge sensitivity (mV/fC) | 121.8 | 96.7 | 153.1 | 60 to 160 |
| Peaking time at 0.75 fC (ns) | 193 | 142 | 203 | |
| Dispersion after trim (e-) | 38.8 | 30.3 | 19.4 | 40 |
| Dispersion before trim (e-) | 201.7 | 250.5 | 163.8 | |
| Untrimmed offset over half range, sigma | 0.179 | 0.192 | 0.168 | 0.3333 |
| Fire delay at 1 fC (ns) | 74.0 | 73.8 | 77.9 | 400 |
| Return after 4 fC, 100 pA (us) | 8.37 | 8.88 | 7.97 | 20 |
| Loop phase margin (deg) | 72.7 at 4.35 MHz | 70.9 at 4.92 MHz | 74.6 at 3.67 MHz | 45 |
| Open-loop gain (dB) | 82.4 | 77.3 | 83.9 | 70 |
| Start-up to 10 mV (us) | 165 | 207 | 120 | 1000 |
| Smallest drain margin (mV) | 84 | 71 | 94 | 50 |
| Channel power (uW) | 28.9 | | | 36 |
| Wrong hit decisions, test charges | 0 | | | 0 |
| Wrong decisions, search and hit train | 0 | 0 | 0 | 0 |

The smallest drain margin is always the folding source XM2, whose 38 long fingers need 0.28 V of saturation voltage. The Krummenacher tail stack keeps 112 mV over the top device's saturation voltage at ss_cold, and the Krummenacher device on `in` keeps 130 mV at ff_hot. The ENC is the `.noise` output at `trim_n` with the discriminator pair balanced at the baseline, integrated from 1 kHz to 1 GHz, over the peak response of the same node to 20 e-. Leakage shot noise of 100 pA is included at every corner.

## Noise by device

The noise bench prints each device's share of the ENC from ngspice's integrated noise of that device at `trim_n`. At tt:

| Device | Share (e-) |
|---|---|
| Krummenacher device on `in` (XMK2) | 52.8 |
| Krummenacher device on `out` (XMK1) | 47.8 |
| Krummenacher mirror output (XMP2) | 37.3 |
| Krummenacher tail, top device (XMT1) | 36.5 |
| Input device (XM1) | 35.5 |
| Bias reference mirror (bias XN1) | 18.8 |
| Folding source (XM2) | 15.8 |
| Krummenacher tail, second device (XMT2) | 14.4 |
| Quadrature sum of all 218 devices | 104.8 |

The Krummenacher network gives about 88 e- of the 108 e-, as the design review expected for a shaperless front end: its noise integrates down to the network's own pole, whatever its current. A lower figure needs a larger CF or a quieter network, not a better input device.

## Limitations

The untrimmed thresholds sit about 350 e- above the 2000 e- target on average, so the searched codes centre near 11 and the trim range is used asymmetrically (codes 4 to 17 over the three corners). Near threshold the discriminator needs more than 0.5 us to decide, so an injected charge only about 100 e- over the threshold can be cut off by the return edge of the injection; two of the 30 tt samples trim one code low for this reason (see the notes). The bias block holds about 2100 um2 of MIM filter capacitance. Only the schematic is simulated; no layout is drawn.

## Design notes

Each design failure met while the cells were sized has a short note in `doc/notes/` with its cause and fix. Notes on the cells name the block-level working decks of the first cut, which drove a single block from ideal bench sources and are not kept. The channel benches in `benches/` make every figure that the sign-off judges.
