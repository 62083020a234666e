# DUITRA

DUITRA is one pixel channel of a monolithic tracker chip on SKY130. A deep n-well collecting diode feeds a shaperless charge-sensitive preamplifier with Krummenacher feedback, which discharges its feedback capacitor at constant current and holds the baseline against sensor leakage. A continuous-time discriminator compares the preamplifier output with a global threshold, and a 5-bit current-steering DAC at the discriminator trims each channel's threshold. A test-charge injection circuit and a hit latch let a shared controller, `trim_search` in SystemVerilog, search every channel's trim code, and a continuous Verilog-A model of the preamplifier and discriminator carries the records that are too long for CI. The main figure is the threshold dispersion after trim, at a 2000-electron threshold, against the noise floor.

```
 sensor (bench)        injection <- inj, vinj_hi, vinj_lo
 300 fF, 100 pA            | Cinj
      |                    v
 in --+------+--> [ preamp ] --out--> [ discriminator ] --hit--> [ hitlatch ] --> hit_q
             |     folded cascode,        ^        ^                   ^ clear      |
             |     NMOS follower        vth    trim_p, trim_n          |            |
             +<--- CF and Krummenacher     [ trimdac ] <-- code4..code0            |
                   feedback (fb = out)                      ^          |            |
 iref --> [ bias ] --> gate voltages for every block        [ trim_search ] <-------+
                                         start, repeats, test_inj, read_clear, clk, rst_n
```

Every block is a hand-written SPICE subcircuit on the kit's devices (nfet_01v8, nfet_01v8_lvt, pfet_01v8, cap_mim_m3_1 and, at the discriminator output, the kit's sky130_fd_sc_hd__inv_1). The preamp, the discriminator and the trim DAC are drawn by short gdstk scripts in `layout/`, and the channel is simulated with those three blocks extracted. The controller is synthesisable SystemVerilog (`rtl/`) on sky130_fd_sc_hd at 50 MHz, placed and routed by the kit's stock OpenROAD flow (`flow/`), and the channel bench runs it through ngspice's d_cosim against the transistor channel. The design, the operating point, the sizing, the controller's timing and the layouts are described in [doc/datasheet.md](doc/datasheet.md), the model in [doc/model.md](doc/model.md) and the controller's verification and flow in [doc/controller.md](doc/controller.md).

## Results

The table below is copied from the sign-off tool's `spec/table.md` by `measure/results.py`. Each row is the worst case over the corners named in `signoff/duitra.limits.toml` (tt at 1.8 V and 27 C, ss_cold at 1.7 V and 0 C with high passives, ff_hot at 1.9 V and 70 C with low passives, fs_hot at 1.7 V and 70 C with high passives), and the dispersion rows are sigmas over 30 fixed-seed mismatch samples per corner.

<!-- results begin -->

