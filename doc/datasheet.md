# DUITRA channel datasheet

DUITRA is a trimmed charge-sensitive pixel channel for a SKY130 monolithic tracker. Charge collected on the deep n-well diode is integrated on a 2 x 2 um MIM feedback capacitor by a folded-cascode preamplifier with an NMOS source follower. A Krummenacher network discharges the capacitor at constant current, so the output returns to its baseline linearly, and the same slow loop holds the baseline near vref and sinks the sensor leakage. A continuous-time discriminator compares the output with a global threshold vth, and a 5-bit current-steering DAC in the discriminator's load moves each channel's threshold. A test-charge capacitor with its switch and a hit latch let a shared controller, `trim_search` in SystemVerilog, search each channel's trim code. A continuous Verilog-A model of the preamplifier and the discriminator takes its parameters from the transistors at each corner and carries the records that are too long for CI.

The preamp, the discriminator and the trim DAC are drawn, and every channel figure in this document is simulated with those three blocks extracted from their layouts (capacitance only), while the bias, injection and hit latch stay schematics with the estimated wire loads of `cells/wires.spice` between blocks. Each figure below names the run that made it and whether it comes from the extracted layouts, the schematics, the model or the RTL. The results, noise and limitation sections come from `signoff run signoff/duitra.toml` as run by `.ci/run`, the block rows from `signoff run` on `signoff/preamp.toml`, `signoff/discriminator.toml`, `signoff/trimdac.toml` and `signoff/opmargin.toml`. In the block sections, gm/ID values are read from the tt tables of `sizing/tables.py`.

## Block diagram

```
 sensor (bench)        injection <- inj, vinj_hi, vinj_lo
 300 fF, 100 pA            | Cinj 1 x 1 um
      |                    v
 in --+------+--> [ preamp ] --out--> [ discriminator ] --hit--> [ hitlatch ] --> hit_q
             |     folded cascode,      ^    trim_p, trim_n  ^                  ^ clear
             |     NMOS follower       vth        |          |                  |
             +<--- CF and Krummenacher     [ trimdac ] <-- code4..code0         |
                   feedback (fb = out)                          ^               |
 iref --> [ bias ] --> gate voltages for every block            |               |
                                                   [ trim_search ] (shared by a column)
                                  start, repeats, test_inj, read_clear, clk, rst_n
```

## Operating conditions

| Quantity | Range | Note |
|---|---|---|
| vdda, vddd | 1.7 to 1.9 V | both supplies at the same level |
| Temperature | 0 to 70 C | |
| iref | 1 uA into the bias block | from the periphery |
| vref | 0.56 V through 10 kOhm | sets the baseline near 0.60 V |
| vth | 0.62 to 0.65 V after the global tune | one value for the matrix, set at 2000 e- on the mismatch-free channel at mid code |
| Sensor | 300 fF, up to 100 pA of leakage | leakage at 70 C |
| Test charge | vinj_hi 1.3 V, vinj_lo 0.09 to 0.16 V lower for 2000 e- | from the corner's Cinj without its mismatch |
| Controller clock | 50 MHz while a search runs | may stop while idle |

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
| inj | digital in | vddd | high while the test charge is applied, 1.5 us in a search slot (from the controller) |
| vinj_hi, vinj_lo | analog in | vddd | levels of the injection capacitor's bottom plate |
| clear | digital in | vddd | active-high reset of the hit latch, falls 20 ns before inj rises in a search slot |
| code4 to code0 | digital in | vddd | trim code, code4 most significant, changed only while clear is high |
| hit | digital out | vddd | high while out is above the trimmed threshold |
| hit_q | digital out | vddd | latched hit, held until clear, read 1 us after inj rises |
| vdda, vddd, vss | supply | | 1.7 to 1.9 V, both supplies at the same level |

## Normal operation

At rest the Krummenacher loop holds `out` about 40 mV above vref, near 0.60 V. The mirror returns a third of its diode current, so the pair settles with three quarters of its 1.5 nA tail in the device on `out` and a quarter in the device on `in`, and the leakage moves that split a little. A charge Q raises `out` by about Q/CF with a peaking time of about 300 to 350 ns. The device on `in` then turns off and the mirror output, a third of the tail, pulls `out` back at about 0.04 V/us with the leakage. The return undershoots the baseline by 2.5 to 5.8 mV after 2000 e- and by 5.5 to 10.3 mV after 10 fC, and settles within about 7 us of a charge that is given back. The figure shows `out` at the four corners.

