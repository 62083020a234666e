# Verilog-A model

The behavioural model of the channel is `model/duitra.va`: one module for the preamplifier and one for the discriminator, both continuous in time and free of event functions (OpenVAF compiles `cross`, `timer`, `transition`, `idtmod` and `absdelay` but gets them wrong). `make model` compiles it with OpenVAF into `build/model/duitra.osdi`, which ngspice loads with `pre_osdi` before it parses a deck. The model takes every parameter from block simulations of the transistors at the same corner, made by the `model` bench of `signoff/duitra.toml`, and that bench compares the model's charge sensitivity with the transistors'.

In the model's decks `benches/model_channel.spice` takes the place of `cells/channel.spice`, so the gain, recovery and threshold benches run unchanged on the model. Its preamplifier and discriminator are the two modules, and the bias (which only takes iref), the injection circuit, the hit latch and the estimated wire loads stay transistors and capacitors. The bench writes the parameters as `.model` cards (`model_cards.spice` in its run folder), and you can include that file to run the model in your own deck.

## Preamplifier

The input node `in` carries the sensor current and its leakage from the bench, the sensor's capacitance, the amplifier's own input capacitance c_in and the feedback capacitance cf to `out`. The amplifier has the open-loop gain a0 and one pole, and `out` follows its state up to a smooth ceiling v_ceiling above the baseline. The Krummenacher pair returns the current

    i_k * tanh((V(out) - v_base) / (2 n U_T))

into `in` through a first-order pole of its mirror, and the bench's leakage is drawn out of `in`, so with leakage the baseline settles 2 n U_T atanh(I_L/i_k) above v_base. The ceiling is V/(1 + (V/v_ceiling)^16)^(1/16) of the amplifier's state V. Its order 16 is a shape constant, chosen so that the 0.75 fC of the sensitivity measurement stays flat within 1% at every corner (the bench prints the ceiling's own loss there, `clip_loss_pct`, below 1e-11 %), whereas a tanh clip at 150 mV would flatten it by 6%. Whatever the state would swing past the ceiling is fed back with the full gain, so the amplifier never winds up (see the notes).

| Parameter | Meaning | Unit | Taken from |
|---|---|---|---|
| a0 | open-loop gain | V/V | open preamp's AC response at 1 Hz, `in` to `out` |
| f_pole | dominant pole | Hz | the open-loop gain's magnitude at the frequency where cf is read, over a0 |
| cf | feedback capacitance | F | the channel's closed-loop AC response: drawn current over j omega V(out), less the total input capacitance over the open-loop gain, at its largest between the Krummenacher corner and the loop's crossover |
| c_in | amplifier input capacitance | F | open preamp's input capacitance at the same frequency, less cf |
| v_in | input operating point | V | open preamp's operating point, no leakage |
| v_base | output baseline without leakage | V | open preamp's operating point, no leakage |
| i_k | Krummenacher return current | A | slope of the return after 4 fC with 100 pA, times cf, plus the leakage |
| n | 1.33 | 1.28 | 1.22 | 1.07 |
| f_mirror | Krummenacher mirror pole | Hz | the same small-signal return |
| v_ceiling | output ceiling above the baseline | V | peak after 10 fC |

The open preamp is a second preamp with its own bias block and the discriminator's load, its loop closed at DC and opened above a few microhertz by an inductor and a capacitor on `fb` (`benches/model_preamp_ac.sp`). The pulses run on the whole channel (`benches/model_preamp_pulse.sp`). The small-signal return is fitted from its peak over 8 us by the linearised model, with the conductance i_k (1 - (I_L/i_k)^2)/(2 n U_T) and the mirror pole free.

## Discriminator

The discriminator's excess

    V(inp) - V(vth) - v_os - k_trim * (code - 16)

passes one pole and then a tanh stage of gain g, and `hit` crosses half supply where the filtered excess changes sign. The code is read from the five bit inputs as shares of the supply and is centred on 16, as the global tune is. The pole stands ahead of the tanh, because a saturated stage ahead of its pole decides as fast on 1 mV of overdrive as on 50 mV (see the notes).

| Parameter | Meaning | Unit | Taken from |
|---|---|---|---|
| g | gain at the trip point | V/V | the discriminator with its DAC at code 16, transfer from `inp` to `hit` at the trip point |
| f_pole | pole ahead of the decision | Hz | delays from 40 mV under the trip point to 50 and to 10 mV over it, geometric mean of the two poles they ask for |
| v_os | trip point above vth at code 16 | V | trip point bisected to 1 uV at code 16 |
| k_trim | trip point step per code | V | trip points at codes 0 and 31 |

The discriminator runs as a block with the bias block, the trim DAC and the hit latch as its load (`benches/model_discriminator.sp`), with vth at the preamp's baseline with leakage plus 2000 e- over cf.

## Model bench

At each corner `python3 -m measure.model_bench` runs the three block decks above, writes the cards, and then runs the gain bench (`benches/gain.sp`) on the transistor channel and on the model channel, the recovery bench on the model and `benches/model_threshold.sp` (the global tune of the model, then its threshold at mid code bisected over the sensor charge as the trim bench does). Every sensitivity is the gain bench's own measurement, passed through `measure/sensitivity.py`. The bench exits non-zero when a simulation fails, when a figure is missing or not finite, or when the tune's bisection ends at an edge of its range. It prints the parameters, these figures, and cross-checks such as the Krummenacher conductance at 1 Hz beside the fitted one.

| Figure | Meaning |
|---|---|
| sensitivity_error_pct | absolute difference of the model's and the transistors' sensitivity, in % of the transistors' (locked row `model_agreement`) |
| sensitivity_mv_fc, transistor_sensitivity_mv_fc | slope of the peak height between 0.25 and 0.75 fC |
| peaking_ns, transistor_peaking_ns | peaking time after 0.75 fC |
| return_slope_v_us | the model's return slope after a large charge, (i_k - I_L)/cf |
| return_us | the model's return within 10 mV of the baseline after 4 fC with 100 pA (own row `model_return`, at most the specification's 20 us) |
| threshold_mid_e | the model's threshold at mid code after its own global tune |
| model_delay_ns, model_delay_10mv_ns | the model's delays for the two steps, beside the transistors' discriminator_delay_ns and discriminator_delay_10mv_ns |

