# Controller co-simulation runs once

The channel bench first ran the global tune as the other benches do, with `op`, a transient and two resets, and the controller's RTL in d_cosim beside it. The controller then never drove the channel: Icarus printed "This VVP simulation has already run and can not be reused" at the second analysis, d_cosim reported zero ports, and every slot read a stale hit_q (`signoff sim signoff/duitra.toml channel --corner tt --schematic`). Icarus can be started only once in an ngspice process, and every analysis and every reset starts it again.

The tune now takes the baseline and the levels from the operating point that starts its transient (`benches/include/tune_slots.spice`), and the channel bench runs the tune, the controller's search, the hit train and the comparison search in one transient without a reset. The channel bench is nominal, so the tune needs no mismatch round trip there, and the bench stops with an error if it is ever given a mismatch draw.
