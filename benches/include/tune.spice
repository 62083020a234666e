* global threshold tune
.control
* Numbers pass between analyses as shell variables, because each analysis makes a new plot
* and a reset drops every vector.
set num_threads=1
set mm_header_v = "$&mm_header"

* switch to the mismatch-free channel
alterparam MC_MM_SWITCH=0
reset
save out hit vdda vinj_hi

* baseline and levels with the leakage
op
let baseline = v(out)
let supply = v(vdda)
let half = v(vdda)/2
let injection_high = v(vinj_hi)
let search_low = v(vinj_hi) - 2000*1.602176634e-19/cinj_nominal
set baseline_v = "$&baseline"
set supply_v = "$&supply"
set half_v = "$&half"
set injection_high_v = "$&injection_high"
set search_low_v = "$&search_low"

* peak of 2000 e- from the sensor with vth out of reach
alter vcharge_level dc = 2000
let out_of_reach = baseline + 0.3
alter @vvth[pwl] = [ 0 $&out_of_reach ]
set running = 1
set slot_v = 10u
delete all
stop when time > $slot_v
tran 2n 91u 0 250n
meas tran tune_peak max v(out) from=1u to=2u
let upper = tune_peak
let lower = tune_peak - 0.015
set bisect_low_v = "$&lower"
set bisect_high_v = "$&upper"

* bisect vth until mid code just fires on the same charge within the window
set bisect_charge = 0
set bisect_steps = 8
.endc
.include $ROOT/benches/include/bisect.spice
.control
set vth_tuned_v = "$bisect_result_v"
echo "vth_v = $vth_tuned_v"

* back to the header's own mismatch, with the tuned threshold
alterparam vth_v = $vth_tuned_v
alterparam MC_MM_SWITCH = $mm_header_v
reset
.endc