The table below is from the model bench's runs in `signoff run signoff/duitra.toml` (`make check` on commit 2b58078). The preamp, the discriminator and the trim DAC are extracted from their layouts, and the bias, injection and hit latch are schematics. Each corner takes about 50 s of one core.

| Figure | tt | ss_cold | ff_hot | fs_hot |
|---|---|---|---|---|
| Transistor sensitivity (mV/fC) | 109.2 | 89.4 | 132.8 | 87.0 |
| Model sensitivity (mV/fC) | 110.2 | 90.1 | 135.9 | 89.0 |
| Sensitivity error (%) | 0.93 | 0.80 | 2.37 | 2.38 |
| Model peaking time (ns) | 338 | 330 | 369 | 359 |
| Transistor peaking time (ns) | 317 | 300 | 350 | 326 |
| Model return slope (V/us) | 0.072 | 0.055 | 0.083 | 0.049 |
| Model return after 4 fC (us) | 7.24 | 7.71 | 7.74 | 8.58 |
| Model threshold at mid code (e-) | 1981 | 1994 | 2006 | 2006 |
| a0 (V/V) | 14275 | 8834 | 16529 | 6177 |
| f_pole (kHz) | 6.1 | 9.0 | 5.5 | 11.4 |
| cf (fF) | 8.56 | 10.63 | 6.83 | 10.67 |
| c_in (fF) | 107.7 | 105.8 | 109.0 | 107.3 |
| i_k (nA) | 0.718 | 0.683 | 0.669 | 0.627 |
| n | 1.33 | 1.28 | 1.22 | 1.07 |
| f_mirror (kHz) | 398 | 297 | 462 | 344 |
| v_ceiling (mV) | 508 | 389 | 627 | 384 |
| g (V/V) | 10053 | 12769 | 6150 | 9335 |
| Discriminator f_pole (MHz) | 1.25 | 1.18 | 1.27 | 1.13 |
| v_os (mV) | 0.67 | 0.74 | 0.63 | 0.51 |
| k_trim (mV/code) | 1.72 | 1.50 | 1.98 | 1.59 |

