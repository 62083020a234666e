* startup bench for the duitra channel
.include $ROOT/benches/include/frame.spice
Xchannel in out vref vth iref inj vinj_hi vinj_lo clear code4 code3 code2 code1 code0 hit hit_q vdda vddd vss channel
Vinj inj_source 0 0
Vclear clear_source 0 0

.control
set num_threads=1
save out vdda vref vinj_hi vinj_lo

* final baseline at full supply
op
let final = v(out)
let supply = v(vdda)
let reference = v(vref)
let injection_high = v(vinj_hi)
let injection_low = v(vinj_lo)
set final_v = "$&final"

* supplies, reference current and references ramp from zero in 10 us
alter @vdda[pwl] = [ 0 0 10u $&supply ]
alter @vddd[pwl] = [ 0 0 10u $&supply ]
alter @iref[pwl] = [ 0 0 10u 1u ]
alter @vvref[pwl] = [ 0 0 10u $&reference ]
alter @vinj_hi[pwl] = [ 0 0 10u $&injection_high ]
alter @vinj_lo[pwl] = [ 0 0 10u $&injection_low ]
tran 20n 1100u 0 200n

* last time outside the 10 mV band
let outside = abs(v(out) - $final_v) gt 10m
let last = vecmax(time*outside)
let settle = last*1e6
let start_level = v(out)[0]
echo "start_v = $&start_level"
echo "final_v = $final_v"
echo "settle_us = $&settle"
.endc
.end
