* channel bench for the duitra channel
.include $ROOT/benches/include/frame.spice
Xchannel in out vref vth iref inj vinj_hi vinj_lo clear code4 code3 code2 code1 code0 hit hit_q vdda vddd vss channel
.param cycle=10u
Vclear clear_source 0 PULSE({vdd} 0 0.98u 1n 1n 9.018u {cycle})
Vinj inj_source 0 PULSE(0 {vdd} 1u 1n 1n 1.499u {cycle})

.include $ROOT/benches/include/windows.spice
.include $ROOT/benches/include/tune.spice
.control
save out hit hit_q
set train_start = 50u
set running = 0
set slot_v = 0
set run_end = 101u
.endc
.include $ROOT/benches/include/train_levels.spice
.include $ROOT/benches/include/search.spice
.control
delete all
resume
.endc
.include $ROOT/benches/include/train_read.spice
.control
* a code on a rail and a latch that disagrees with hit count as wrong decisions
let rail = ($code_v eq 0) + ($code_v eq 31)
let errors = $train_errors_v + rail + $disagreements_v
echo "errors = $&errors"
.endc
.end
