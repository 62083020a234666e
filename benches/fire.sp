* fire bench for the duitra channel
.include $ROOT/benches/include/frame.spice
Xchannel in out vref vth iref inj vinj_hi vinj_lo clear code4 code3 code2 code1 code0 hit hit_q vdda vddd vss channel
Vinj inj_source 0 0
Vclear clear_source 0 0

.include $ROOT/benches/include/windows.spice
.include $ROOT/benches/include/tune.spice
.control
save hit

* one femtocoulomb from the sensor
alter @isignal[pulse] = [ 0 0.5u 100n 0.2n 0.2n 1.8n 1 ]
tran 1n 1u 0 1n
meas tran fired when v(hit) = $half_v rise=1
let delay = (fired - 100n)*1e9
echo "delay_ns = $&delay"
.endc
.end
