* trimdac
.subckt trimdac code0 trim_p trim_n vbn_disc vddd vss
XMU0_0A drain0_0 vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=20 ad=0.3248 as=0.3248 pd=2.82 ps=2.82
XMS0_0N trim_n code0 drain0_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