![Pulse response at the four corners](plots/pulse_response.png)

The global threshold is set as a chip's global tune would set it, once for the corner and never from the channel itself. The bench switches the kit's mismatch off, bisects vth until the mismatch-free channel at mid code (16) with 100 pA of leakage fires on 2000 e- from the sensor within 1 us, and restores the mismatch and the tuned vth for the channel under test. Each channel's baseline, gain and discriminator offsets therefore stay in its untrimmed spread, and the untrimmed thresholds centre on 2000 e-.

A higher trim code raises the threshold. The controller searches each channel's code from the top bit, one 10 us slot an injection, with 2000 e- injected through Cinj, and keeps the bit when the channel fired (see the controller's slot timing below). The step is set from the injection capacitor of the corner (2.645 fF at tt, 3.457 fF at ss_cold and fs_hot, 1.981 fF at ff_hot) without its mismatch. A threshold is the smallest charge from the sensor that sets `hit` within 1 us of the charge, and the search, its check and every threshold measurement use that one window.

Two benches run the search on the transistor channel. The channel bench runs the controller's RTL through d_cosim (Icarus) against the nominal channel at the four corners: the search, then a hit train through `test_inj` and `read_clear` with the code held, then the same search again from ngspice control code. The bench aims at code 21, whose bits are mixed, so both searches must keep bits 4, 2 and 0 and drop bits 3 and 1. It sets vth midway between the vth at which code 21 just fires on 2000 e- from the sensor and the vth at which code 22 does, so that 2000 e- sits in the middle of the corner's own LSB. It bisects the threshold at code 21 before the searches and again 230 us later, after the hit train and the second search, and prints the difference (`channel_drift`, 0 in 3 e- bins at the four corners and at every crossing of `make crossings`). The trim bench runs its 120 mismatch samples with the control-code search, which follows the controller's slot timing exactly, because a reset that each sample's global tune needs would end the co-simulation (see the notes).

The threshold does not drift within a run, but a large test charge leaves a tail. The return step of the hit train's 5x test charge (10000 e-) drives `out` about 80 mV under its baseline, and 10 us later `out` still sits up to 0.60 mV low (at ss_cold) at the four corners and 0.97 mV low at fs, 1.7 V, 0 C with high passives (the `train_tail` row, and `signoff sim crossings/crossings.toml channel --corner fs_cold`). A slot that follows such a charge within about 20 us therefore sees its threshold raised by up to about 70 e-, so start a search only once the column's last large test charge is 20 us old.

## Trim-search controller

`trim_search` (`rtl/trim_search.sv`) finds each pixel's trim code. It is one synthesisable SystemVerilog module on sky130_fd_sc_hd, clocked at 50 MHz and shared by a column of pixels, and the pixel's code register sits outside it. From the top bit down, the controller sets a trial code, injects a fixed charge through the pixel's test capacitor and reads the pixel's latched hit. With 2^repeats injections per bit, a bit is kept when more than half of them fired. A higher code raises the threshold, so the search ends on the highest code at which the pixel still fires. Between searches the controller passes the periphery's test pulse and readout clear straight to the pixel lines, so the hit latches stay armed and the clock can be stopped.

### Ports

Every port is a vddd logic level. Clock numbers count 20 ns clocks from the start of a slot.

| Port | Direction | Function and timing |
|---|---|---|
| clk | in | 50 MHz. It may be stopped while the controller is idle or in reset. |
| rst_n | in | Active low. Assertion takes effect at once, with no clock. Release takes effect on the second rising clock edge after rst_n rises. |
| start | in | A rising edge while idle begins a search, whose first slot starts on the second rising clock edge after start rises. A rising edge while busy is ignored, and a start held high through reset begins nothing. |
| repeats[2:0] | in | 2^repeats injections per bit (1 to 32), sampled when the search begins. Values 6 and 7 act as 5 (32 injections a bit, kept on 17 or more). It may change during a search. |
| hit_q | in | The pixel's latched hit, asynchronous to clk. It passes a two-flop synchroniser whose first stage is held low while idle. |
| test_inj | in | The periphery's test pulse. It drives inj while idle and is ignored while busy and in reset. |
| read_clear | in | The periphery's readout clear. It drives clear while idle and is ignored while busy and in reset. |
| code[4:0] | out | Trial code during a search, the result after it, held until the next start. It is 16 (mid scale, where the global tune is made) after reset. |
| clear | out | High in reset. In a search it is high from clock 0 to 48 of each slot and low from clock 49 to 499. Idle, it follows read_clear. |
| inj | out | Low in reset. In a search it is high from clock 50 to 124 of each slot. Idle, it follows test_inj. |
| busy | out | High from clock 0 of the first slot until the last slot ends |
| done | out | High from the end of a search until the next start, low in reset |