The model's own figures differ from the transistors' where its structure is simpler. Its peaking time is 19 to 33 ns longer, because one amplifier pole, matched where cf is read, stands for the preamp's whole rise. Its return after 4 fC is 10 to 21% longer than the recovery bench's on transistors (6.40 to 7.11 us in the same run), because after 4 fC the transistors' output peaks lower while both return at the same slope. Its discriminator decides 12 to 13% faster on 50 mV and 14 to 15% slower on 10 mV of overdrive than the transistors' first stage, which no single pole ahead of the decision fits better.

## Planted fault

`tests/faults/krummenacher_diode_length.patch` draws the three diode units of the Krummenacher tail chain in `cells/bias.spice` with 2 um instead of 8 um, as if copied from the reference units, which cuts the preamp's Krummenacher tail to about a quarter. The bias block is simulated from its schematic, so the slip reaches every run. The model's parameters follow it (i_k falls from between 0.63 and 0.72 nA to between 0.23 and 0.29 nA), so `model_agreement` still holds (1.1 to 3.1%), and the own row `model_return`, judged at fs_hot where the return is slowest, catches it: with the patch applied by hand to a copy of the tree (before the compensation capacitor grew to 11 x 11 um), the model's return after 4 fC was 23.3, 22.2, 28.0 and 37.9 us at tt, ss_cold, ff_hot and fs_hot against 20 us, and 7.2 to 8.5 us without it. `signoff run signoff/duitra.toml` applies the patch itself and reports the fault caught.

## Records

The records that CI does not run are made by `make model-records` from the last sign-off run: the model bench's run folders (`build/signoff/duitra/spec/model/CORNER`, with their cards, header and netlists) and `build/signoff/duitra/spec/values.csv`. Set `MODEL_RECORDS` to pass other folders, for example `MODEL_RECORDS='--models build/signoff/final_{corner}/spec/model/{corner} --values build/signoff/final_values/spec/values.csv'`. The target fails with a message when a folder or the values are missing. It rewrites the block below and the plots `doc/plots/model_*.png`.

- Linearity: the peak above the baseline for 0.1 to 10 fC, as the gain bench measures it (`benches/model_linearity.sp`).
- Overload: the return within 10 mV after 1 to 10 fC with 100 pA, as the recovery bench measures it (`benches/model_overload.sp`).
- S-curves: the global tune on the noiseless model, then 50 shots at each of nine charges about 2000 e- with a white input noise current (`benches/model_scurve.sp`, trrandom with a fixed seed, a new Gaussian value every 10 ns). The noise is sized so that the linearised model has the transistors' ENC at that corner, made as `measure/enc.py` makes it: integrated to 1 GHz at the decision node over the peak response per electron there. These runs use `benches/model_channel_lean.spice`, which leaves out the bias, injection and hit latch transistors and keeps the runs to seconds.
- Trim search: for each sample of the sign-off run, the model's threshold at the sample's searched code is the threshold that the trim bench bisected there (in 14 e- bins), and it moves by the sample's own step per code, its half range over 15.5 (the `trim_half_range` row, from the thresholds at codes 16 and 31). The untrimmed threshold is not used, because the trim bench bisects it in 100 e- bins. The search runs from the top bit, centred on 16, keeps a bit when more than half of 2^repeats injections of 2000 e- fired, and adds to each injection a Gaussian charge with the sigma of the model's S-curve, in 50 seeded searches for every sample. The table gives the model's noiseless dispersion beside the transistors' trimmed sigma (they differ by the injection capacitor's mismatch, which the model's exact 2000 e- leaves out, and by the 14 e- bins), the noisy ones, and the increment that noise adds in quadrature to the model's noiseless figure. The figure on a chip is the transistors' trimmed sigma with that increment added in quadrature.

<!-- records begin -->

