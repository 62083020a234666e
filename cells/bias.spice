* bias
.subckt bias iref vdda vss vbp_src vbp_cas vbn_cas vbn_snk vbn_krum vbn_disc

* reference
* four 1/2 units share the 1 uA of iref, 0.25 uA each
XN0A iref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN0B iref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN0C iref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN0D iref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* folding source gate
* one reference unit sets 0.25 uA in the pmos unit, gm/ID 5.7 /V
XN1 vbp_ref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1 vbp_ref vbp_ref vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58

* folding source filter
* Six series devices of about 0.3 MOhm each and 2 pF hold the unit's noise below 30 kHz, because the folding source multiplies it by 34.
XR1A vbp_ref vdda vbp_filter1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR1B vbp_filter1 vdda vbp_filter2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR1C vbp_filter2 vdda vbp_filter3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR1D vbp_filter3 vdda vbp_filter4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR1E vbp_filter4 vdda vbp_filter5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR1F vbp_filter5 vdda vbp_src vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XC1 vbp_src vdda sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* discriminator unit
* two pmos units give 0.5 uA into the 2/2 unit the other blocks copy
XP2A vbn_disc vbp_src vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP2B vbn_disc vbp_src vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN2 vbn_disc vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sink gate
* 0.25 uA in one 0.5/16 unit, gm/ID 6.8 /V like the preamp sinks
XP3 vbn_ref vbp_src vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN3 vbn_ref vbn_ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58

* sink gate filter
XR3A vbn_ref vdda vbn_filter1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR3B vbn_filter1 vdda vbn_filter2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR3C vbn_filter2 vdda vbn_filter3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR3D vbn_filter3 vdda vbn_filter4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR3E vbn_filter4 vdda vbn_filter5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR3F vbn_filter5 vdda vbn_snk vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XC3 vbn_snk vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* nmos cascode gate
* two stacked diodes at 0.12 uA put the sink drain near one VGS, 0.45 V
XP4A vbn_cas vbp_src vbn_cas_source vdda sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP4B vbn_cas_source vbp_src vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN4A vbn_cas vbn_cas vbn_cas_lower vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN4B vbn_cas_lower vbn_cas_lower vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC4 vbn_cas vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* pmos cascode gate
* The three long devices run in triode and drop about 0.36 V, which keeps the folding source 80 mV out of triode at ss_cold.
XN5A vbp_cas_ref iref vbp_cas_sink vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN5B vbp_cas_sink iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP5A vbp_cas_ref vbp_cas_ref vbp_cas_drop1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP5B vbp_cas_drop1 vbp_cas_ref vbp_cas_drop2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=14 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP5C vbp_cas_drop2 vbp_cas_ref vbp_cas_drop3 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=14 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP5D vbp_cas_drop3 vbp_cas_ref vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=14 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR5 vbp_cas_ref vdda vbp_cas vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XC5 vbp_cas vdda sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* krummenacher tail chain
* ten pmos units in series give 23 nA, a 1/10 step
XPK0 krum_chain1 vbp_src vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPK1 krum_chain2 vbp_src krum_chain1 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPK2 krum_chain3 vbp_src krum_chain2 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPK3 krum_chain4 vbp_src krum_chain3 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPK4 krum_chain5 vbp_src krum_chain4 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPK5 krum_chain6 vbp_src krum_chain5 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPK6 krum_chain7 vbp_src krum_chain6 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPK7 krum_chain8 vbp_src krum_chain7 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPK8 krum_chain9 vbp_src krum_chain8 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPK9 vbn_krum vbp_src krum_chain9 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
* three parallel 1/8 units against the five series units of the tail give the 1/15 step to 1.5 nA
XNK0 vbn_krum vbn_krum vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNK1 vbn_krum vbn_krum vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNK2 vbn_krum vbn_krum vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCK vbn_krum vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
