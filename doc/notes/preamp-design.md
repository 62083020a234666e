# Preamp and bias design

The preamplifier is a folded cascode with an nfet_01v8_lvt input device, a pmos folding source, a pmos cascode into the high-impedance node `high`, and a cascoded nmos sink. An nfet_01v8_lvt source follower in its own p-well drives `out`. The feedback capacitor is a 2 x 2 um cap_mim_m3_1 from `out` to `in`. A Krummenacher network discharges it: an nmos pair at 1 nA of tail current compares `out` with `vref`, the device on `out` drives a pmos mirror that sources into `in`, and the device on `vref` sinks from `in`. After a charge the output therefore returns linearly at I_K/CF, and at rest the loop holds `out` at `vref` while it sinks the sensor leakage.

Every gate voltage comes from `bias`, which takes the bench current `iref` (1 uA into the port) in a diode of four nfet units and mirrors it.

## Ports

| Cell | Port order |
|---|---|
| preamp | in out vref vdda vss vbp_src vbp_cas vbn_cas vbn_snk vbn_krum |
| bias | iref vdda vss vbp_src vbp_cas vbn_cas vbn_snk vbn_krum vbn_disc |

| Net | Function | Range over the corners |
|---|---|---|
| vbp_src | folding source gate, filtered | 0.40 to 0.71 V |
| vbp_cas | pmos cascode gate, filtered | 0.14 to 0.43 V |
| vbn_cas | nmos cascode gate | 1.14 to 1.34 V |
| vbn_snk | folded sink and follower sink gate, filtered | 0.78 to 0.85 V |
| vbn_krum | Krummenacher tail gate | 0.41 to 0.51 V |
| vbn_disc | gate of the 2/2 nfet_01v8 unit at 0.5 uA for the discriminator and trim DAC | 0.56 to 0.64 V |

`vref` is set to 0.60 V by the bench.

## Operating point

| Node | tt | ss_cold | ff_hot |
|---|---|---|---|
| in | 0.477 V | 0.522 V | 0.421 V |
| out (100 pA leakage) | 0.604 V | 0.605 V | 0.603 V |
| fold | 1.416 V | 1.331 V | 1.492 V |
| high | 1.056 V | 1.099 V | 1.003 V |
| Krummenacher tail | 0.192 V | 0.149 V | 0.250 V |
| Krummenacher tail current | 1.07 nA | 1.04 nA | 1.13 nA |
| vbn_disc unit current | 0.496 uA | 0.483 uA | 0.509 uA |

The smallest drain margins (VDS - VDSAT, schematic, decks op_ss_cold.sp and op_ff_hot.sp) are listed below. The tail is five devices in series, so its margin is given for the whole stack as its drain voltage against the weak-inversion saturation voltage of about 0.1 V.

| Device | Current | ss_cold | ff_hot |
|---|---|---|---|
| XM2 folding source | 8.6 / 8.4 uA | 0.087 V | 0.121 V |
| XM3 pmos cascode | 0.96 / 1.01 uA | 0.138 V | 0.380 V |
| XM5 folded sink | 0.96 / 1.01 uA | 0.333 V | 0.193 V |
| XM7 follower sink | 0.96 / 1.01 uA | 0.363 V | 0.331 V |
| XM4 nmos cascode | 0.96 / 1.01 uA | 0.451 V | 0.449 V |
| XMK2 pair device on in | 0.47 / 0.52 nA | 0.336 V (VDS 0.373 V) | 0.124 V (VDS 0.171 V) |
| Krummenacher tail stack | 1.04 / 1.13 nA | VDS 0.149 V | VDS 0.250 V |

## Sizing

