* trim bench for the duitra channel
.include $ROOT/benches/include/frame.spice
Xchannel in out vref vth iref inj vinj_hi vinj_lo clear code4 code3 code2 code1 code0 hit hit_q vdda vddd vss channel
.param cycle=10u
Vclear clear_source 0 PULSE({vdd} 0 0.98u 1n 1n 9.018u {cycle})
Vinj inj_source 0 PULSE(0 {vdd} 1u 1n 1n 0.499u {cycle})

.include $ROOT/benches/include/tune.spice
.include $ROOT/benches/include/bisect.spice
.control
set untrimmed_v = "$threshold_e_v"

* half range from slow threshold ramps at codes 0 and 31
* vth ramps 200 mV in 40 us, so the discriminator's delay moves each trip by well under an LSB and
* the same way at both codes.
let ramp_low = $threshold_v - 0.1
let ramp_high = $threshold_v + 0.1
set ramp_low_v = "$&ramp_low"
set ramp_v = "0 $&ramp_low 40u $&ramp_high"
alter @vvth[pwl] = [ $ramp_v ]
let index = 0
while index < 5
  alter vcode$&index dc = 0
  let index = index + 1
end
tran 10n 40u 0 20n
meas tran trip_zero_time when v(hit)=$half_v fall=1
let trip_zero = $ramp_low_v + 0.2*trip_zero_time/40u
set trip_zero_v = "$&trip_zero"
let index = 0
while index < 5
  alter vcode$&index dc = $supply_v
  let index = index + 1
end
tran 10n 40u 0 20n
meas tran trip_full_time when v(hit)=$half_v fall=1
let trip_full = $ramp_low_v + 0.2*trip_full_time/40u
let half_range = abs(trip_full - $trip_zero_v)/2/$per_electron_v
set half_range_v = "$&half_range"
alter @vvth[pwl] = [ 0 $threshold_v ]

* search with Cinj at 2000 e-
set search_end = 51u
alter @vinj_lo[pwl] = [ 0 $search_low_v ]
.endc
.include $ROOT/benches/include/search.spice
.include $ROOT/benches/include/bisect.spice
.control
let untrimmed = $untrimmed_v
let trimmed = $threshold_e_v
let offset_per_range = (untrimmed - 2000)/$half_range_v
echo "half_range_e = $half_range_v"
echo "untrimmed_e = $&untrimmed"
echo "trimmed_e = $&trimmed"
echo "offset_per_range = $&offset_per_range"
.endc
.end
