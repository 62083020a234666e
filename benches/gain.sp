* gain bench for the duitra channel
.include $ROOT/benches/include/frame.spice
Xchannel in out vref vth iref inj vinj_hi vinj_lo clear code4 code3 code2 code1 code0 hit hit_q vdda vddd vss channel
Vinj inj_source 0 0
Vclear clear_source 0 0

.control
set num_threads=1
save out
shell rm -f gain_points.txt
echo "charge_fc baseline_v peak_v" > gain_points.txt

* quarter femtocoulomb
alter @isignal[pulse] = [ 0 0.125u 100n 0.2n 0.2n 1.8n 1 ]
tran 1n 2u 0 2n
meas tran base avg v(out) from=50n to=100n
meas tran peak max v(out) from=100n to=2u
echo "0.25 $&base $&peak" >> gain_points.txt
let height_quarter = (peak - base)*1e3
echo "height_quarter_mv = $&height_quarter"

* three quarters
alter @isignal[pulse] = [ 0 0.375u 100n 0.2n 0.2n 1.8n 1 ]
tran 1n 2u 0 2n
meas tran base avg v(out) from=50n to=100n
meas tran peak max v(out) from=100n to=2u
* first sample within 1 uV of the peak, which a crossing measure at the peak itself can miss
let near_peak = v(out) ge peak - 1u
let peak_time = vecmin(time + (1 - near_peak))
echo "0.75 $&base $&peak" >> gain_points.txt
let height_three = (peak - base)*1e3
let peaking = (peak_time - 100n)*1e9
echo "height_three_mv = $&height_three"
echo "peaking_ns = $&peaking"
.endc
.end
