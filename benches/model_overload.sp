* overload return of the duitra model
.include $ROOT/benches/include/frame.spice
Xchannel in out vref vth iref inj vinj_hi vinj_lo clear code4 code3 code2 code1 code0 hit hit_q vdda vddd vss channel
Vinj inj_source 0 0
Vclear clear_source 0 0

.control
set num_threads=1
save out

* return within 10 mV of the baseline after each charge in fC, with full leakage, as the recovery bench
foreach charge 1 2 4 6 10
  let amplitude = $charge*0.5u
  alter @isignal[pulse] = [ 0 $&amplitude 1u 0.2n 0.2n 1.8n 1 ]
  tran 2n 41u 0 20n
  meas tran base avg v(out) from=0.5u to=1u
  let outside = abs(v(out) - base) gt 10m
  let last = vecmax(time*outside)
  let return = (last - 1u)*1e6
  echo "overload $charge $&return"
  wrdata overload_{$charge}.txt v(out)
end
.endc
.end
