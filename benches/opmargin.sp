* opmargin bench for the duitra channel
.include $ROOT/benches/include/frame.spice
Xchannel in out vref vth iref inj vinj_hi vinj_lo clear code4 code3 code2 code1 code0 hit hit_q vdda vddd vss channel
Vinj inj_source 0 0
Vclear clear_source 0 0

.control
set num_threads=1

* balance the discriminator pair at the baseline, where it decides
op
let baseline = v(out)
alter @vvth[pwl] = [ 0 $&baseline ]
op

* single devices of the signal path, margin |VDS| - |VDSAT|
* The discriminator's output devices XM11 and XM14 are left out, because decide has no defined
* level at balance and swings rail to rail when the channel decides.
set devices = ( )
set devices = ( $devices m.xchannel.xpreamp.xm1.msky130_fd_pr__nfet_01v8_lvt )
set devices = ( $devices m.xchannel.xpreamp.xm2.msky130_fd_pr__pfet_01v8 )
set devices = ( $devices m.xchannel.xpreamp.xm3.msky130_fd_pr__pfet_01v8 )
set devices = ( $devices m.xchannel.xpreamp.xm4.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices m.xchannel.xpreamp.xm5a.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices m.xchannel.xpreamp.xm6.msky130_fd_pr__nfet_01v8_lvt )
set devices = ( $devices m.xchannel.xpreamp.xm7a.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices m.xchannel.xpreamp.xmk1.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices m.xchannel.xpreamp.xmk2.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices m.xchannel.xpreamp.xmp1.msky130_fd_pr__pfet_01v8 )
set devices = ( $devices m.xchannel.xpreamp.xmp2.msky130_fd_pr__pfet_01v8 )
set devices = ( $devices m.xchannel.xdiscriminator.xm1.msky130_fd_pr__nfet_01v8_lvt )
set devices = ( $devices m.xchannel.xdiscriminator.xm2.msky130_fd_pr__nfet_01v8_lvt )
set devices = ( $devices m.xchannel.xdiscriminator.xm3.msky130_fd_pr__pfet_01v8 )
set devices = ( $devices m.xchannel.xdiscriminator.xm4.msky130_fd_pr__pfet_01v8 )
set devices = ( $devices m.xchannel.xdiscriminator.xm5.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices m.xchannel.xdiscriminator.xm12.msky130_fd_pr__pfet_01v8 )
set devices = ( $devices m.xchannel.xdiscriminator.xm13.msky130_fd_pr__nfet_01v8 )
let worst = 10
set worst_name = none
foreach device $devices
  let margin = abs(@{$device}[vds]) - abs(@{$device}[vdsat])
  let margin_mv = margin*1e3
  echo "margin $device $&margin_mv mV"
  if margin < worst
    let worst = margin
    set worst_name = $device
  end
end

* series stacks act as one long device, so their whole drop is held against the top device's VDSAT
let stack = vector(4)
let stack[0] = v(xchannel.xpreamp.tail) - abs(@m.xchannel.xpreamp.xmt1.msky130_fd_pr__nfet_01v8[vdsat])
let stack[1] = v(xchannel.xtrimdac.drain4_0) - abs(@m.xchannel.xtrimdac.xmu4_0a.msky130_fd_pr__nfet_01v8[vdsat])
let stack[2] = v(xchannel.xtrimdac.drain0_0) - abs(@m.xchannel.xtrimdac.xmu0_0a.msky130_fd_pr__nfet_01v8[vdsat])
let stack[3] = v(vdda) - v(in) - abs(@m.xchannel.xpreamp.xmp2.msky130_fd_pr__pfet_01v8[vdsat])
let stack_mv = stack*1e3
print stack_mv
if vecmin(stack) < worst
  let worst = vecmin(stack)
  set worst_name = stack
end
let worst_mv = worst*1e3
echo "worst device $worst_name"
echo "min_margin_mv = $&worst_mv"
.endc
.end