### Slot timing

A slot is 500 clocks (10 us). The trial code changes only at clock 0, while clear holds the latch. clear falls at clock 49, one clock before inj rises at clock 50. hit_q as it stands at clock 100, 1 us after inj rose, decides the slot. That value leaves the synchroniser two clocks later and is counted at clock 102. inj falls at clock 125, 0.5 us after the read, so the return step of the injection can never reach into the decision window. The remaining 7.5 us let the return step settle before the next slot.

```
clock        0            49 50              100          125                          499 | 0
time (us)    0          0.98 1.00            2.00         2.50                         9.98 | 10.00

code        =X========== trial code, held for every injection of the bit ===========X= next
clear        ------------\__________________________________________________________/-------
inj          _____________/---------------------------------\____________________________
hit_q        _____________....../--------------------------------------------------\_______
                                 hit within 1 us    ^ read at clock 100, counted at 102
```

A search takes 5 x 2^repeats slots (at most 160), so 50 us with one injection per bit and 1.6 ms with 32. It ends on the clock edge that closes the last slot, where busy falls, done rises and code takes the result. From then on no register changes until the next start, whether or not the clock runs, and only the pass-through lines move.

A hit still latched when a slot begins (from an earlier test pulse or from the return step of the previous slot) is cleared at clock 0. The latch sets at once if the pixel's hit is still high when clear falls, so start a search only once the pixel's last hit has ended, which can take several microseconds after a large charge.

### Registers

The controller holds 43 flip-flops. All but the reset synchroniser are reset by its output, so they are asserted with rst_n and released on a clock edge.

| Register | Bits | Reset | Function |
|---|---|---|---|
| reset_sync | 2 | 0 | releases reset on a clock edge |
| start_sample, start_last | 2 | 1 | start synchroniser and edge detector |
| hit_sample, hit_held | 2 | 0 | hit_q synchroniser, its first stage held low while idle |
| tick | 9 | 0 | clock within the slot, 0 to 499 |
| slot | 5 | 0 | injection within the bit |
| fired | 6 | 0 | injections of the bit that fired |
| probe | 5 | 0 | one-hot bit on trial |
| repeats_held | 3 | 0 | repeats sampled at start, 6 and 7 held as 5 |
| code | 5 | 16 | trial code, then the result |
| busy, done | 2 | 0 | status |
| clear_slot, inj_slot | 2 | 1, 0 | pixel lines in a search |

The controller's verification, its place and route and its use in ngspice are described in [controller.md](controller.md).

## Preamplifier

| Group | Devices | Reason |
|---|---|---|
| Input device XM1 | nfet_01v8_lvt 20/0.5 at 7.6 uA | gm/ID 22 /V. A narrower device gave the same noise at equal peaking time, and its 1/f noise is negligible. |
| Folding source XM2 | pfet_01v8, 38 fingers of 0.5/8 | gm/ID 5.9 /V keeps its noise well below the input device's. Fingers of exactly the bias unit's width keep the mirror ratio (see the notes). |
| Folded cascode XM3, XM4 | pfet_01v8 4/1, nfet_01v8 2/1 at 1 uA | The folded branch runs at 1 uA, and the other 0.5 uA of the plan goes to the input device. |
| Sinks XM5, XM7 | four nfet_01v8 0.5/16 units each | gm/ID 6.8 /V keeps their current noise small. |
| Compensation XCC | cap_mim_m3_1 11 x 11 um, about 250 fF on `high` | sets the 1 fC peaking time near 320 ns and the bandwidth of the series noise |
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

