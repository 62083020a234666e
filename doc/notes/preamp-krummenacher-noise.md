# Krummenacher noise at fs_hot

The first cut gave 123 e- at fs_hot (fs, 1.7 V, 70 C, high passives), above the 120 e- row, while tt, ss_cold and ff_hot gave 107 to 111 e-. CF is largest there and the Krummenacher noise grows with sqrt(CF T). The per-device table of that run put the Krummenacher pair at 59 and 57 e-, the mirror output at 47 e- and the tail at 40 e-. The mirror output sources the whole current of the pair's device on `in`, so its shot noise reaches `in` in full, and the tail's noise reached `in` because the mirror did not follow it.

The mirror now returns a third of its diode current (a 1/4 diode and three 1/4 units in series), and the tail is 1.5 nA instead of 1.0 nA. The pair settles unbalanced, with a quarter of the tail in its device on `in`, so less shot noise sits at `in` for the same feedback transconductance. These figures are from `signoff sim signoff/duitra.toml noise --corner fs_hot` and a pulse deck of 2000 e- at fs_hot on scratch copies of the schematic:

| Mirror | Tail | ENC at fs_hot | Undershoot after 2000 e- | Baseline sigma at tt |
|---|---|---|---|---|
| 1/8 to 1/8 (first cut) | 1.0 nA | 123 e- | 4.3 mV | 3.8 mV |
| 0.42/1 to 0.42/1 | 1.0 nA | 120 e- | 0.2 mV | |
| 0.42/1 to two in series | 1.0 nA | 106 e- | 0.04 mV | |
| 0.42/1 to three in series | 1.15 nA | 102 e- | 0.04 mV | 9.9 mV |
| 1/4 to three in series | 1.15 nA | 106 e- | 1.6 mV | 5.1 mV |
| 1/8 to three in series | 1.15 nA | 106 e- | 1.8 mV | 4.3 mV |
| 1/4 to three in series | 1.5 nA | 112 e- | | 3.6 mV |

The same scratch copies, with each 2000 e- charge given back 1.5 us later as the threshold searches do, leave 0.46 mV on `out` 10 us after the charge with 1/8 units, 0.07 mV with 1/4 units and -0.04 mV with 1/3 units (tt, 1.15 nA). With 1/8 units that residual moved a threshold by 20 to 40 e- depending on the charges of the slots before, and made the recheck of the searched code fail in three of 30 samples at tt.

A small, fast mirror also cancels the tail's noise and removes the undershoot, but its ratio error moves the baseline by the mirror's threshold mismatch, 9.9 mV sigma against the 4.5 mV budget of the untrimmed threshold. The last row is the design: 1/4 units settle quickly, and the larger tail makes the pair's split less sensitive to the 100 pA of leakage and to the tail's own mismatch, so the baseline sigma falls to 3.6 mV while the residual 10 us after a 2000 e- pulse that is given back is -0.01 mV. It costs about 3 e- of ENC through the faster return, so the enc row gets 112 e- at fs_hot on the schematic (last row with vref at 0.56 V and the DAC with a switch pair per unit, the others with vref at 0.60 V), and the 102 e- goal is not reached. The ratio lifts the baseline by about 45 mV above vref, so vref moved from 0.60 V to 0.56 V to keep out near 0.6 V.

With a mirror returning a tenth of its diode current (see `preamp-krummenacher-mirror-ratio`, not kept), the device on `in` carried about a tenth of a 5.1 nA tail instead of a quarter of 1.5 nA, and the mirror's output stack the same. The enc row on the schematic at fs_hot went from 107.8 to 106.1 e- with CF at 1.97 um (`signoff sim signoff/duitra.toml noise --corner fs_hot --schematic`), and the tail's noise, which the pair's split cancels below the mirror's pole, did not come back although the mirror's pole is lower.
