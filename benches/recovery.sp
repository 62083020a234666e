* recovery bench for the duitra channel
.include $ROOT/benches/include/frame.spice
Xchannel in out vref vth iref inj vinj_hi vinj_lo clear code4 code3 code2 code1 code0 hit hit_q vdda vddd vss channel
Vinj inj_source 0 0
Vclear clear_source 0 0

.control
set num_threads=1
save out

* four femtocoulomb with full leakage
alter @isignal[pulse] = [ 0 2u 1u 0.2n 0.2n 1.8n 1 ]
tran 2n 41u 0 20n
meas tran base avg v(out) from=0.5u to=1u
meas tran peak max v(out) from=1u to=41u

* last time outside the 10 mV band
let outside = abs(v(out) - base) gt 10m
let last = vecmax(time*outside)
let return = (last - 1u)*1e6
let height = (peak - base)*1e3
echo "height_mv = $&height"
echo "return_us = $&return"
.endc
.end
