* discriminator
.subckt discriminator inp vth trim_p trim_n hit vbn_disc vdda vddd vss

* input pair
* gm/ID 26 /V at 0.024 uA/um (table, L 1), 1.2 mV pair offset, tail 0.135 V at ss_cold with both inputs at 0.58 V
* Drawn A B B A with XM2 inside, so XM2's two fingers share one drain diffusion, because the drain
* capacitance of trim_n sets the delay. XM1 drains at the two ends.
XM1 trim_p inp tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=2 ad=11.6 as=5.8 pd=81.16 ps=40.58
XM2 trim_n vth tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* mirror load
* VSG 1.16 V at ss_cold keeps trim_p at 0.54 V for a 0.85 V input, gm/ID 15 /V at 0.06 uA/um (table, L 4), 0.7 mV referred offset
* two fingers each, drawn A B B A with XM4 inside like the pair
XM3 trim_p trim_p vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=4.64 as=2.32 pd=33.16 ps=16.58
XM4 trim_n trim_p vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* tail, four reference units
* gm/ID 20 /V at 0.24 uA/um (table, L 2)
* The units and both sinks share their diffusions in one row between dummies.
XM5 tail vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM6 tail vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM7 tail vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM8 tail vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.29 as=0.29 pd=2.29 ps=2.29

* gain stage sink, two reference units
XM9 stage vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM10 stage vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.29 as=0.29 pd=2.29 ps=2.29

* gain stage
* The gain device is five times weaker than the mirror in W/L, so trim_n balances near trim_p and the mid-code trip stays within 0.5 mV of vth. Its small gate keeps the 0.6 V swing of trim_n fast.
XM11 stage trim_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.74 l=1 ad=0.2146 as=0.2146 pd=2.06 ps=2.06

* logic level
XINV stage vss vss vddd vddd hit sky130_fd_sc_hd__inv_1
.ends