An nfet_01v8_lvt pair with pfet_01v8 diode loads forms a low-gain first stage whose two outputs, `trim_p` (the drain of the device on `out`) and `trim_n` (the drain of the device on vth), stay within a few tens of mV of each other. The trim DAC hangs on these two nodes, so its capacitance sees only a small linear swing. Two more pfets copy the load currents, one directly onto `decide` and one through an nfet mirror that pulls `decide` down, so only the few fF of `decide` are slewed, and sky130_fd_sc_hd__inv_1 on vddd makes `hit`. A MIM capacitor between `trim_p` and `trim_n` sets the first stage's differential pole near 4 MHz, which filters the preamplifier's white noise ahead of the decision. The ENC is taken between `trim_p` and `trim_n`.

| Group | Devices | Reason |
|---|---|---|
| Input pair XM1, XM2 | nfet_01v8_lvt 40/1, two fingers, A B B A with dummies | gm/ID 26 /V at 1 uA a side, about 1.2 mV of offset from 40 um2 of gate |
| Diode loads XM3, XM4 | pfet_01v8 5/4, two fingers | gm/ID 10 /V gives a first-stage gain near 2 and leaves 0.45 V on the pair's drains at ss_cold |
| Copies XM11, XM12 | pfet_01v8 5/4, two fingers, in one row with the loads (XM12 XM3, XM4 XM11 XM11 XM4, XM3 XM12) between dummies | one to one, so every device shares one centroid |
| Mirror XM13, XM14 | nfet_01v8 3/8, A B B A with dummies | turns the copy of `trim_p` into the pull-down of `decide` |
| Tail XM5 to XM8 | four nfet_01v8 2/2 units | 2 uA |
| Filter XCD | cap_mim_m3_1 10 x 10 um between `trim_p` and `trim_n` | trades the ENC against the 100 ns delay row (see the notes) |

## Trim DAC

The DAC steers 31 unit currents into `trim_p` or `trim_n`. A set bit sends its units to `trim_n`, so the pair must carry more current on the `out` side to balance, and the threshold rises. The total current is constant. The half range is the DAC current over the pair's transconductance, which grows with absolute temperature, so it is smallest in electrons where the sensitivity is highest.

| Group | Devices | Reason |
|---|---|---|
| Unit | three nfet_01v8 0.6/6.2 in series on `vbn_disc`, 31 units | 20.8 nA at tt and 17.5 nA at fs_hot (extracted), 0.65 uA full scale. The length alone sets the unit current, and 6.2 um keeps the half range that the untrimmed spread needs. 11.2 um2 of gate a unit gives a unit sigma of 2.3 %, so the major step (16 units against 15) keeps 0.6 LSB at three sigma. The width of 0.6 um stays clear of the model bin under 0.55 um that fails at ss_cold (see the notes). |
| Switches | nfet_01v8 0.42/0.15, a pair at every unit | Each unit switches at its own drain, so no long wire moves between `trim_n` and `trim_p` with the code (see the notes). Minimum length keeps the channel charge that the on switches add to `trim_n` small. |
| Gate drive | nfet_01v8 0.42/0.15, pfet_01v8 0.84/0.15 | one inverter a bit on vddd makes the complement |

The units are vertical stripes in one common-centroid row, the 16 MSB units on every other place and the smaller bits about the centre, with dummies at both ends. Each of the three series segments is one poly gate plate shared by every stripe. Every unit's switch pair sits just above its drain, `trim_p` and `trim_n` run on metal 2 between the drains and the switches with a vss line between them, and the code lines run on metal 3 over a tap row and a vss plate, away from the gate plates. The drawn DAC is 1985 um2 (13918 um2 with the earlier pairs of 1.12/20 devices).

The steps of one mismatch sample at fs_hot are recorded in [dac_steps.md](dac_steps.md) by `make dac-steps`: every step lies between 0.93 and 1.20 LSB, so none is negative or double.

## Injection and hit latch

Cinj is one cap_mim_m3_1 of 1 x 1 um, the smallest that the kit's rules allow, with its top plate on `in`. Two transmission gates (nfet_01v8 1/0.15, pfet_01v8 2/0.15) move the bottom plate from vinj_hi to vinj_lo while `inj` is high, driven break-before-make by NOR gates of minimum devices, so the switch charge goes to the vinj sources and never to `in`. 2000 e- needs a step of 0.121 V at tt, 0.093 V at ss_cold and fs_hot and 0.162 V at ff_hot.

