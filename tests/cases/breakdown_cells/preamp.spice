* preamp
.subckt preamp in out fb vref vdda vss vbp_src vbp_cas vbn_cas vbn_snk vbn_krum
* input device
XM1 fold in vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XCF in fb sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XMK1 mirror fb tail vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=2 ad=0.29 as=0.145 pd=3.16 ps=1.58
XMK2 in vref tail vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT1 tail vbn_krum vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1 mirror mirror vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 in mirror vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
