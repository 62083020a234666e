* channel
.subckt channel in out vref vth iref inj vinj_hi vinj_lo clear code4 code3 code2 code1 code0 hit hit_q vdda vddd vss
Xbias iref vdda vss vbp_src vbp_cas vbn_cas vbn_snk vbn_krum vbn_disc bias
Xpreamp in out out vref vdda vss vbp_src vbp_cas vbn_cas vbn_snk vbn_krum preamp
Xdiscriminator out vth trim_p trim_n hit vbn_disc vdda vddd vss discriminator
Xtrimdac code4 code3 code2 code1 code0 trim_p trim_n vbn_disc vddd vss trimdac
Xinjection inj vinj_hi vinj_lo in vddd vss injection
Xhitlatch hit clear hit_q vddd vss hitlatch
Xwires in out hit hit_q trim_p trim_n vth vref vss wires
.ends
