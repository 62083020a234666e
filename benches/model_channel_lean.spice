* lean channel with the duitra model
* Takes the place of cells/channel.spice in the model's noisy records, which run hundreds of slots.
* The preamp and the discriminator are the Verilog-A model, the estimated wire loads stay, and a
* resistor takes iref in place of the bias block. Injection and hit latch are left out, because the
* records drive the sensor and read hit.
.subckt channel in out vref vth iref inj vinj_hi vinj_lo clear code4 code3 code2 code1 code0 hit hit_q vdda vddd vss
Riref iref vss 500k
Npreamp in out preamp_model
Ndiscriminator out vth code4 code3 code2 code1 code0 hit vddd vss discriminator_model
Rhit_q hit_q vss 1meg
Xwires in out hit hit_q vss vss vth vref vss wires
.ends
