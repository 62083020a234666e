# Discriminator and trim DAC design

The discriminator compares the preamplifier output `inp` with the global threshold `vth`. An nfet_01v8_lvt pair drives a pfet_01v8 mirror, a pfet_01v8 common-source stage with an nmos sink amplifies the mirror output, and the kit inverter sky130_fd_sc_hd__inv_1 on `vddd` restores logic levels at `hit`. `hit` is high while `inp` is above the trimmed threshold. Every current is a copy of the nfet_01v8 2/2 unit whose gate is `vbn_disc` (0.5 uA in the bias cell).

The pair's load nodes are ports. `trim_p` is the drain of the device on `inp` and the diode side of the mirror. `trim_n` is the drain of the device on `vth`, the mirror output and the first-stage output, where the noise figure is taken.

The trim DAC steers 31 unit currents of about 16.7 nA into either load node. A set bit sends its units to `trim_n`, so the pair must carry more current on the `inp` side to balance, and a higher code raises the threshold. The total DAC current is constant, so the code moves only the threshold.

## Ports

| Cell | Port order |
|---|---|
| discriminator | inp vth trim_p trim_n hit vbn_disc vdda vddd vss |
| trimdac | code4 code3 code2 code1 code0 trim_p trim_n vbn_disc vddd vss |

## Sizing

| Group | Devices | Reason |
|---|---|---|
| Input pair | nfet_01v8_lvt 40/1, two fingers | gm/ID 27 /V at 0.95 uA (tt). Pair offset 1.2 mV from 40 um2 of gate. At ss_cold with both inputs at 0.58 V the tail keeps 0.135 V, 0.067 V above saturation. A wider pair adds drain capacitance on `trim_n` and slows the decision (see the delay note). |
| Mirror load | pfet_01v8 16/4 | Source-gate voltage 1.16 V at ss_cold, so `trim_p` sits at 0.54 V and the pair keeps 0.11 V of margin with both inputs at 0.85 V. gm/ID 15 /V and 64 um2 of gate give about 0.7 mV of offset referred to the input. |
| Tail | four nfet_01v8 2/2 | Copies of the reference unit, 1.88 uA at tt. |
| Gain stage | pfet_01v8 0.74/1, sink of two 2/2 units | The gain device is five times weaker than the mirror in W/L, so `trim_n` balances near `trim_p` and the mid-code trip stays within 0.3 mV of `vth`. Its small gate keeps the 0.6 V swing of `trim_n` fast. Sink 1.12 uA at tt. |
| DAC unit | two nfet_01v8 1/20 in series | 16.7 nA at tt, 16.8 nA at ss_cold, 16.2 nA at ff_hot. 40 um2 of gate a unit, a unit current match of about 1 %. |
| DAC switches | nfet_01v8 0.5/0.5 | In triode at up to 0.27 uA. They pass the unit drains to the load nodes, which sit 0.4 V or more above the unit saturation voltage. |
| Gate drive | nfet_01v8 0.42/0.15, pfet_01v8 0.84/0.15 | One inverter a bit on `vddd` makes the complement of each code bit. |

The DAC half range is the DAC current over the pair's transconductance, and it grows with absolute temperature, so it is smallest at ss_cold. The full scale is 0.52 uA, 0.26 of the tail current.

## Results

