* hits bench for the duitra channel
.include $ROOT/benches/include/frame.spice
Xchannel in out vref vth iref inj vinj_hi vinj_lo clear code4 code3 code2 code1 code0 hit hit_q vdda vddd vss channel
.param cycle=10u
Vclear clear_source 0 PULSE({vdd} 0 0.98u 1n 1n 9.018u {cycle})
Vinj inj_source 0 PULSE(0 {vdd} 1u 1n 1n 1.499u {cycle})

.include $ROOT/benches/include/windows.spice
.include $ROOT/benches/include/tune.spice
.control
save out hit hit_q
set train_start = 0
.endc
.include $ROOT/benches/include/train_levels.spice
.control
tran 2n 50u 0 100n
.endc
.include $ROOT/benches/include/train_read.spice
.control
echo "errors = $train_errors_v"
.endc
.end
