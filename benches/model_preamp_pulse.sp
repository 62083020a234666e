* preamp pulse response for the duitra model
.include $ROOT/benches/include/frame.spice
Xchannel in out vref vth iref inj vinj_hi vinj_lo clear code4 code3 code2 code1 code0 hit hit_q vdda vddd vss channel
Vinj inj_source 0 0
Vclear clear_source 0 0

* small, return and large charges as 2 ns pulses drawn out of in
.param small_fc=0.05 return_fc=4 large_fc=10
Icharges in 0 PWL(0 0 1u 0 1.0002u {small_fc*0.5u} 1.0018u {small_fc*0.5u} 1.002u 0
+ 10u 0 10.0002u {return_fc*0.5u} 10.0018u {return_fc*0.5u} 10.002u 0
+ 25u 0 25.0002u {large_fc*0.5u} 25.0018u {large_fc*0.5u} 25.002u 0)
.csparam small_charge={small_fc} return_charge={return_fc} large_charge={large_fc} leakage={ileak}

.control
set num_threads=1
save out in
tran 2n 26u 0 10n
wrdata preamp_pulse.txt v(out) v(in)
echo "small_fc = $&small_charge"
echo "return_fc = $&return_charge"
echo "large_fc = $&large_charge"
echo "leakage_a = $&leakage"
.endc
.end
