* discriminator
.subckt discriminator inp vth trim_p trim_n hit vbn_disc vdda vddd vss

* input pair
* gm/ID 26 /V at 0.024 uA/um (table, L 1), 1.2 mV pair offset, tail 0.135 V at ss_cold with both inputs at 0.58 V
* Drawn A B B A with XM2 inside, so XM2's fingers share one drain strip and XM1 drains at the two ends.
XM1 trim_p inp tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=2 ad=11.6 as=5.8 pd=81.16 ps=40.58
XM2 trim_n vth tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* diode loads
* Diode loads hold trim_p and trim_n within a few tens of mV of each other, so the DAC's capacitance
* on them is charged by a small linear swing and never slewed. gm/ID 10 /V at 0.26 uA/um (table, L 4)
* gives a first-stage gain near 2 and leaves 0.45 V on the pair's drains at ss_cold.
* Two fingers each, drawn with their copies in one row XM12 XM3 | XM4 XM11 XM11 XM4 | XM3 XM12
* between dummies, so every device shares one centroid. Each finger's source is shared with its neighbour.
XM3 trim_p trim_p vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=4 nf=2 ad=1.45 as=0.725 pd=11.16 ps=5.58
XM4 trim_n trim_n vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=4 nf=2 ad=1.45 as=0.725 pd=11.16 ps=5.58

* tail, four reference units
* gm/ID 20 /V at 0.24 uA/um (table, L 2)
* The units share their diffusions in one row between dummies.
XM5 tail vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM6 tail vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM7 tail vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM8 tail vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.29 as=0.29 pd=2.29 ps=2.29

* output stage
* The loads' currents are copied one to one and compared at decide, whose few fF alone are slewed.
* XM11 and XM14 sit inside their rows with both fingers on one drain strip, so decide has one strip
* of each. The mirror is drawn XM13 XM14 XM14 XM13 between dummies.
XM11 decide trim_n vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=4 nf=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM12 mirror trim_p vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=4 nf=2 ad=1.45 as=0.725 pd=11.16 ps=5.58
XM13 mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 nf=2 ad=0.87 as=0.435 pd=7.16 ps=3.58
XM14 decide mirror vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 nf=2 ad=0.435 as=0.435 pd=3.58 ps=3.58

* first-stage filter
* The differential pole near 4 MHz takes the preamp's white noise off the decision, and the
* 10 x 10 um size keeps the 50 mV delay under 100 ns at fs_hot.
XCD trim_p trim_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* logic level
XINV decide vss vss vddd vddd hit sky130_fd_sc_hd__inv_1
.ends