Made by `make check` (`signoff run signoff/duitra.toml`) on commit 2b58078 on 2026-12-22. The preamp, the discriminator and the trim DAC are simulated from their extracted layouts, the bias, injection and hit latch from their schematics, with estimated wire loads between blocks. signoff's status column names such a mix the schematic.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Equivalent noise charge at 300 fF, .noise over the discriminator bandwidth | at most 120 | 111.4 | e- | fs_hot | 99.13 | 111.4 | met on the schematic |
| Equivalent noise charge, stretch | at most 80 | 111.4 | e- | fs_hot | 99.13 | 111.4 | missed on the schematic (stretch) |
| Charge sensitivity at the discriminator input | at least 60, at most 160 | 86.974 | mV/fC | fs_hot | 86.974 | 132.79 | met on the schematic |
| Threshold dispersion after trim at 2000 e-, with the searched codes | at most 40 | 35.591 | e- | fs_hot, sigma of 30 samples | 23.811 | 35.591 | met on the schematic |
| Threshold dispersion before trim, mid code | no limit | 285.68 | e- | tt, sigma of 30 samples | 244.71 | 368.21 | measured on the schematic (stretch) |
| Untrimmed threshold offset over the trim half range; the mean plus and minus three sigma lies inside the range | at least -1, at most 1 | -0.62652 |  | fs_hot, 3sigma of 30 samples | -0.62652 | 0.62153 | met on the schematic |
| Discriminator fires on 1 fC at the 2000 e- threshold | at most 400 | 144.78 | ns | fs_hot | 133.58 | 144.78 | met on the schematic |
| Return within 10 mV of baseline after 4 fC with 100 pA leakage | at most 20 | 7.1063 | us | fs_hot | 6.3956 | 7.1063 | met on the schematic |
| Channel power, idle | at most 36 | 29.925 | uW | tt | 29.925 | 29.925 | met on the schematic |
| Wrong hit decisions for test charges through the injection circuit | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Whole channel with its logic: trim search, then a hit train | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Preamplifier loop phase margin at 300 fF | at least 45 | 80.974 | deg | ss_cold | 80.974 | 81.862 | met on the schematic |
| Baseline within 10 mV of its final value after a supply ramp | at most 1000 | 293.63 | us | ss_cold | 167.77 | 293.63 | met on the schematic |
| Verilog-A model charge sensitivity against the transistors | at most 5 | 2.3754 | % | fs_hot | 0.79857 | 2.3754 | met on the schematic |
| Self-checking controller bench failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| Unknown controller outputs after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack at 50 MHz, slow and fast corners, 5% derate | at least 0 | 10.17 | ns | tt | 10.17 | 10.17 | met |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.1994 | ns | tt | 0.1994 | 0.1994 | met |
| Routing and DRC violations of the controller | at most 0 | 0 |  | tt | 0 | 0 | met |
| Wrong or disagreeing decisions when 2000 e- through Cinj is rechecked at the searched code and the next one up | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |
| Threshold at the channel bench's target code after the searches and the hit train, less the same before them, 230 us apart | no limit | 0 | e- | tt | 0 | 0 | measured on the schematic (stretch) |
| Baseline 10 us after the hit train's 5x test charge and its return step, against the baseline before the train | no limit | -0.1279 | mV | tt | -0.5976 | 0.1866 | measured on the schematic (stretch) |
| Preamplifier open-loop gain at low frequency | at least 70 | 75.051 | dB | fs_hot | 75.051 | 84.248 | met on the schematic |
| Largest undershoot of the baseline within 30 us after 2000 e- | no limit | 4.3018 | mV | tt | 2.5269 | 5.8415 | measured on the schematic (stretch) |
| Largest undershoot of the baseline within 30 us after 10 fC | no limit | 7.9787 | mV | tt | 5.5241 | 10.303 | measured on the schematic (stretch) |
| Threshold of each sample at mid code, for the dispersion report | no limit | 1925 | e- | tt sample 1 | 825 | 2625 | measured on the schematic (stretch) |
| Threshold of each sample at its searched code, for the dispersion report | no limit | 1943.1 | e- | tt sample 1 | 1874.4 | 2011.9 | measured on the schematic (stretch) |
| Half range of each sample's trim, from its thresholds at codes 16 and 31, for the model's search record | no limit | 1524.2 | e- | tt sample 1 | 1369.2 | 1885.8 | measured on the schematic (stretch) |
| Searched trim code of each sample, for the dispersion report | no limit | 16 |  | tt sample 1 | 10 | 25 | measured on the schematic (stretch) |
| Model's return within 10 mV of baseline after 4 fC with 100 pA leakage | at most 20 | 8.5826 | us | fs_hot | 8.5826 | 8.5826 | met on the schematic |

<!-- results end -->

