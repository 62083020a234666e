* discriminator
.subckt discriminator inp vth trim_p trim_n hit vbn_disc vdda vddd vss
XM1 trim_p inp tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=2 ad=11.6 as=5.8 pd=81.16 ps=40.58
XM2 trim_n vth tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM3 trim_p trim_p vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=4 nf=2 ad=1.45 as=0.725 pd=11.16 ps=5.58
XM5 tail vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.29 as=0.29 pd=2.29 ps=2.29
XINV trim_n vss vss vddd vddd hit sky130_fd_sc_hd__inv_1
.ends
