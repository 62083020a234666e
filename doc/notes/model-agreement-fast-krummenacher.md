# Fast Krummenacher network against the model's agreement

The Krummenacher network of `preamp-krummenacher-pair-size` and `preamp-krummenacher-mirror-ratio` (a 20/0.5 and 10/1 pair, a 1:10 mirror of 4/4.5 units, a 5.1 nA tail, CF at 1.905 um) was drawn (preamp SIGNOFF PASS, 2789 um2) and met every aim of the untrimmed spread with the 12.5 um trim DAC units. With the preamp, the discriminator and the DAC extracted, on the sign-off seeds (`signoff sim signoff/duitra.toml trim --samples 30`):

| Corner | Untrimmed sigma (e-) | Trimmed sigma (e-) | Coverage |
|---|---|---|---|
| tt | 153 | 20.3 | -0.61 to 0.51 |
| ss_cold | 172 | 21.0 | -0.61 to 0.52 |
| ff_hot | 131 | 19.5 | -0.53 to 0.47 |
| fs_hot | 178 | 21.0 | -0.61 to 0.52 |
| fs_hot, `--seed 101` | 261 | 20.3 | -0.84 to 0.83 |

The ENC was 94.5 to 102.5 e-, the sensitivity 87.9 to 129.3 mV/fC, the fire delay 134 to 146 ns, the undershoot after 2000 e- at most 3.1 mV and the phase margin at least 81 deg (`signoff sim ... noise gain pulse loop fire recovery startup`, four corners, extracted).

The locked `model_agreement` row failed with it: the Verilog-A model's sensitivity lay 4.8, 3.7, 10.0 and 4.4 % above the transistors' at tt, ss_cold, ff_hot and fs_hot (`make check`). The model takes CF from the closed loop's AC response between the Krummenacher corner and the loop's crossover. With a 15 to 19 nS network and a mirror pole near 1 MHz that band nearly closes, and the linearised model's peak after 0.05 fC lay 11 to 16 % above the transistors'. Taking CF instead from that small-signal peak (with the Krummenacher path fitted to the return, as before) matched the small-signal return within 1 % rms but put the model 7.7 to 8.7 % under the transistors at 0.25 to 0.75 fC. The cause is large-signal: as `out` rises the tail follows it, and the drain-to-source transcapacitance of the device on `in` draws charge out of `in`, which cancels part of CF only while the pair is switched. A single CF and a symmetric tanh can't follow both regimes, so the model would need a second, switched feedback capacitance and the network's asymmetric saturation (a return of at most I_T/10 against I_T the other way) before this network can be used.

The preamp therefore keeps the 1/4 pair and the 1:3 mirror, and the trim DAC units take 6.2 um (20.8 nA at tt, 17.5 nA at fs_hot), which holds the former half range against the former untrimmed spread.
