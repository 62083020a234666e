* linearity of the duitra model up to its ceiling
.include $ROOT/benches/include/frame.spice
Xchannel in out vref vth iref inj vinj_hi vinj_lo clear code4 code3 code2 code1 code0 hit hit_q vdda vddd vss channel
Vinj inj_source 0 0
Vclear clear_source 0 0

.control
set num_threads=1
save out

* peak above the baseline for each charge in fC, as the gain bench measures it
foreach charge 0.1 0.25 0.5 0.75 1 1.5 2 2.5 3 4 5 6 8 10
  let amplitude = $charge*0.5u
  alter @isignal[pulse] = [ 0 $&amplitude 100n 0.2n 0.2n 1.8n 1 ]
  tran 1n 3u 0 2n
  meas tran base avg v(out) from=50n to=100n
  meas tran peak max v(out) from=100n to=3u
  let height = (peak - base)*1e3
  echo "linearity $charge $&height"
end
.endc
.end
