* global threshold tune on the running transient
.control
save out hit vdda vinj_hi

* baseline and levels with the leakage, from the operating point that starts the transient
* A separate op would end the controller's co-simulation in the channel bench, which can run once.
set running = 1
delete all
stop when time > 0.5u
tran 2n $tune_end 0 400n
let baseline = v(out)[0]
let supply = v(vdda)[0]
let half = supply/2
let injection_high = v(vinj_hi)[0]
let search_low = injection_high - 2000*1.602176634e-19/cinj_nominal
set baseline_v = "$&baseline"
set supply_v = "$&supply"
set half_v = "$&half"
set injection_high_v = "$&injection_high"
set search_low_v = "$&search_low"

* peak of the tune's charge from the sensor with vth out of reach
if $?tune_charge_v eq 0
  set tune_charge_v = 2000
end
alter vcharge_level dc = $tune_charge_v
let out_of_reach = baseline + 0.3
alter @vvth[pwl] = [ 0 $&out_of_reach ]
set slot_v = 10u
delete all
stop when time > $slot_v
resume
meas tran tune_peak max v(out) from=1u to=2u
let upper = tune_peak
let lower = tune_peak - 0.015
set bisect_low_v = "$&lower"
set bisect_high_v = "$&upper"

* bisect vth until the held code just fires on the same charge within the window
if $?tune_steps eq 0
  set tune_steps = 5
end
set bisect_charge = 0
set bisect_steps = $tune_steps
.endc
.include $ROOT/benches/include/bisect.spice
.control
set vth_tuned_v = "$bisect_result_v"
echo "vth_v = $vth_tuned_v"
.endc