The hit latch is a set-reset latch of two NOR gates of minimum devices with their junction areas, set by `hit` and reset by `clear`, and a two-inverter buffer drives `hit_q`. `clear` wins while both are high, so a channel that still fires when `clear` falls sets `hit_q` at once. The kit's flip-flop, simulated without node capacitance, changed state with no clock edge (see the notes).

## Results by corner

These figures come from `signoff run signoff/duitra.toml` by `make check` on this machine for the circuits of the commit that the README's table names, and `.ci/run` on a clean clone reproduces them. The Source column says what was simulated: extracted means the preamp, the discriminator and the trim DAC from their extracted layouts with the bias, injection and hit latch as schematics (signoff's status column calls such a mix the schematic), schematic means every block from its schematic, model means the Verilog-A model with parameters from the extracted blocks at that corner, RTL means the controller's SystemVerilog in Icarus, and routed means the controller after the OpenROAD flow. The dispersion rows are sigmas of 30 fixed-seed mismatch samples, the others are nominal.

| Figure | Source | tt | ss_cold | ff_hot | fs_hot | Limit |
|---|---|---|---|---|---|---|
| ENC at 300 fF (e-) | extracted | 99.3 | 99.1 | 102.9 | 111.4 | 120 |
| Charge sensitivity (mV/fC) | extracted | 109.2 | 89.4 | 132.8 | 87.0 | 60 to 160 |
| Peaking time at 0.75 fC (ns) | extracted | 318 | 300 | 350 | 326 | |
| Dispersion after trim (e-) | extracted | 26.5 | 30.7 | 23.8 | 35.6 | 40 |
| Dispersion before trim (e-) | extracted | 286 | 344 | 245 | 368 | |
| Untrimmed offset over half range, mean minus and plus three sigma | extracted | -0.56 to 0.54 | -0.61 to 0.62 | -0.51 to 0.50 | -0.63 to 0.59 | -1 to 1 |
| Search errors in 30 samples | extracted | 0 | 0 | 0 | 0 | 0 |
| Fire delay at 1 fC (ns) | extracted | 134 | 136 | 138 | 145 | 400 |
| Return after 4 fC, 100 pA (us) | extracted | 6.59 | 6.79 | 6.40 | 7.11 | 20 |
| Undershoot after 2000 e- (mV) | extracted | 4.3 | 3.7 | 5.8 | 2.5 | |
| Undershoot after 10 fC (mV) | extracted | 8.0 | 7.5 | 10.3 | 5.5 | |
| Loop phase margin (deg) | extracted | 81.4 at 1.77 MHz | 81.0 at 2.00 MHz | 81.9 at 1.49 MHz | 81.8 at 1.77 MHz | 45 |
| Open-loop gain (dB) | extracted | 82.9 | 78.5 | 84.2 | 75.1 | 70 |
| Start-up to 10 mV (us) | extracted | 234 | 294 | 168 | 259 | 1000 |
| Smallest drain margin (mV) | schematic | 84 | 71 | 94 | 105 | 50 |
| Channel power (uW) | extracted | 29.9 | | | | 36 |
| Wrong hit decisions, test charges | extracted | 0 | | | | 0 |
| Wrong decisions, controller search, hit train and comparison search | extracted with RTL | 0 | 0 | 0 | 0 | 0 |
| Threshold drift at code 21 over the channel bench (e-) | extracted | 0 | 0 | 0 | 0 | |
| Baseline 10 us after the train's 5x test charge (mV) | extracted | -0.13 | -0.60 | 0.19 | -0.17 | |
| Model sensitivity against the transistors (%) | model | 0.92 | 0.80 | 2.36 | 2.37 | 5 |
| Model return after 4 fC (us) | model | 7.24 | 7.71 | 7.74 | 8.58 | 20 (judged at fs_hot) |
| Controller bench failures | RTL | 0 | | | | 0 |
| Unknown controller outputs after reset | RTL | 0 | | | | 0 |
| Worst setup slack, slow and fast Liberty, 5% derate (ns) | routed | 10.17 | | | | at least 0 |
| Worst hold slack, slow and fast Liberty, 5% derate (ns) | routed | 0.199 | | | | at least 0 |
| Routing DRC and antenna violations | routed | 0 | | | | 0 |

