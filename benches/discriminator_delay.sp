* discriminator delay
.param vth_v=0.6 baseline_v=0.57 fire_v=0.65 near_v=0.61

* supplies
Vdda vdda 0 PWL(0 {vdd})
Vddd vddd 0 PWL(0 {vdd})
Vss vss 0 0

* tail reference, as the bias block's 2/2 unit
Ibias vdda vbn_disc 0.5u
XMB vbn_disc vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* threshold and input through the preamp's source impedance
* The first step leaves 50 mV of overdrive, less than 1 fC leaves over the 2000 e- threshold at the
* lowest sensitivity. The second leaves 10 mV and is only printed.
Vvth vth_source 0 {vth_v}
Rvth vth_source vth 10k
Cvth vth 0 1p
Vinp inp_source 0 PWL(0 {baseline_v} 200n {baseline_v} 202n {fire_v} 600n {fire_v} 602n {baseline_v}
+ 1u {baseline_v} 1.002u {near_v} 1.6u {near_v} 1.602u {baseline_v})
Rinp inp_source inp 10k
Cinp inp 0 1p

* trim DAC at mid code, 16 units on trim_n
.include $ROOT/cells/trimdac.spice
Vcode_high code_high_source 0 {vdd}
Rcode_high code_high_source code4 1k
Vcode_low code_low_source 0 0
Rcode_low code_low_source code_low 1k
Xtrimdac code4 code_low code_low code_low code_low trim_p trim_n vbn_disc vddd vss trimdac

* block under test, loaded by the hit latch's input gate
Xdut inp vth trim_p trim_n hit vbn_disc vdda vddd vss discriminator
Xload hit vss vss vddd vddd hit_b sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save inp vth hit vdda
tran 0.2n 2u 0 1n

* delays from the input crossing vth to hit at half supply
let half = v(vdda)[0]/2
let overdrive = v(inp) - v(vth)
meas tran cross_fire when overdrive=0 rise=1
meas tran hit_fire when v(hit)=half rise=1
meas tran cross_release when overdrive=0 fall=1
meas tran hit_release when v(hit)=half fall=1
meas tran cross_near when overdrive=0 rise=2
meas tran hit_near when v(hit)=half rise=2
let delay = (hit_fire - cross_fire)*1e9
let release = (hit_release - cross_release)*1e9
let near = (hit_near - cross_near)*1e9
echo "delay_ns = $&delay"
echo "release_ns = $&release"
echo "delay_10mv_ns = $&near"
.endc
.end
