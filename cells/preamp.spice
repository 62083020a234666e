* preamp
.subckt preamp in out fb vref vdda vss vbp_src vbp_cas vbn_cas vbn_snk vbn_krum

* input device
* gm/ID 22 /V at 0.38 uA/um (table, L 0.5), 10 um2 of gate for 1/f
XM1 fold in vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* folding source
* 38 fingers of the 0.5/8 bias unit, gm/ID 5.9 /V at 0.45 uA/um (table, L 8) keeps its noise below the input device
XM2 fold vbp_src vdda vdda sky130_fd_pr__pfet_01v8 w=19 l=8 nf=38 ad=2.755 as=2.755 pd=30.02 ps=30.02

* folded cascode
* gm/ID 15 /V at 0.25 uA/um (table, L 1)
XM3 high vbp_cas fold vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* gm/ID 19 /V at 0.5 uA/um (table, L 1)
XM4 high vbn_cas sink vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* folded sink
* four 0.5/16 bias units at 0.25 uA, gm/ID 7.5 /V at 0.5 uA/um (table, L 16)
XM5A sink vbn_snk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.0725 as=0.145 pd=0.79 ps=1.58
XM5B sink vbn_snk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
XM5C sink vbn_snk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
XM5D sink vbn_snk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.0725 as=0.145 pd=0.79 ps=1.58

* compensation
* About 250 fF sets the 1 fC peaking time and the bandwidth of the series noise.
XCC high vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* source follower
* The follower sits in its own p-well with its body on out.
* gm/ID 22 /V at 0.2 uA/um (table, L 1), VGS 0.46 V puts high near 1.05 V
XM6 vdda high out out sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* four bias units of 0.5/16 at 0.25 uA
XM7A out vbn_snk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.0725 as=0.145 pd=0.79 ps=1.58
XM7B out vbn_snk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
XM7C out vbn_snk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
XM7D out vbn_snk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.0725 as=0.145 pd=0.79 ps=1.58

* feedback capacitor
* CF and the Krummenacher pair sit on fb, which the channel joins to out, so the loop bench
* can break the loop between the follower and the feedback network.
XCF in fb sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* krummenacher pair
* weak inversion at 1.2 and 0.3 nA, gm/ID 26 /V (table, L 4)
XMK1 mirror fb tail vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=2 ad=0.29 as=0.145 pd=3.16 ps=1.58
XMK2 in vref tail vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

* krummenacher tail
* five 1/8 units in series mirror the three parallel units of the bias at 1/15, 1.5 nA
XMT1 tail vbn_krum tail1 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.145 pd=2.58 ps=1.29
XMT2 tail1 vbn_krum tail2 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMT3 tail2 vbn_krum tail3 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMT4 tail3 vbn_krum tail4 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMT5 tail4 vbn_krum vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.145 as=0.29 pd=1.29 ps=2.58

* krummenacher mirror
* The output is three units in series, so it returns a third of the diode current. The pair then
* settles unbalanced with a quarter of the tail in its device on in, so less shot noise reaches in
* for the same feedback transconductance. With 1/4 units at 1.5 nA the loop settles within 0.02 mV
* 10 us after a 2000 e- pulse, and the baseline sigma is 3.6 mV (schematic, 30 samples at tt).
XMP1 mirror mirror vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.145 pd=2.58 ps=1.29
XMP2 in mirror mirror_upper vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.145 pd=2.58 ps=1.29
XMP3 mirror_upper mirror mirror_top vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMP4 mirror_top mirror vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.145 as=0.145 pd=1.29 ps=1.29
.ends