The smallest drain margin is always the folding source XM2, whose 38 long fingers need 0.28 V of saturation voltage. It comes from `signoff run signoff/opmargin.toml`, which keeps every block a schematic because extraction renumbers the devices. The ENC is the `.noise` output between `trim_p` and `trim_n` with the discriminator pair balanced at the baseline, integrated from 1 kHz to 1 GHz, over the peak response of the same difference to 20 e-. Leakage shot noise of 100 pA is included at every corner. The controller's rows are the same at every corner, because its bench simulates no process and its flow times the slow and fast Liberty in one run.

### Threshold dispersion

![Thresholds before and after trim, and the searched codes, at each corner](plots/dispersion.png)

The histograms are made by `make report` (`measure/dispersion.py`) from the same run. The untrimmed thresholds centre on 2000 e- (means of 1970 to 2010 e-), and the searched codes on mid scale (10 to 25). The half range is taken from the thresholds at codes 16 and 31, scaled by 15.5/15, because the DAC's steps are equal and a channel whose threshold at code 0 lies under about 100 e- fires at rest there. It is about 1560 e- at tt, 1670 e- at ss_cold, 1470 e- at ff_hot and 1800 e- at fs_hot, so the LSB is 95 to 116 e-, and its quantisation alone (LSB over the square root of 12) is 27 to 33 e- of the trimmed sigma. Sample 12 is the low outlier at every corner (3.1 to 3.2 sigma). At fs_hot its baseline sits 13.7 mV above the mean of the 30 samples at the operating point (about 990 e- of its 1150 e- below the mean threshold, in the breakdown's extracted run of the same draw), and the mismatch breakdown below shows that the baseline's spread comes from the Krummenacher pair and mirror. The search trims it to code 24 or 25 like any other sample.

The same bench on a draw that CI does not use (`signoff sim signoff/duitra.toml trim --samples 30 --seed 101`, extracted, same commit) gave:

| Figure | tt | ss_cold | ff_hot | fs_hot |
|---|---|---|---|---|
| Dispersion after trim (e-) | 31.3 | 37.3 | 30.5 | 32.8 |
| Dispersion before trim (e-) | 375 | 446 | 316 | 487 |
| Untrimmed offset over half range | -0.74 to 0.69 | -0.81 to 0.80 | -0.66 to 0.62 | -0.83 to 0.78 |
| Search errors in 30 samples | 0 | 0 | 0 | 0 |

The draw of seed 101 has a wider untrimmed spread at every corner (30-sample sigmas scatter by about 13 % from draw to draw, and this draw's lie 10 to 32 % above CI's), and no sample of it lies beyond 2.5 sigma. Its trimmed sigma at ss_cold, 37.3 e-, is the closest that any run comes to the 40 e- row.

### Mismatch breakdown

`make breakdown` runs the untrimmed threshold at fs_hot on the schematic with mismatch on one group of devices at a time and the same 30 draws, and writes [breakdown.md](breakdown.md) with every group, the run and the sample-by-sample sums. The groups' shifts add up sample by sample to the whole (274.0 e- against 274.7 e-).

| Group | Sigma (e-) | Share of the variance |
|---|---|---|
| Krummenacher mirror | 182 | 44 % |
| Krummenacher pair | 166 | 37 % |
| Discriminator loads and mirror | 95 | 12 % |
| Discriminator pair | 80 | 9 % |
| Bias block | 44 | 3 % |
| Every other group | under 12 | under 1 % |
| Whole, schematic | 275 | 100 % |

The Krummenacher pair and mirror set the baseline (2.4 and 2.5 mV sigma at `out`), and the discriminator's pair and loads its offset. The extracted run of the same samples gives 369 e-, because extraction renumbers the devices and so draws each device anew; the two figures are two draws, not a cost of the layout.

### Drawn blocks

The own rows of the drawn blocks, from `signoff run` on their configurations with the extracted layouts (`.ci/run` on a clean clone of commit 1c69005), are below. The discriminator's delay is taken for inp stepping 50 mV past vth with the trim DAC at mid code (see the notes).

| Row | tt | ss_cold | ff_hot | fs_hot | Limit |
|---|---|---|---|---|---|
| Preamp open-loop gain, preamp alone (dB) | 82.9 | 78.5 | 84.2 | 75.1 | at least 70 |
| Discriminator delay at 50 mV overdrive (ns) | 82.6 | 85.6 | 82.6 | 89.6 | at most 100 |
| Trim DAC smallest step (LSB) | 1.000 | 1.000 | 1.000 | 1.000 | at least 0.5 |
| Trim DAC unit current (nA) | 20.8 | 19.2 | 21.8 | 17.5 | |

