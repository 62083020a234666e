* preamp AC response for the duitra model
.include $ROOT/benches/include/frame.spice
Vinj inj_source 0 0
Vclear clear_source 0 0

* closed loop, the channel as the gain bench builds it
Xchannel in out vref vth iref inj vinj_hi vinj_lo clear code4 code3 code2 code1 code0 hit hit_q vdda vddd vss channel

* open loop, a second preamp with its own bias and the discriminator's load
* The inductor closes the loop at DC and the capacitor grounds fb above a few microhertz, so in
* carries only the preamp's own capacitance and the drive sees the amplifier alone.
Iref_open vdda iref_open PWL(0 1u)
Xbias_open iref_open vdda vss vbp_src_open vbp_cas_open vbn_cas_open vbn_snk_open vbn_krum_open vbn_disc_open bias
Xpreamp_open in_open out_open fb_open vref vdda vss vbp_src_open vbp_cas_open vbn_cas_open vbn_snk_open vbn_krum_open preamp
Lbreak out_open fb_open 1G
Cbreak fb_open 0 1
Xdiscriminator_open out_open vth trim_p_open trim_n_open hit_open vbn_disc_open vdda vddd vss discriminator
Xtrimdac_open code4 code3 code2 code1 code0 trim_p_open trim_n_open vbn_disc_open vddd vss trimdac
Cout_open out_open 0 5f
Chit_open hit_open 0 5f
Iopen in_open 0 DC 0 AC 0

.control
set num_threads=1
save in out in_open out_open

* operating points, with the bench's leakage and without it
op
let baseline = v(out)
let base_open = v(out_open)
let in_open_op = v(in_open)
echo "baseline_leak_v = $&baseline"
echo "baseline_v = $&base_open"
echo "input_v = $&in_open_op"

* drive each copy alone
alter Isignal ac = 0
alter Iopen ac = 1
ac dec 20 1 1G
wrdata preamp_open.txt v(in_open) v(out_open)
alter Iopen ac = 0
alter Isignal ac = 1
ac dec 20 1 1G
wrdata preamp_closed.txt v(in) v(out)
.endc
.end