All figures are schematic, from the discriminator block decks (`trip_*.sp`, `tran_fin_*.sp`, `op_*.sp`, `noise_*.sp` and `trip_mc_*.sp`). The bench drives `inp` and `vth` through 10 kOhm each with 30 fF on `inp`, makes `vbn_disc` from 0.5 uA into a 2/2 diode, drives the code bits through 1 kOhm, and loads `hit` with the clock pin of sky130_fd_sc_hd__dfrtp_1 and 5 fF. Thresholds are given relative to `vth` = 0.635 V.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Trip at code 0 | -21.27 mV | -20.39 mV | -22.49 mV |
| Trip at code 16 | +0.50 mV | +0.38 mV | +0.60 mV |
| Trip at code 31 | +20.83 mV | +19.76 mV | +22.17 mV |
| Half range | 21.05 mV | 20.07 mV | 22.33 mV |
| LSB | 1.36 mV | 1.30 mV | 1.44 mV |
| Monotonic over 32 codes | yes | yes | yes |
| Delay, 1 fC-like input (72 mV over the trip) | 60 ns | 57 ns | 65 ns |
| Delay, 10 mV overdrive | 121 ns | 114 ns | 135 ns |
| 10 mV below the trip | no hit | no hit | no hit |
| Tail current at idle | 1.88 uA | 1.85 uA | 1.92 uA |
| Gain stage current at idle | 1.12 uA | 1.12 uA | 1.13 uA |
| DAC current | 0.52 uA | 0.52 uA | 0.50 uA |
| `vddd` current at idle | 0.25 nA | 0.01 nA | 18 nA |
| First-stage gain to `trim_n` | 72 | 67 | 75 |
| First-stage bandwidth | 1.17 MHz | 1.16 MHz | 1.14 MHz |
| Input-referred noise density at 1 MHz | 54 nV/rtHz | 50 nV/rtHz | 62 nV/rtHz |
| Noise at `trim_n`, 1 kHz to 1 GHz | 5.1 mV rms | 4.4 mV rms | 5.9 mV rms |
| The same referred to the input | 71 uV rms | 65 uV rms | 79 uV rms |

The delay runs from the input crossing the trip point at code 16 to `hit` at half supply, for an input that rises with a 50 ns time constant to its peak at 150 ns and falls over 1 us. `hit` returns low after every input falls back below the threshold. The noise is from `.noise` at `trim_n` with the pair balanced at its trip point and the bench resistors noiseless, divided by the low-frequency gain. Input-referred noise integrated to 1 GHz (18 to 27 mV) is not a useful figure, because the gain falls above 1 MHz.

From 30 mismatch samples at tt (seeds 1 to 30):

| Figure | Value |
|---|---|
| Untrimmed trip at code 16 | mean +0.56 mV, sigma 1.52 mV |
| Half range | mean 21.13 mV, sigma 0.42 mV, smallest 20.53 mV |
| Monotonic | in all 30 samples, smallest step 1.15 mV |
| DNL sigma at the 15 to 16 step | 0.060 LSB (unit current sigma about 1.1 %) |
| DNL sigma over all steps | 0.031 LSB, worst 0.16 LSB |
| INL, worst | 0.27 LSB |
| Residue at the code nearest `vth` | sigma 0.37 mV (0.27 LSB), close to the 0.29 LSB of quantisation alone |

## Operating point

The smallest VDS - VDSAT margins of devices meant to be saturated (`op_*.sp`) are listed below. The balanced case holds `inp` at its trip point and `vth` at 0.635 V. The DAC unit is a two-device stack, so its margin is given for the upper device, whose source is the lower device's drain at about 0.03 V.

| Device | Case | Current | Margin |
|---|---|---|---|
| Tail unit | ss_cold, both inputs 0.58 V | 0.46 uA | 0.067 V (VDS 0.135 V) |
| Tail unit | ss_cold, balanced | 0.47 uA | 0.112 V |
| Tail unit | ff_hot, both inputs 0.55 V | 0.48 uA | 0.118 V |
| Pair device on `vth` | ss_cold, both inputs 0.85 V | 0.96 uA | 0.107 V |
| Pair device on `vth` | ff_hot, balanced | 0.96 uA | 0.544 V |
| DAC unit, upper device | ss_cold, balanced | 16.8 nA | 0.430 V |
| DAC unit, upper device | ff_hot, balanced | 16.2 nA | 0.756 V |
| Gain sink unit | ss_cold, balanced | 0.51 uA | 0.657 V |
| Mirror | every case | 1.2 uA | 0.9 V or more |
