* channel bench for the duitra channel
.include $ROOT/benches/include/fixture.spice
Xchannel in out vref vth iref inj vinj_hi vinj_lo clear code4 code3 code2 code1 code0 hit hit_q vdda vddd vss channel
.param cycle=10u

* trim-search controller RTL through d_cosim
* Icarus can't be restarted within one ngspice run, so this bench never resets the circuit: the
* tune and the first threshold run in the first 210 us of the same transient, on the nominal
* channel, while the controller is held in reset with its clock stopped. Reset is released at
* 219 us and start rises at 219.97 us, so the first slot begins on the clock edge at 220 us and
* the decision windows of windows.spice fall on every slot.
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=1n t_fall=1n)
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/trim_search"] delay=1n
.model oscillator d_osc cntl_array=[-1 1] freq_array=[50Meg 50Meg] duty_cycle=0.5 init_phase=0
+ rise_delay=10p fall_delay=10p
.model gate d_and rise_delay=10p fall_delay=10p

Vrst_n rst_n 0 PWL(0 0 219u 0 219.001u {vdd})
Vstart start 0 PWL(0 0 219.97u 0 219.971u {vdd})
Vrepeats repeats 0 0
Vrun run 0 PWL(0 0 218.5u 0 218.501u {vdd} 271u {vdd} 271.001u 0)

* periphery's readout clear and test pulse, passed to the pixel while the controller is idle
* Ten cycles cover the hit train and the comparison search. read_clear then stays high and no
* test charge comes, so the last threshold run sees the channel as the first one did.
Vread_clear read_clear 0 PULSE({vdd} 0 270.98u 1n 1n 9.018u {cycle} 10)
Vtest_inj test_inj 0 PULSE(0 {vdd} 271u 1n 1n 1.499u {cycle} 10)

Arun [run] [d_run] to_logic
Aoscillator 0 d_clock_free oscillator
Agate [d_clock_free d_run] d_clk gate
Ain [rst_n start repeats repeats repeats hit_q test_inj read_clear]
+ [d_rst_n d_start d_repeats2 d_repeats1 d_repeats0 d_hit_q d_test_inj d_read_clear] to_logic
Acontroller [d_clk d_rst_n d_start d_repeats2 d_repeats1 d_repeats0 d_hit_q d_test_inj d_read_clear]
+ [d_code4 d_code3 d_code2 d_code1 d_code0 d_clear d_inj d_busy d_done] controller
Aout [d_code4 d_code3 d_code2 d_code1 d_code0 d_clear d_inj d_busy d_done]
+ [rtl_code4 rtl_code3 rtl_code2 rtl_code1 rtl_code0 clear_source inj_source busy done] to_analog

* pixel register, from the controller or, for the tune and the comparison search, from control code
* The target code has mixed bits, so both searches must keep bits 4, 2 and 0 and drop 3 and 1.
.param target=21
.csparam target_code={target}
Vcode_select code_select 0 1
Vcode4 bench_code4 0 {vdd*(floor(target/16) - 2*floor(target/32))}
Vcode3 bench_code3 0 {vdd*(floor(target/8) - 2*floor(target/16))}
Vcode2 bench_code2 0 {vdd*(floor(target/4) - 2*floor(target/8))}
Vcode1 bench_code1 0 {vdd*(floor(target/2) - 2*floor(target/4))}
Vcode0 bench_code0 0 {vdd*(target - 2*floor(target/2))}
Bcode4 code4_source 0 V = v(code_select)*v(bench_code4) + (1 - v(code_select))*v(rtl_code4)
Bcode3 code3_source 0 V = v(code_select)*v(bench_code3) + (1 - v(code_select))*v(rtl_code3)
Bcode2 code2_source 0 V = v(code_select)*v(bench_code2) + (1 - v(code_select))*v(rtl_code2)
Bcode1 code1_source 0 V = v(code_select)*v(bench_code1) + (1 - v(code_select))*v(rtl_code1)
Bcode0 code0_source 0 V = v(code_select)*v(bench_code0) + (1 - v(code_select))*v(rtl_code0)

.include $ROOT/benches/include/windows.spice
.control
set num_threads=1
save out hit_q busy done rtl_code4 rtl_code3 rtl_code2 rtl_code1 rtl_code0

set target_v = "$&target_code"
if mm_header ne 0
  echo "channel: this bench runs on the nominal channel only"
  let stop_here = no_such_vector
end

* vth at which the target code just fires on 2000 e- from the sensor
set tune_end = 451u
set tune_charge_v = 2000
set tune_steps = 7
.endc
.include $ROOT/benches/include/tune_slots.spice
.control
set vth_target_v = "$vth_tuned_v"

