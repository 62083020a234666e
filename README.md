# DUITRA

DUITRA is one pixel channel of a monolithic tracker chip on SKY130. A deep n-well collecting diode feeds a shaperless charge-sensitive preamplifier with Krummenacher feedback, which discharges its feedback capacitor at constant current and holds the baseline against sensor leakage. A continuous-time discriminator compares the preamplifier output with a global threshold, and a 5-bit current-steering DAC at the discriminator trims each channel's threshold. A test-charge injection circuit and a hit latch let a shared controller search every channel's trim code. The main figure is the threshold dispersion after trim, at a 2000-electron threshold, against the noise floor.

```
 sensor (bench)        injection <- inj, vinj_hi, vinj_lo
 300 fF, 100 pA            | Cinj
      |                    v
 in --+------+--> [ preamp ] --out--> [ discriminator ] --hit--> [ hitlatch ] --> hit_q
             |     folded cascode,        ^        ^                   ^ clear
             |     NMOS follower        vth    trim_p, trim_n
             +<--- CF and Krummenacher     [ trimdac ] <-- code4..code0
                   feedback (fb = out)
 iref --> [ bias ] --> gate voltages for every block
```

Every block is a hand-written SPICE subcircuit on the kit's devices (nfet_01v8, nfet_01v8_lvt, pfet_01v8, cap_mim_m3_1 and, at the discriminator output, the kit's sky130_fd_sc_hd__inv_1). The preamp, the discriminator and the trim DAC are drawn by short gdstk scripts in `layout/`, and the channel is simulated with those three blocks extracted. The design, the operating point, the sizing and the layouts are described in [doc/datasheet.md](doc/datasheet.md).

## Results

The table below is copied from the sign-off tool's `spec/table.md` by `measure/results.py`. Each row is the worst case over the corners named in `signoff/duitra.limits.toml` (tt at 1.8 V and 27 C, ss_cold at 1.7 V and 0 C with high passives, ff_hot at 1.9 V and 70 C with low passives, fs_hot at 1.7 V and 70 C with high passives), and the dispersion rows are sigmas over 30 fixed-seed mismatch samples per corner.

<!-- results begin -->

Made by `.ci/run` (`make check`, `signoff run signoff/duitra.toml`) on a clean clone of commit 21d744b on 2026-12-21. Every figure is from the schematic with estimated wire loads.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Equivalent noise charge at 300 fF, .noise over the discriminator bandwidth | at most 120 | 111.2 | e- | ff_hot | 107.2 | 111.2 | met on the schematic |
| Equivalent noise charge, stretch | at most 80 | 111.2 | e- | ff_hot | 107.2 | 111.2 | missed on the schematic (stretch) |
| Charge sensitivity at the discriminator input | at least 60, at most 160 | 153.07 | mV/fC | ff_hot | 96.666 | 153.07 | met on the schematic |
| Threshold dispersion after trim at 2000 e-, with the searched codes | at most 40 | 38.77 | e- | tt, sigma of 30 samples | 19.423 | 38.77 | met on the schematic |
| Threshold dispersion before trim, mid code | no limit | 201.67 | e- | tt, sigma of 30 samples | 163.84 | 250.47 | measured on the schematic (stretch) |
| Untrimmed threshold offset over the trim half range; 1/3 covers three sigma | at most 0.3333 | 0.19198 |  | ss_cold, sigma of 30 samples | 0.16825 | 0.19198 | met on the schematic |
| Discriminator fires on 1 fC at the 2000 e- threshold | at most 400 | 77.91 | ns | ff_hot | 73.84 | 77.91 | met on the schematic |
| Return within 10 mV of baseline after 4 fC with 100 pA leakage | at most 20 | 8.8845 | us | ss_cold | 7.9676 | 8.8845 | met on the schematic |
| Channel power, idle | at most 36 | 28.869 | uW | tt | 28.869 | 28.869 | met on the schematic |
| Wrong hit decisions for test charges through the injection circuit | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Whole channel with its logic: trim search, then a hit train | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Preamplifier loop phase margin at 300 fF | at least 45 | 70.908 | deg | ss_cold | 70.908 | 74.636 | met on the schematic |
| Baseline within 10 mV of its final value after a supply ramp | at most 1000 | 206.8 | us | ss_cold | 120.39 | 206.8 | met on the schematic |
| Verilog-A model charge sensitivity against the transistors | at most 5 |  | % |  |  |  | not measured |
| Self-checking controller bench failures | at most 0 |  |  |  |  |  | not measured |
| Unknown controller outputs after reset | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack at 50 MHz, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Routing and DRC violations of the controller | at most 0 |  |  |  |  |  | not measured |
| Smallest VDS minus VDSAT of the signal-path transistors | at least 50 | 71.29 | mV | ss_cold | 71.29 | 94.236 | met on the schematic |
| Preamplifier open-loop gain at low frequency | at least 70 | 77.322 | dB | ss_cold | 77.322 | 83.93 | met on the schematic |
| Threshold of each sample at mid code, for the dispersion report | no limit | 2462.4 | e- | tt sample 1 | 1850.1 | 2816.9 | measured on the schematic (stretch) |
| Threshold of each sample at its searched code, for the dispersion report | no limit | 1955.6 | e- | tt sample 1 | 1806.1 | 2028.8 | measured on the schematic (stretch) |
| Searched trim code of each sample, for the dispersion report | no limit | 9 |  | tt sample 1 | 4 | 17 | measured on the schematic (stretch) |