| Group | Choice |
|---|---|
| Input device XM1 | nfet_01v8_lvt 20/0.5 at 7.6 uA, gm/ID 22 /V. A narrower device gave the same noise at equal peaking time, and its 1/f noise is negligible. |
| Folding source XM2 | 38 fingers of the 0.5/8 bias unit at 8.6 uA, gm/ID 5.9 /V, so its noise stays well below the input device. It costs 0.28 V of VDSAT, which sets the pmos cascode gate drop. |
| Folded cascode XM3, XM4 | 4/1 and 2/1 at 1 uA. The folded branch runs at 1 uA instead of 1.5 uA, and the 0.5 uA goes to the input device. |
| Sinks XM5, XM7 | four 0.5/16 units each at 0.25 uA, gm/ID 6.8 /V to keep their current noise small |
| Compensation XCC | 7 x 7 um MIM (about 100 fF) on `high`, which sets the 1 fC peaking time to 200 to 235 ns |
| Follower XM6 | nfet_01v8_lvt 5/1 at 1 uA, VGS 0.40 to 0.49 V |
| Krummenacher pair | nfet_01v8 1/4, weak inversion at 0.5 nA |
| Krummenacher tail | five 1/8 in series against five 1/8 in parallel in the bias block (1/25) |
| Krummenacher mirror | pfet_01v8 1/8 |
| Bias reference | four nfet 1/2 units at 0.25 uA. One unit sets the 0.25 uA pmos unit (0.5/8) whose gate is vbp_src. Pmos units feed vbn_disc (two units into the 2/2 unit), vbn_snk (one unit into a 0.5/16 diode) and the Krummenacher chain (ten units in series, 23 nA, into five 1/8 diodes). |
| Cascode gates | vbn_cas from two stacked nfet 1/2 diodes at 0.12 uA, vbp_cas from a pfet 0.42/2 diode over three 0.42/14 devices in triode at 0.12 uA |
| Bias filters | series nfet 0.5/20 with the gate on vdda and MIM capacitors on vbp_src (2 pF), vbn_snk (1 pF), vbp_cas and vbn_cas (0.45 pF), vbn_krum (0.2 pF) |

## Results

All figures are schematic, from the benches kept with the preamp working files (bench circuit of the block: 300 fF and 100 pA on `in`, 5 fF of wire, `vref` through 10 kOhm with 1 pF, 35 fF on `out`, `iref` 1 uA).

| Figure | tt | ss_cold | ff_hot | Deck |
|---|---|---|---|---|
| Charge sensitivity, 0.25 to 0.75 fC | 121.7 mV/fC | 96.8 mV/fC | 152.7 mV/fC | tr_CORNER_0.25.sp, tr_CORNER_0.75.sp |
| Open-loop gain at 1 Hz | 82.9 dB | 77.9 dB | 84.7 dB | ol_CORNER.sp |
| Loop phase margin (Tian, broken at out) | 80.8 deg at 4.22 MHz | 79.5 deg at 4.84 MHz | 82.1 deg at 3.45 MHz | loop_CORNER_v.sp, loop_CORNER_i.sp |
| Peaking time at 1 fC | 214 ns | 202 ns | 234 ns | tr_CORNER_1.0.sp |
| Recovery to 10 mV after 4 fC, 100 pA | 8.4 us | 8.9 us | 8.0 us | tr_CORNER_4.0.sp |
| ENC at out, 1 Hz to 1 GHz | 121 e- | 121 e- | 124 e- | noise_CORNER.sp |
| Start-up to 10 mV | 168 us | 211 us | 120 us | su_CORNER.sp |
| Supply current with iref | 11.8 uA | 11.8 uA | 11.7 uA | op_CORNER.sp |

The 4 fC response is compressed at ss_cold (282 mV against about 390 mV linear) because `high` runs into the pmos cascode. After a 1 fC pulse, `out` undershoots the baseline by 8 mV at ss_cold and 24 mV at ff_hot for about 2 us, because the Krummenacher mirror pole lags the end of the linear return.

## Noise by device at tt

| Device | Contribution |
|---|---|
| XM1 input device | 71 e- |
| XMK2 pair device on in | 50 e- |
| XMK1 pair device on out | 42 e- |
| XMP2 mirror output | 33 e- |
| XMT1 tail, top device | 33 e- |
| XM2 folding source | 32 e- |
| XN1 bias reference mirror | 17 e- |
| XM6 follower | 16 e- |
| XM5A to XM5D folded sink | 12 e- each |
| Total | 121 e- |

The input device and the Krummenacher network (about 80 e- together) dominate.
