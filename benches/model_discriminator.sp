* discriminator and trim DAC for the duitra model
.param vth_v=0.63 step_below=-0.04 step_far=0.05 step_near=0.01
.csparam threshold_level={vth_v}
.csparam below_level={step_below} far_level={step_far} near_level={step_near}
.csparam supply={vdd}

* supplies and the bias block for the tail reference
Vdda vdda 0 PWL(0 {vdd})
Vddd vddd 0 PWL(0 {vdd})
Vss vss 0 0
Iref vdda iref PWL(0 1u)
Xbias iref vdda vss vbp_src vbp_cas vbn_cas vbn_snk vbn_krum vbn_disc bias

* threshold and input through the preamp's source impedance
Vvth vth_source 0 {vth_v}
Rvth vth_source vth 10k
Cvth vth 0 1p
Vinp inp_source 0 PWL(0 {vth_v})
Rinp inp_source inp 10k
Cinp inp 0 5f

* trim DAC code with real edges
Vcode4 code4_source 0 {vdd}
Vcode3 code3_source 0 0
Vcode2 code2_source 0 0
Vcode1 code1_source 0 0
Vcode0 code0_source 0 0
Rcode4 code4_source code4 1k
Rcode3 code3_source code3 1k
Rcode2 code2_source code2 1k
Rcode1 code1_source code1 1k
Rcode0 code0_source code0 1k

* blocks with the channel's wire loads, hit loaded by the hit latch
Xdiscriminator inp vth trim_p trim_n hit vbn_disc vdda vddd vss discriminator
Xtrimdac code4 code3 code2 code1 code0 trim_p trim_n vbn_disc vddd vss trimdac
Xhitlatch hit vddd hit_q vddd vss hitlatch
Ctrim_p trim_p 0 2f
Ctrim_n trim_n 0 2f
Chit hit 0 5f
Chit_q hit_q 0 10f

.control
set num_threads=1
save inp hit
let half = supply/2
set half_v = "$&half"

* trip points at codes 0, 31 and 16, bisected with operating points to 1 uV
foreach code 0 31 16
  let index = 0
  while index < 5
    let bit = floor($code/2^index) - 2*floor($code/2^(index + 1))
    let level = bit*supply
    alter vcode$&index dc = $&level
    let index = index + 1
  end
  let low = threshold_level - 0.04
  let high = threshold_level + 0.04
  dc vinp $&low $&high 4m
  meas dc coarse_trip when v(hit)=$half_v
  let low = coarse_trip - 4m
  let high = coarse_trip + 4m
  set low_v = "$&low"
  set high_v = "$&high"
  repeat 13
    let middle = ($low_v + $high_v)/2
    set middle_v = "$&middle"
    alter @vinp[pwl] = [ 0 $middle_v ]
    op
    if v(hit) gt $half_v
      set high_v = "$middle_v"
    else
      set low_v = "$middle_v"
    end
  end
  let trip = ($low_v + $high_v)/2
  set trip_v = "$&trip"
  echo "trip_$code = $trip_v"
end

* gain at the trip point of code 16
alter @vinp[pwl] = [ 0 $trip_v ]
save all
tf v(hit) vinp
let gain = transfer_function
echo "gain_at_trip = $&gain"
save inp hit

* delays from under the trip point to a large and a small overdrive, at code 16
op
let below = $trip_v + below_level
let far = $trip_v + far_level
let near = $trip_v + near_level
alter @vinp[pwl] = [ 0 $&below 200n $&below 202n $&far 1.2u $&far 1.202u $&below 2u $&below 2.002u $&near 3u $&near ]
tran 0.5n 3u 0 2n
meas tran cross_far when v(inp)=$trip_v rise=1
meas tran hit_far when v(hit)=$half_v rise=1
meas tran cross_near when v(inp)=$trip_v rise=2
meas tran hit_near when v(hit)=$half_v rise=2
let delay_far = hit_far - cross_far
let delay_near = hit_near - cross_near
echo "delay_50mv_s = $&delay_far"
echo "delay_10mv_s = $&delay_near"
echo "step_below_v = $&below_level"
echo "step_far_v = $&far_level"
echo "step_near_v = $&near_level"
.endc
.end
