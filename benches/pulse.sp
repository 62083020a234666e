* pulse bench for the duitra channel
.include $ROOT/benches/include/frame.spice
Xchannel in out vref vth iref inj vinj_hi vinj_lo clear code4 code3 code2 code1 code0 hit hit_q vdda vddd vss channel
Vinj inj_source 0 0
Vclear clear_source 0 0
.control
set num_threads=1
save out

* 2000 e- from the sensor
alter @isignal[pulse] = [ 0 1.60218e-07 1u 0.2n 0.2n 1.8n 1 ]
tran 2n 31u 0 20n
meas tran base avg v(out) from=0.5u to=1u
meas tran peak max v(out) from=1u to=31u
meas tran low min v(out) from=1u to=31u
let height = (peak - base)*1e3
let undershoot = (base - low)*1e3
echo "height_2000_mv = $&height"
echo "undershoot_2000_mv = $&undershoot"
wrdata pulse_2000.txt v(out)

* 10 fC from the sensor
alter @isignal[pulse] = [ 0 4.99999e-06 1u 0.2n 0.2n 1.8n 1 ]
tran 2n 31u 0 20n
meas tran base avg v(out) from=0.5u to=1u
meas tran peak max v(out) from=1u to=31u
meas tran low min v(out) from=1u to=31u
let height = (peak - base)*1e3
let undershoot = (base - low)*1e3
echo "height_10fc_mv = $&height"
echo "undershoot_10fc_mv = $&undershoot"
wrdata pulse_10fc.txt v(out)

.endc
.end