* vth at which the next code up just fires on the same charge
* A higher code raises the threshold, so its vth lies a fraction of an LSB, under 4 mV, lower.
let upper = $vth_target_v
let lower = upper - 4m
set bisect_low_v = "$&lower"
set bisect_high_v = "$&upper"
set bisect_steps = 6
let next = $target_v + 1
set code_v = "$&next"
.endc
.include $ROOT/benches/include/code_hold.spice
.include $ROOT/benches/include/bisect.spice
.control
set vth_next_v = "$bisect_result_v"

* midway, 2000 e- sits in the middle of the target code's own LSB
let vth_mid = ($vth_target_v + $vth_next_v)/2
let lsb_mv = ($vth_target_v - $vth_next_v)*1000
alter @vvth[pwl] = [ 0 $&vth_mid ]
echo "vth_v = $&vth_mid"
echo "lsb_vth_mv = $&lsb_mv"

* threshold at the target code before the searches
set code_v = "$target_v"
set bisect_charge = 1
set bisect_low_v = 1700
set bisect_high_v = 2100
set bisect_steps = 7
.endc
.include $ROOT/benches/include/code_hold.spice
.include $ROOT/benches/include/bisect.spice
.control
set threshold_first_v = "$bisect_result_v"
alter vcharge_level dc = 0
echo "threshold at code $target_v before the searches: $threshold_first_v e-"

* search with 2000 e- through Cinj, then the hit train through test_inj and read_clear
alter vcode_select dc = 0
set train_start = 270u
.endc
.include $ROOT/benches/include/train_levels.spice
.control
let back = $train_start + 50u + 0.2u
let moved = back + 0.1u
alter @vinj_lo[pwl] = [ $train_pwl $&back $previous_v $&moved $search_low_v ]
delete all
stop when time > 320u
resume
.endc
.include $ROOT/benches/include/train_read.spice
.control

* slot decisions of the controller's search
set rtl_disagreements_v = 0
let slot = 0
while slot < 5
  let window_start = 221u + slot*10u
  let window_end = 222u + slot*10u
  meas tran highest max v(hit) from=$&window_start to=$&window_end
  meas tran latched find v(hit_q) at=$&window_end
  echo "controller search: slot $&slot, hit_q $&latched V, largest hit $&highest V"
  let disagree = ((latched gt $half_v) and (highest lt $half_v/2)) or ((latched lt $half_v) and (highest gt 1.5*$half_v))
  let disagreements = $rtl_disagreements_v + disagree
  set rtl_disagreements_v = "$&disagreements"
  let slot = slot + 1
end

* code held after done
meas tran done_at when v(done)=$half_v rise=1
meas tran rtl_bit4 find v(rtl_code4) at=275u
meas tran rtl_bit3 find v(rtl_code3) at=275u
meas tran rtl_bit2 find v(rtl_code2) at=275u
meas tran rtl_bit1 find v(rtl_code1) at=275u
meas tran rtl_bit0 find v(rtl_code0) at=275u
let rtl_code = 16*(rtl_bit4 gt $half_v) + 8*(rtl_bit3 gt $half_v) + 4*(rtl_bit2 gt $half_v) + 2*(rtl_bit1 gt $half_v) + (rtl_bit0 gt $half_v)
set rtl_code_v = "$&rtl_code"
let search_us = (done_at - 220u)*1e6
echo "controller_code = $rtl_code_v"
echo "controller_search_us = $&search_us"

* same search from control code on the same channel
alter vcode_select dc = 1
set slot_v = 320u
set running = 1
.endc
.include $ROOT/benches/include/search.spice
.control
echo "control_code = $code_v"

* baseline left 10 us after the train's 5x charge, which its return step overshot
meas tran base_before find v(out) at=269u
meas tran base_after find v(out) at=320.99u
let tail_mv = (base_after - base_before)*1000
echo "train_tail_mv = $&tail_mv"

* threshold at the target code after the searches and the hit train
* vinj_lo has no step left and the periphery's lines are still, so only the sensor's charge counts.
alter @vinj_lo[pwl] = [ 0 $injection_high_v ]
set code_v = "$target_v"
set bisect_charge = 1
set bisect_low_v = 1700
set bisect_high_v = 2100
set bisect_steps = 7
.endc
.include $ROOT/benches/include/code_hold.spice
.include $ROOT/benches/include/bisect.spice
.control
set threshold_last_v = "$bisect_result_v"
let drift = $threshold_last_v - $threshold_first_v
echo "threshold at code $target_v after the searches: $threshold_last_v e-"
echo "threshold_first_e = $threshold_first_v"
echo "threshold_drift_e = $&drift"

* a code on a rail, a latch that disagrees with hit and a code off the target count as errors
let rail = ($rtl_code_v eq 0) + ($rtl_code_v eq 31)
let mismatch = ($rtl_code_v ne $target_v) + ($code_v ne $target_v)
let errors = $train_errors_v + rail + $rtl_disagreements_v + $disagreements_v + mismatch
echo "errors = $&errors"
.endc
.end
