* wires
.subckt wires in out hit hit_q trim_p trim_n vth vref vss

* sensor to input gate
Cin in vss 5f

* preamp to discriminator and feedback
Cout out vss 5f

* discriminator load nodes to the trim DAC
Ctrim_p trim_p vss 2f
Ctrim_n trim_n vss 2f

* hit to the latch and the latch to the column
Chit hit vss 5f
Chit_q hit_q vss 10f

* threshold and reference lines
Cvth vth vss 5f
Cvref vref vss 5f
.ends