The crossings of the specification's ranges beyond these four corners are in `doc/crossings.md` (`make crossings`, extracted). Every figure holds there, and the discriminator's own delay is 81 to 90 ns.

## Threshold against leakage

The discriminator compares `out` with vth directly, and the Krummenacher loop sets the baseline of `out` about 2 n U_T atanh(I_L/I_K) above its leakage-free value, so the threshold in electrons follows the sensor's leakage. The global tune is made at 100 pA. The record below (`make leakage-record`, nominal channel at mid code, extracted, in [leakage.md](leakage.md) with its table) keeps that tune and bisects the threshold at 0, 25, 50 and 100 pA.

![Threshold at mid code against sensor leakage at each corner](plots/leakage.png)

With 100 pA as the tune's reference, the threshold at mid code rises by 438 to 666 e- as the leakage falls to zero (ff_hot and fs_hot), almost linearly, by 4.4 to 6.8 e- per pA between 50 and 100 pA. The baseline moves 7.3 to 8.7 mV over the same range. Two things follow for a chip:

- A common change of leakage moves every threshold together. The sensor's leakage doubles every 7 to 8 C and reaches 100 pA at 70 C, so a matrix trimmed at 27 C (about 2 pA) and run at 70 C sees every threshold fall by about 430 to 650 e-. Retune the global threshold at the operating temperature to take this back.
- A leakage that differs from pixel to pixel is not taken back by the global tune. Trim at the operating temperature, because the search then sees each pixel's own leakage. After such a trim, each pA by which a pixel's leakage changes moves its threshold by 4.4 to 6.8 e-, so a drift that differs from pixel to pixel widens the trimmed spread. Near 70 C the leakage grows by about 9 pA per C, so one degree of drift moves the thresholds together by 38 to 67 e-.

## Noise

The noise bench prints each device's share of the ENC from ngspice's integrated noise of that device between `trim_p` and `trim_n`. With the layouts extracted the devices are renumbered, so the spectrum and the shares below are from the schematic at fs_hot (`make noise-record`, which runs `signoff sim signoff/duitra.toml noise --corner fs_hot --schematic`, 107.8 e- against 111.4 e- extracted).

![Noise density at the first stage and the largest device shares at fs_hot, schematic](plots/noise_fs_hot.png)

| Device | Share (e-) |
|---|---|
| Krummenacher device on `in` (XMK2) | 57.6 |
| Input device (XM1) | 45.3 |
| Krummenacher device on `out` (XMK1) | 37.6 |
| Krummenacher mirror output, lower unit (XMP2) | 31.5 |
| Krummenacher tail, top device (XMT1) | 24.5 |
| Folding source (XM2) | 20.8 |
| Krummenacher mirror output, upper units (XMP3, XMP4) | 20.4 and 20.0 |
| Bias reference mirror (bias XN1) | 14.9 |
| Krummenacher mirror diode (XMP1) | 14.3 |
| Quadrature sum of all 253 devices | 105.0 |

The Krummenacher network gives about 85 e- of the 108 e-, as expected for a shaperless front end: its noise integrates down to the network's own pole, whatever its current. The input device's share is set by the preamp's bandwidth (the compensation capacitor) and the first stage's differential filter, which together trade the white noise against the fire delay (see the notes). Extraction adds about 3%, mostly through the preamp's own wiring capacitance.

## Model

The Verilog-A model (`model/duitra.va`, compiled by `make model`) is described with its parameters, its bench and its records in [model.md](model.md). Its parameters come from block simulations of the extracted blocks at each corner, and its charge sensitivity agrees with the transistors' within 0.8 to 2.4%. The records below are from `make model-records`, which runs the model from a sign-off run's model bench folders and takes each sample's threshold at its searched code and its half range from the same run's values (the run of `make check` on commit 2b58078). At fs_hot the model's noiseless search gives 33.3 e- beside the transistors' 35.6 e-, 32 injections a bit add 13.3 e- in quadrature, and the trimmed sigma on a chip is therefore 38.0 e- (28.2 to 38.0 e- over the corners), inside the 40 e- row.

![Model linearity](plots/model_linearity.png)

![Model return after overloads](plots/model_overload.png)

![Model threshold S-curves with seeded noise](plots/model_scurves.png)

