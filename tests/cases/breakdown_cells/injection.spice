* injection
.subckt injection inj in plate vddd vss
XCINJ in plate sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XM1 inj_b inj vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
