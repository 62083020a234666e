* threshold of the duitra model at mid code
.include $ROOT/benches/include/frame.spice
Xchannel in out vref vth iref inj vinj_hi vinj_lo clear code4 code3 code2 code1 code0 hit hit_q vdda vddd vss channel
Vinj inj_source 0 0
Vclear clear_source 0 0

.include $ROOT/benches/include/windows.spice
.include $ROOT/benches/include/tune.spice
.control
save out hit

* threshold at mid code, bisected over the sensor charge as the trim bench does
set running = 0
set slot_v = 0
set run_end = 81u
set bisect_charge = 1
set bisect_low_v = 600
set bisect_high_v = 3800
set bisect_steps = 8
.endc
.include $ROOT/benches/include/bisect.spice
.control
echo "tuned_vth_v = $vth_tuned_v"
echo "threshold_mid_e = $bisect_result_v"
.endc
.end