![Model trim search with 1, 4 and 32 injections per bit](plots/model_trim_search.png)

## Layout

The three drawn blocks are written by `make layout` (`layout/preamp.py`, `layout/discriminator.py`, `layout/trimdac.py`, with the device module `layout/devices.py`) into `build/gds/`. Each is clean in the kit's KLayout deck and in Magic's rules, matches its schematic in LVS, and is extracted with capacitance only by `signoff`.

| Block | Area (um2) | Matching |
|---|---|---|
| preamp | 2789 | Krummenacher pair common-centroid with dummies, input device and folding source arrayed with dummies, mirror units in a row with dummies, follower in an isolated p-well |
| discriminator | 1340 | input pair A B B A with dummies under the 10 x 10 um filter MIM, the four pfet 5/4 devices in one common-centroid row with dummies, the nfet mirror A B B A with dummies, kit inverter placed from the kit's GDS |
| trimdac | 1985 | 31 units as stripes in one common-centroid row with dummies at both ends, MSB units on every other place, a switch pair above every unit's drain |

![preamp layout](plots/preamp_layout.png)

![discriminator layout](plots/discriminator_layout.png)

![trim DAC layout](plots/trimdac_layout.png)

The pictures are made by each script's `--png` option through KLayout's Python module.

## Limitations

Four aims of the design review are not reached, and each has its attempts in the notes. The ENC at fs_hot is 111.4 e- on the extracted layout against the 110 e- aimed for (the row is 120 e-): the discriminator's filter capacitor, the Krummenacher pair's size and the preamp's compensation capacitor were each swept, and the best trade with the 100 ns delay row and the 400 ns fire row is the one built (notes `discriminator-first-stage-slew`, `preamp-krummenacher-pair-size`, `preamp-compensation-noise`). The untrimmed sigma at fs_hot is 368 e- on the sign-off seeds and 487 e- on the draw of `--seed 101` against 250 e-, the trimmed sigma is 35.6 e- at fs_hot and 30.7 e- at ss_cold against 28 e- at every corner, and the trimmed sigma on a chip with 32 injections a bit is 38.0 e- at fs_hot against 32 e- (the model records). All three are set by the Krummenacher pair and mirror, which carry most of the untrimmed spread (see the mismatch breakdown), through the half range that the spread needs and the LSB of 95 to 117 e- that follows. A Krummenacher network of wide, short devices with a 1:10 mirror and 12.5 um DAC units reached them on the extracted channel (178 e- untrimmed and 19.5 to 21.0 e- trimmed on the sign-off seeds, 261 e- and 20.3 e- at fs_hot on the other draw), but the model's sensitivity then lay up to 10 % from the transistors' and the locked agreement row failed, so it is not built (notes `model-agreement-fast-krummenacher`, `preamp-krummenacher-pair-size`, `preamp-krummenacher-mirror-ratio`, `trimdac-range-coverage`). The trim coverage is -0.63 to 0.62 on the sign-off seeds and -0.83 to 0.80 on the other draw, inside the 0.7 aimed for on the sign-off seeds and inside -1 to 1 on the other draw, and the drawn DAC is 1985 um2 against the 3000 um2 aimed for.

The return undershoots the baseline by 2.5 to 5.8 mV after 2000 e- for about 4 us, so a hit in that time sees its threshold raised by up to about 270 e- (5.8 mV at ff_hot). The recheck of the searched code fires 2010 e- at the code and 1990 e- at the next one up, because a threshold within a few electrons of 2000 e- is decided either way by the slots before it (see the notes). A charge just over threshold decides late: the discriminator's own delay is 84 to 90 ns at 50 mV of overdrive and 168 to 182 ns at 10 mV. One injection per bit is what the transistor benches use, because ngspice's devices make no noise in a transient; on silicon the model's records show that noise near 100 e- needs about 32 injections per bit to keep the trimmed dispersion near its noiseless value. The bias block holds about 2100 um2 of MIM filter capacitance and is not drawn, and neither are the injection circuit and the hit latch. The controller is placed and routed but not checked by LVS, because the flow's `make lvs` does not run as installed.

## Design notes

Each design failure met while the cells were sized has a short note in `doc/notes/` with its cause and fix. Notes on the cells name the block-level working decks of the first cut, which drove a single block from ideal bench sources and are not kept. The channel benches in `benches/` make every figure that the sign-off judges.
