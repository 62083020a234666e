* channel with the duitra model
* Takes the place of cells/channel.spice in the model's decks. The preamp and the discriminator are
* the Verilog-A model with the cards that the model bench writes. The bias block only takes iref,
* the trim DAC's code reaches the model's code inputs directly, and the DAC's wires are left out.
.subckt channel in out vref vth iref inj vinj_hi vinj_lo clear code4 code3 code2 code1 code0 hit hit_q vdda vddd vss
Xbias iref vdda vss vbp_src vbp_cas vbn_cas vbn_snk vbn_krum vbn_disc bias
Npreamp in out preamp_model
Ndiscriminator out vth code4 code3 code2 code1 code0 hit vddd vss discriminator_model
Xinjection inj vinj_hi vinj_lo in vddd vss injection
Xhitlatch hit clear hit_q vddd vss hitlatch
Xwires in out hit hit_q vss vss vth vref vss wires
.ends