Made by `make model-records` from the sign-off run of make check on commit 2b58078 (preamp, discriminator and trim DAC extracted). Figures are the model's unless a column names the transistors.

| Corner | Sensitivity 0.25-0.75 fC (mV/fC) | Within 1% of that line up to (fC) | Largest peak (mV) |
|---|---|---|---|
| tt | 110.2 | 1 | 468 |
| ss_cold | 90.1 | 1.5 | 361 |
| ff_hot | 135.9 | 1 | 573 |
| fs_hot | 89.0 | 1.5 | 355 |

| Corner | Return after 1 fC (us) | Return after 2 fC (us) | Return after 4 fC (us) | Return after 6 fC (us) | Return after 10 fC (us) |
|---|---|---|---|---|---|
| tt | 2.5 | 4.0 | 7.2 | 10.5 | 17.0 |
| ss_cold | 2.6 | 4.3 | 7.7 | 11.1 | 18.0 |
| ff_hot | 2.5 | 4.2 | 7.7 | 11.2 | 18.3 |
| fs_hot | 2.9 | 4.8 | 8.6 | 12.4 | 20.0 |

| Corner | Transistor ENC (e-) | Noise current (nA rms per 10 ns) | S-curve threshold (e-) | S-curve sigma (e-) |
|---|---|---|---|---|
| tt | 99.3 | 0.179 | 1964 | 76.4 |
| ss_cold | 99.1 | 0.167 | 1970 | 65.8 |
| ff_hot | 102.9 | 0.193 | 1978 | 65.1 |
| fs_hot | 111.4 | 0.182 | 1980 | 71.1 |

Each noisy search is repeated with 50 seeds for every sample. The model's search starts from each sample's threshold at its searched code and its step per code, from the same run's trim bench, and injects exactly 2000 e-. Noise adds the increment in quadrature to the model's noiseless sigma, and a chip's figure is the transistors' trimmed sigma with that increment added in quadrature.

| Corner | Samples | Transistors, trimmed sigma (e-) | Model without noise (e-) | Model, 1 per bit (e-) | Model, 4 per bit (e-) | Model, 32 per bit (e-) | Noise adds, 1 per bit (e-) | Noise adds, 4 per bit (e-) | Noise adds, 32 per bit (e-) | On a chip, 1 per bit (e-) | On a chip, 4 per bit (e-) | On a chip, 32 per bit (e-) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 30 | 26.5 | 24.8 | 75.9 | 52.8 | 29.6 | 71.8 | 46.6 | 16.2 | 76.5 | 53.6 | 31.1 |
| ss_cold | 30 | 30.7 | 27.4 | 68.2 | 51.1 | 31.4 | 62.4 | 43.1 | 15.4 | 69.6 | 52.9 | 34.3 |
| ff_hot | 30 | 23.8 | 22.3 | 65.5 | 47.1 | 26.9 | 61.6 | 41.5 | 15.1 | 66.0 | 47.8 | 28.2 |
| fs_hot | 30 | 35.6 | 33.3 | 74.9 | 51.8 | 35.9 | 67.2 | 39.8 | 13.3 | 76.0 | 53.4 | 38.0 |

<!-- records end -->

In the run above the S-curves come out narrower (sigma 65 to 76 e-) than the ENC that sizes their noise (99 to 111 e-). With 50 shots at each of nine charges the fitted sigma scatters by about 15% from run to run, and an earlier run gave 66 to 96 e-. The noise at `out` matched the linearised model's prediction in an earlier run (1.55 mV against 1.59 mV rms at fs_hot, 400 us of noise alone), so the difference comes from the decision rather than the noise source, as the discriminator fires on the largest excursion within its 1 us window. One injection per bit adds 62 to 72 e- in quadrature to the trimmed spread, four add 40 to 47 e-, and 32 add 13 to 16 e-, so only the search with 32 injections per bit keeps the trimmed dispersion near its noiseless value once the channel's noise is present.

![Model linearity](plots/model_linearity.png)

![Model return after overloads](plots/model_overload.png)

![Model S-curves with seeded noise](plots/model_scurves.png)

![Model trim search with noise](plots/model_trim_search.png)
