* global threshold tune
.control
* Numbers pass between analyses as shell variables, because each analysis makes a new plot
* and a reset drops every vector.
set num_threads=1
set mm_header_v = "$&mm_header"

* switch to the mismatch-free channel
alterparam MC_MM_SWITCH=0
reset
set tune_end = 91u
.endc
.include $ROOT/benches/include/tune_slots.spice
.control
* back to the header's own mismatch, with the tuned threshold
alterparam vth_v = $vth_tuned_v
alterparam MC_MM_SWITCH = $mm_header_v
reset
.endc
