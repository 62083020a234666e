# Krummenacher mirror ratio

With the 1:3 mirror, a quarter of the mirror's ratio variance needs four times its gate, and all of it hangs on the mirror node. On a scratch copy of the schematic at fs_hot, units of 1/16 held the sensitivity (93.3 against 93.5 mV/fC) but the return after 4 fC rose from 7.1 to 12.7 us, and units of 2/8 gave 12.0 us. The larger node moves slowly when an overload switches the whole tail into the mirror.

A mirror returning a tenth of its diode current by W/L was tried (about an eighth at fs_hot): two diode units in parallel against five in series, each pfet_01v8 4/4.5 (18 um2). Its diodes carry ten times the current of the pair's device on `in`, so the mirror's conductance grows with its gate, and only a tenth of the pair's feedback passes through the mirror, so its slower pole delays the return less than the former mirror's did. The ratio variance falls to an eighth of the 1/4 units'. The device on `fb` then carries about 5 nA, so the tail became two stacks of three 1/8 units at 2/9 of the bias chain (5.1 nA at tt), and an overload still discharges CF at about 0.5 nA.

| Mirror (pair) | Tail at tt | ENC (e-) | Sensitivity (mV/fC) | Return after 4 fC (us) | Open-loop gain (dB) |
|---|---|---|---|---|---|
| 1:3, 1/4 units (1/4 pair) | 1.5 nA | 107.8 | 93.5 | 7.10 | 75.4 |
| 1:3, 1/16 units (1/4 pair) | 1.5 nA | 106.6 | 93.3 | 12.7 | 75.5 |
| 1:7, 1/4 units (1/4 pair) | 3.8 nA | 100.8 | 91.8 | 6.58 | 71.7 |
| 1:15, 1/4 units (1/4 pair) | 7.7 nA | 97.4 | 86.7 | 7.88 | 65.7 |
| 1:10, 4/4.5 units (20/0.5 and 10/1 pair) | 5.1 nA | 106.1 | 94.8 | 6.93 | 74.8 |

The figures are from the noise, gain, recovery and loop benches at fs_hot on the schematic (`signoff sim signoff/duitra.toml ... --corner fs_hot --schematic`, the first four rows on scratch copies of the cells, the last with CF at 1.97 um). With a pair of equal devices, a split of k lifts `out` by n U_T ln(k/3) above the former baseline, 64 mV at 1:15, which takes the cascode's headroom and with it the open-loop gain; the pair's unequal W/L takes the lift back (see `preamp-krummenacher-pair-size`). The device on `in` carries less of the tail than before, so the ENC falls slightly. At the same unit area, 6/3 units returned in 7.45 us against 7.05 us for 4/4.5 units (fs_hot, CF at 1.95 um), so the attempt used the longer units. The mirror stays 1:3 with 1/4 units, because the model could not follow the faster network (see `model-agreement-fast-krummenacher`).

The Verilog-A model could not follow this network: its sensitivity lay up to 10% above the transistors' at ff_hot (the locked row allows 5%), against 2.7% with the 1:3 mirror, and 9.4% with a 1:7 mirror and the 1/4 pair (the model bench at ff_hot on the schematic). The model's Krummenacher is a symmetric tanh fitted with a balanced pair's leakage relation, while a 1:k split saturates at I_T/k in the direction of a pulse. The design keeps the 1:3 mirror until the model carries the split (`model-agreement-fast-krummenacher`).
