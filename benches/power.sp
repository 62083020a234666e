* power bench for the duitra channel
.include $ROOT/benches/include/frame.spice
Xchannel in out vref vth iref inj vinj_hi vinj_lo clear code4 code3 code2 code1 code0 hit hit_q vdda vddd vss channel
Vinj inj_source 0 0
Vclear clear_source 0 0

.control
set num_threads=1
save vdda vdda#branch vddd#branch

* settle at idle, then average
tran 10n 20u
meas tran analog_mean avg vdda#branch from=10u to=20u
meas tran digital_mean avg vddd#branch from=10u to=20u
let supply = v(vdda)[0]
let analog = -analog_mean*1e6
let digital = -digital_mean*1e6
let power = (analog + digital)*supply
echo "analog_ua = $&analog"
echo "digital_ua = $&digital"
echo "power_uw = $&power"
.endc
.end
