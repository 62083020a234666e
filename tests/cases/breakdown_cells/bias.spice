* bias
.subckt bias iref vdda vss vbn_krum
XN0A iref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCK vbn_krum vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