Every locked row is met at the four corners with the preamp, the discriminator and the trim DAC extracted, and so are the model's, the controller's and the flow's rows. The own rows hold too: `search_errors` (every searched code rechecked through Cinj), the open-loop gain, the model's return after 4 fC (which catches the planted Krummenacher slip), the drain margins of `signoff/opmargin.toml` (71 mV at worst, schematic) and the drawn blocks' own rows in `signoff/preamp.toml`, `signoff/discriminator.toml` and `signoff/trimdac.toml`, which also hold their DRC and LVS. The four planted faults (injection enable swap, missing via in the discriminator, Krummenacher diode length, controller majority on a tie) are each caught. The noise stretch row (80 e-) is missed, as the design review expected. The trim DAC is drawn in 1985 um2 (13918 um2 before) with units whose length sets their current. Four aims of the design review are not reached and stand in `signoff/pending` with their best figures: the untrimmed sigma at fs_hot (368 e- against 250 e-), the trimmed sigma (35.6 e- at fs_hot against 28 e-), the trimmed sigma on a chip with 32 injections a bit (38.0 e- against 32 e-, from the model records) and the ENC at fs_hot (111.4 e- against 110 e-). A Krummenacher network that met the first three on the extracted channel broke the model's agreement row and is not built (see the datasheet's limitations). `signoff/pending` also lists the pixel's parts that are not built yet.

![Thresholds before and after trim, and the searched codes, at each corner](doc/plots/dispersion.png)

The histograms are made by `make report` (`measure/dispersion.py`) from the `values.csv` of the same run. The global tune runs on the mismatch-free channel, so the untrimmed thresholds centre on 2000 e- and the searched codes on mid scale.

The channel bench runs the controller's RTL in d_cosim against the transistor channel, then repeats its search from ngspice control code on the same channel. It aims at code 21, whose bits are mixed, with 2000 e- in the middle of the corner's own LSB, and both searches find code 21 at every corner and at every crossing of `make crossings`. The threshold at code 21, bisected before the searches and again 230 us later, does not move (`channel_drift`). The trim bench's 120 mismatch samples use the control-code search, which follows the controller's slot timing exactly, because each sample's global tune needs a reset and Icarus can run only once in an ngspice process.

On a clean clone of commit 1c69005 (`.ci/run`, the same figures as the table) one trim run (one mismatch sample: the global tune and 22 decision slots of 10 us in one transient, with three blocks extracted) took 14.3 to 23.6 s with eight runs side by side (median 15.7 s), a channel bench run 36 to 45 s, and the whole of `.ci/run` took 8 min 11 s on this 8-core host (`make check` 489 s), against 9 min 44 s to 10 min 36 s before the smaller trim DAC. On a 2-core machine expect about four times as long.

## Sign-off

The project is judged by `signoff`, a required tool that must be on your `PATH` together with ngspice. Only its last line, `SIGNOFF PASS`, is a sign-off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make signoff` | runs `signoff run signoff/duitra.toml` |
| `make check` | builds the sizing tables and the layouts, runs the measurement tests, runs `signoff run` on every configuration in `signoff/`, writes the dispersion report and prints `signoff/pending` |
| `make tables` | writes the gm/ID, fT and inverter delay tables into `build/sizing/` |
| `make layout` | draws the preamp, the discriminator and the trim DAC into `build/gds/` |
| `make report` | writes the dispersion histograms and table and the pulse response plot into `build/report/` from the last sign-off run |
| `make crossings` | runs the channel benches (the channel bench with the controller among them) and the blocks' own benches at the crossings of `crossings/crossings.toml` and writes `doc/crossings.md`; not part of CI |
| `make model` | compiles the Verilog-A model with OpenVAF into `build/model/duitra.osdi` (part of `make`) |
| `make cosim` | compiles the controller for ngspice's d_cosim into `build/cosim/trim_search` (part of `make`) |
| `make breakdown` | runs the untrimmed threshold at fs_hot with mismatch on one group of devices at a time (schematic) and writes `doc/breakdown.md`; not part of CI |
| `make leakage-record` | runs the threshold at mid code against sensor leakage at the four corners and writes `doc/leakage.md` and its plot; not part of CI |
| `make dac-steps` | runs the trim DAC's steps of one mismatch sample at fs_hot and writes `doc/dac_steps.md`; not part of CI |
| `make model-records` | runs the model's linearity, overload, S-curve and noisy trim-search records from the last sign-off run and rewrites them in `doc/model.md`; not part of CI |
| `make noise-record` | runs the noise bench at fs_hot on the schematic and plots the spectrum and the device shares into `doc/plots/noise_fs_hot.png`; not part of CI |
| `make logic`, `make flow` | run the controller's RTL benches, and its OpenROAD flow into `build/flow/` |
| `signoff sim signoff/duitra.toml BENCH --corner tt` | runs one bench at one corner while you work |

`.ci/run` checks for the tools it cannot install (ngspice, signoff, OpenVAF, Icarus Verilog, Yosys, OpenROAD and the OpenROAD flow scripts in `$FLOW_HOME`), installs the Python packages it uses (pytest, numpy, matplotlib, gdstk) and calls `make check`. The layout pictures need KLayout's Python module, which `make` does not call.

## Repository

| Folder | Content |
|---|---|
| cells | one subcircuit a file: bias, preamp, discriminator, trimdac, injection, hitlatch, plus `channel.spice` that wires them and `wires.spice` with the estimated wire loads between blocks |
| layout | the gdstk scripts of the preamp, the discriminator and the trim DAC, and `devices.py`, which draws one MOS device, a MIM capacitor, taps and vias |
| model | `duitra.va`, the Verilog-A model of the preamplifier and the discriminator |
| rtl | `trim_search.sv`, the trim-search controller, and its d_cosim wrapper |
| flow | the OpenROAD flow configuration, constraints and script of the controller |
| crossings | the configuration of the crossing runs |
| benches | one ngspice deck a bench, `benches/include` with the common bench frame, the global threshold tune, the slot-based bisection, the trim search and its check, the model's decks, the controller's SystemVerilog benches in `benches/logic` and the flow's report reader |
| sizing | `tables.py`, the gm/ID and delay tables |
| measure | ENC, sensitivity, dispersion report, pulse and noise plots, crossing record, README table, and the model bench, its fits and its records |
| tests | tests of the measurement scripts, with their inputs in `tests/cases`, and the planted faults in `tests/faults` |
| signoff | the locked limits, the channel's configuration, the drawn blocks' and the drain margins' configurations, and the pending list |
| records | the configurations of the records that run outside CI: the mismatch breakdown, the leakage record and the DAC steps |
| doc | datasheet, controller and model pages, design review table, crossing record, design notes and plots |
