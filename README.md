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

Every block is a hand-written SPICE subcircuit on the kit's devices (nfet_01v8, nfet_01v8_lvt, pfet_01v8, cap_mim_m3_1 and, in the hit latch and discriminator output, the kit's standard cells). The design, the operating point and the sizing are described in [doc/datasheet.md](doc/datasheet.md).

## Results

The table below is copied from the sign-off tool's `spec/table.md` by `measure/results.py`. Each row is the worst case over the corners named in `signoff/duitra.limits.toml` (tt at 1.8 V and 27 C, ss_cold at 1.7 V and 0 C, ff_hot at 1.9 V and 70 C), and the dispersion rows are sigmas over 30 fixed-seed mismatch samples per corner.

<!-- results begin -->
<!-- results end -->

Rows that are not met, and parts that are not built yet, are listed with their reasons in `signoff/pending`, which `make check` prints at its end.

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