<!-- results end -->

Every binding row of the specification that the transistor netlists can be judged on is met at tt, ss_cold and ff_hot on the schematic. The noise stretch row (80 e-) is missed, as the design review expected: in the noise bench's per-device table at tt the Krummenacher pair, mirror and tail add up to about 88 e- by themselves. The rows of the Verilog-A model, the controller's bench and its flow are not measured yet. Those rows, and the parts that are not built yet (model, controller RTL and flow, the three layouts and the four planted faults), are listed with their reasons in `signoff/pending`, which `make check` prints at its end.

![Thresholds before and after trim, and the searched codes, at each corner](doc/plots/dispersion.png)

The histograms are made by `make report` (`measure/dispersion.py`) from the `values.csv` of the same run. The untrimmed thresholds sit about 350 e- above 2000 e- on average, because a charge at the tuned threshold crosses it only at its peak and the discriminator needs a few millivolts of overdrive to fire in that time. The search takes that offset out with codes near 11 instead of 16.

In the same run one trim run (one mismatch sample: global tune, two bisections, two threshold ramps and a 50 us search) took 50 to 96 s of one core (median 63 s), the 90 trim runs filled 12.8 of the 13 minutes that the whole of `.ci/run` took on 8 cores. On a 2-core machine expect about four times as long.

## Sign-off

The project is judged by `signoff`, a required tool that must be on your `PATH` together with ngspice. Only its last line, `SIGNOFF PASS`, is a sign-off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make signoff` | runs `signoff run signoff/duitra.toml` |
| `make check` | builds the sizing tables, runs the measurement tests, runs `signoff run` on every configuration in `signoff/`, writes the dispersion report and prints `signoff/pending` |
| `make tables` | writes the gm/ID, fT and inverter delay tables into `build/sizing/` |
| `make report` | writes the dispersion histograms and table into `build/report/` from the last sign-off run |
| `signoff sim signoff/duitra.toml BENCH --corner tt` | runs one bench at one corner while you work |

`.ci/run` installs the Python packages it uses (pytest, numpy, matplotlib) and calls `make check`.

## Repository

| Folder | Content |
|---|---|
| cells | one subcircuit a file: bias, preamp, discriminator, trimdac, injection, hitlatch, plus `channel.spice` that wires them and `wires.spice` with the estimated wire loads |
| benches | one ngspice deck a bench, and `benches/include` with the common bench frame, the global threshold tune, the trim search and the bisection |
| sizing | `tables.py`, the gm/ID and delay tables |
| measure | ENC, sensitivity, dispersion report and README table scripts |
| tests | tests of the measurement scripts, with their inputs in `tests/cases` |
| signoff | the locked limits, the configuration and the pending list |
| doc | datasheet, design review table and design notes |
