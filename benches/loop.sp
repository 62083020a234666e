* loop bench for the duitra channel
.include $ROOT/benches/include/frame.spice
Vinj inj_source 0 0
Vclear clear_source 0 0

* channel blocks with the loop broken at out, between the follower and the feedback network
Xbias iref vdda vss vbp_src vbp_cas vbn_cas vbn_snk vbn_krum vbn_disc bias
Xpreamp in out fb vref vdda vss vbp_src vbp_cas vbn_cas vbn_snk vbn_krum preamp
Xdiscriminator out vth trim_p trim_n hit vbn_disc vdda vddd vss discriminator
Xtrimdac code4 code3 code2 code1 code0 trim_p trim_n vbn_disc vddd vss trimdac
Xinjection inj vinj_hi vinj_lo in vddd vss injection
Xhitlatch hit clear hit_q vddd vss hitlatch
Xwires in out hit hit_q trim_p trim_n vth vref vss wires

* Tian probe: series voltage from the driving side, current into the loaded side
Vprobe out fb DC 0 AC 0
Iprobe 0 fb DC 0 AC 0

.control
set num_threads=1
save out fb in vprobe#branch
op
let baseline = v(out)
alter @vvth[pwl] = [ 0 $&baseline ]
alter Isignal ac = 0

* voltage and current injection
alter Vprobe ac = 1
ac dec 40 1 1G
alter Vprobe ac = 0
alter Iprobe ac = 1
ac dec 40 1 1G

* loop gain, T = (Tv Ti - 1)/(Tv + Ti + 2)
let voltage_ratio = -ac1.v(out)/ac1.v(fb)
let current_ratio = -ac2.vprobe#branch/(ac2.vprobe#branch + 1)
let loop_gain = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
let magnitude = db(loop_gain)
let phase = cph(loop_gain)*180/pi
meas ac unity when magnitude=0 fall=last
meas ac phase_at_unity find phase at=unity
let margin = 180 + phase_at_unity
let crossing = unity/1e6

* open-loop gain of the amplifier, in to out at the lowest frequency
let amplifier = db(ac1.v(out)/ac1.v(in))
let gain_low = amplifier[0]
echo "unity_mhz = $&crossing"
echo "open_loop_gain_db = $&gain_low"
echo "phase_margin_deg = $&margin"
.endc
.end
