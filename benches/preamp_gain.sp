* preamp open-loop gain
.param vref_v=0.56 ileak=100p

* supplies
Vdda vdda 0 PWL(0 {vdd})
Vddd vddd 0 PWL(0 {vdd})
Vss vss 0 0

* bias block as a schematic, 1 uA into iref
.include $ROOT/cells/bias.spice
Iref vdda iref PWL(0 1u)
Xbias iref vdda vss vbp_src vbp_cas vbn_cas vbn_snk vbn_krum vbn_disc bias

* sensor: diode capacitance and leakage drawn out of in
Cdiode in 0 300f
Ileak in 0 {ileak}

* reference through its source impedance
Vvref vref_source 0 {vref_v}
Rvref vref_source vref 10k
Cvref vref 0 1p

* block under test
Xdut in out fb vref vdda vss vbp_src vbp_cas vbn_cas vbn_snk vbn_krum preamp

* loop broken between the follower and the feedback network
Vprobe out fb DC 0 AC 0

* channel load on out: discriminator with its trim DAC at mid code
.include $ROOT/cells/discriminator.spice
.include $ROOT/cells/trimdac.spice
Vvth vth_source 0 PWL(0 {vref_v})
Rvth vth_source vth 10k
Cvth vth 0 1p
Vcode_high code_high_source 0 {vdd}
Rcode_high code_high_source code4 1k
Vcode_low code_low_source 0 0
Rcode_low code_low_source code_low 1k
Xdiscriminator out vth trim_p trim_n hit vbn_disc vdda vddd vss discriminator
Xtrimdac code4 code_low code_low code_low code_low trim_p trim_n vbn_disc vddd vss trimdac

.control
set num_threads=1
save out in

* hold vth at the baseline
op
let baseline = v(out)
alter @vvth[pwl] = [ 0 $&baseline ]
set baseline_value = "$&baseline"

* voltage injection at the break, well below the dominant pole
alter Vprobe ac = 1
ac dec 1 1 10

* forward gain from in to out at the lowest frequency
let amplifier = db(v(out)/v(in))
let gain_low = amplifier[0]
echo "baseline_v = $baseline_value"
echo "open_loop_gain_db = $&gain_low"
.endc
.end
