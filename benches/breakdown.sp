* mismatch breakdown bench for the duitra channel
.include $ROOT/benches/include/frame.spice
Xchannel in out vref vth iref inj vinj_hi vinj_lo clear code4 code3 code2 code1 code0 hit hit_q vdda vddd vss channel
Vinj inj_source 0 0
* clear holds the latch in reset, as in the trim bench's threshold searches
Vclear clear_source 0 {vdd}

* With draws=1 the run also prints one mismatch draw of each device group, on the schematic only,
* because extraction renumbers the devices.
.param draws=0
.csparam draws_v={draws}

.include $ROOT/benches/include/windows.spice
.include $ROOT/benches/include/tune.spice
.control
* output step per electron of the mismatch-free channel, from the tune's 2000 e- peak
let out_per_electron = ($bisect_high_v - $baseline_v)*1e3/$tune_charge_v
echo "out_per_electron_mv = $&out_per_electron"
save hit out

* threshold at mid code, as the trim bench finds it, in steps of 6.25 e-
set running = 0
set slot_v = 0
set run_end = 91u
set bisect_charge = 1
set bisect_low_v = 600
set bisect_high_v = 3800
set bisect_steps = 9
.endc
.include $ROOT/benches/include/bisect.spice
.control
let untrimmed = $bisect_result_v
echo "untrimmed_e = $&untrimmed"

* the sample's own baseline, from the operating point that starts the transient
let sample_baseline = v(out)[0]*1e3
echo "baseline_mv = $&sample_baseline"

* one device's draw from each group
if draws_v > 0.5
  let draw_krummenacher_pair = @m.xchannel.xpreamp.xmk2.msky130_fd_pr__nfet_01v8[delvto]
  echo "draw_krummenacher_pair = $&draw_krummenacher_pair"
  let draw_krummenacher_mirror = @m.xchannel.xpreamp.xmp2.msky130_fd_pr__pfet_01v8[delvto]
  echo "draw_krummenacher_mirror = $&draw_krummenacher_mirror"
  let draw_krummenacher_tail = @m.xchannel.xpreamp.xmt1.msky130_fd_pr__nfet_01v8[delvto]
  echo "draw_krummenacher_tail = $&draw_krummenacher_tail"
  let draw_discriminator_pair = @m.xchannel.xdiscriminator.xm1.msky130_fd_pr__nfet_01v8_lvt[delvto]
  echo "draw_discriminator_pair = $&draw_discriminator_pair"
  let draw_discriminator_loads = @m.xchannel.xdiscriminator.xm14.msky130_fd_pr__nfet_01v8[delvto]
  echo "draw_discriminator_loads = $&draw_discriminator_loads"
  let draw_discriminator_tail = @m.xchannel.xdiscriminator.xm8.msky130_fd_pr__nfet_01v8[delvto]
  echo "draw_discriminator_tail = $&draw_discriminator_tail"
  let draw_dac = @m.xchannel.xtrimdac.xmu0_0b.msky130_fd_pr__nfet_01v8[delvto]
  echo "draw_dac = $&draw_dac"
  let draw_bias = @m.xchannel.xbias.xnk2.msky130_fd_pr__nfet_01v8[delvto]
  echo "draw_bias = $&draw_bias"
  let draw_capacitors = @c.xchannel.xpreamp.xcf.c1[capacitance]
  echo "draw_capacitors = $&draw_capacitors"
  let draw_rest = @m.xchannel.xdiscriminator.xinv.x0.msky130_fd_pr__nfet_01v8[delvto]
  echo "draw_rest = $&draw_rest"
  let draw_rest_last = @m.xchannel.xhitlatch.xmb4.msky130_fd_pr__pfet_01v8[delvto]
  echo "draw_rest_last = $&draw_rest_last"
end
.endc
.end
