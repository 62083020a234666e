* trimdac
.subckt trimdac code4 code3 code2 code1 code0 trim_p trim_n vbn_disc vddd vss

* complementary gate drive
XMI4N code4_bar code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI4P code4_bar code4 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI3N code3_bar code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI3P code3_bar code3 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI2N code2_bar code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2P code2_bar code2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI1N code1_bar code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI1P code1_bar code1 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI0N code0_bar code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI0P code0_bar code0 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* unit current sources with their own steering switches
* Each unit is three nfet_01v8 0.6/unit_length devices in series on the reference gate, and
* unit_length alone sets its current (6.2 um gives 20.8 nA at tt, the trimdac notes list others).
* UNIT_L in layout/trimdac.py must equal it. 6.2 um keeps the half range of the former 1.12/20
* units at fs_hot, which the Krummenacher baseline's untrimmed spread still needs. 11.2 um2 of gate
* gives a unit sigma of 2.3 %, so the major step keeps 0.6 LSB at three sigma.
* Narrower units fall in the model bin under 0.55 um, which fails at ss_cold.
* Every unit switches at its own drain, so trim_p and trim_n see the same wiring at every code.
* A set bit sends its units to trim_n, the mirror output, so a higher code raises the threshold.
* Minimum-length switches keep the channel charge that an on switch adds to trim_n small. An off
* switch's gate sits at least 0.2 V under both its ends, so it leaks under 1 pA at ff_hot.
.param unit_length=6.2

* bit 4, 16 units
XMU4_0A drain4_0 vbn_disc unit4_0 vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.174 as=0.24 pd=1.78 ps=1.4
XMU4_0B unit4_0 vbn_disc base4_0 vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.24 as=0.24 pd=1.4 ps=1.4
XMU4_0C base4_0 vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.24 as=0.174 pd=1.4 ps=1.78
XMS4_0N trim_n code4 drain4_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMS4_0P trim_p code4_bar drain4_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMU4_1A drain4_1 vbn_disc unit4_1 vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.174 as=0.24 pd=1.78 ps=1.4
XMU4_1B unit4_1 vbn_disc base4_1 vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.24 as=0.24 pd=1.4 ps=1.4
XMU4_1C base4_1 vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.24 as=0.174 pd=1.4 ps=1.78
XMS4_1N trim_n code4 drain4_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMS4_1P trim_p code4_bar drain4_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMU4_2A drain4_2 vbn_disc unit4_2 vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.174 as=0.24 pd=1.78 ps=1.4
XMU4_2B unit4_2 vbn_disc base4_2 vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.24 as=0.24 pd=1.4 ps=1.4
XMU4_2C base4_2 vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.24 as=0.174 pd=1.4 ps=1.78
XMS4_2N trim_n code4 drain4_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMS4_2P trim_p code4_bar drain4_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMU4_3A drain4_3 vbn_disc unit4_3 vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.174 as=0.24 pd=1.78 ps=1.4
XMU4_3B unit4_3 vbn_disc base4_3 vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.24 as=0.24 pd=1.4 ps=1.4
XMU4_3C base4_3 vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.24 as=0.174 pd=1.4 ps=1.78
XMS4_3N trim_n code4 drain4_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMS4_3P trim_p code4_bar drain4_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMU4_4A drain4_4 vbn_disc unit4_4 vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.174 as=0.24 pd=1.78 ps=1.4
XMU4_4B unit4_4 vbn_disc base4_4 vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.24 as=0.24 pd=1.4 ps=1.4
XMU4_4C base4_4 vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.24 as=0.174 pd=1.4 ps=1.78
XMS4_4N trim_n code4 drain4_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMS4_4P trim_p code4_bar drain4_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMU4_5A drain4_5 vbn_disc unit4_5 vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.174 as=0.24 pd=1.78 ps=1.4
XMU4_5B unit4_5 vbn_disc base4_5 vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.24 as=0.24 pd=1.4 ps=1.4
XMU4_5C base4_5 vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.24 as=0.174 pd=1.4 ps=1.78
XMS4_5N trim_n code4 drain4_5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMS4_5P trim_p code4_bar drain4_5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMU4_6A drain4_6 vbn_disc unit4_6 vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.174 as=0.24 pd=1.78 ps=1.4
XMU4_6B unit4_6 vbn_disc base4_6 vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.24 as=0.24 pd=1.4 ps=1.4
XMU4_6C base4_6 vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.24 as=0.174 pd=1.4 ps=1.78
XMS4_6N trim_n code4 drain4_6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMS4_6P trim_p code4_bar drain4_6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMU4_7A drain4_7 vbn_disc unit4_7 vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.174 as=0.24 pd=1.78 ps=1.4
XMU4_7B unit4_7 vbn_disc base4_7 vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.24 as=0.24 pd=1.4 ps=1.4
XMU4_7C base4_7 vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.24 as=0.174 pd=1.4 ps=1.78
XMS4_7N trim_n code4 drain4_7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMS4_7P trim_p code4_bar drain4_7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMU4_8A drain4_8 vbn_disc unit4_8 vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.174 as=0.24 pd=1.78 ps=1.4
XMU4_8B unit4_8 vbn_disc base4_8 vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.24 as=0.24 pd=1.4 ps=1.4
XMU4_8C base4_8 vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.24 as=0.174 pd=1.4 ps=1.78
XMS4_8N trim_n code4 drain4_8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMS4_8P trim_p code4_bar drain4_8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMU4_9A drain4_9 vbn_disc unit4_9 vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.174 as=0.24 pd=1.78 ps=1.4
XMU4_9B unit4_9 vbn_disc base4_9 vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.24 as=0.24 pd=1.4 ps=1.4
XMU4_9C base4_9 vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.24 as=0.174 pd=1.4 ps=1.78
XMS4_9N trim_n code4 drain4_9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMS4_9P trim_p code4_bar drain4_9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMU4_10A drain4_10 vbn_disc unit4_10 vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.174 as=0.24 pd=1.78 ps=1.4
XMU4_10B unit4_10 vbn_disc base4_10 vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.24 as=0.24 pd=1.4 ps=1.4
XMU4_10C base4_10 vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.24 as=0.174 pd=1.4 ps=1.78
XMS4_10N trim_n code4 drain4_10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMS4_10P trim_p code4_bar drain4_10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMU4_11A drain4_11 vbn_disc unit4_11 vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.174 as=0.24 pd=1.78 ps=1.4
XMU4_11B unit4_11 vbn_disc base4_11 vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.24 as=0.24 pd=1.4 ps=1.4
XMU4_11C base4_11 vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.24 as=0.174 pd=1.4 ps=1.78
XMS4_11N trim_n code4 drain4_11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMS4_11P trim_p code4_bar drain4_11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMU4_12A drain4_12 vbn_disc unit4_12 vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.174 as=0.24 pd=1.78 ps=1.4
XMU4_12B unit4_12 vbn_disc base4_12 vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.24 as=0.24 pd=1.4 ps=1.4
XMU4_12C base4_12 vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.24 as=0.174 pd=1.4 ps=1.78
XMS4_12N trim_n code4 drain4_12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMS4_12P trim_p code4_bar drain4_12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMU4_13A drain4_13 vbn_disc unit4_13 vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.174 as=0.24 pd=1.78 ps=1.4
XMU4_13B unit4_13 vbn_disc base4_13 vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.24 as=0.24 pd=1.4 ps=1.4
XMU4_13C base4_13 vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.24 as=0.174 pd=1.4 ps=1.78
XMS4_13N trim_n code4 drain4_13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMS4_13P trim_p code4_bar drain4_13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMU4_14A drain4_14 vbn_disc unit4_14 vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.174 as=0.24 pd=1.78 ps=1.4
XMU4_14B unit4_14 vbn_disc base4_14 vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.24 as=0.24 pd=1.4 ps=1.4
XMU4_14C base4_14 vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.24 as=0.174 pd=1.4 ps=1.78
XMS4_14N trim_n code4 drain4_14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMS4_14P trim_p code4_bar drain4_14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMU4_15A drain4_15 vbn_disc unit4_15 vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.174 as=0.24 pd=1.78 ps=1.4
XMU4_15B unit4_15 vbn_disc base4_15 vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.24 as=0.24 pd=1.4 ps=1.4
XMU4_15C base4_15 vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.24 as=0.174 pd=1.4 ps=1.78
XMS4_15N trim_n code4 drain4_15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMS4_15P trim_p code4_bar drain4_15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71

* bit 3, 8 units
XMU3_0A drain3_0 vbn_disc unit3_0 vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.174 as=0.24 pd=1.78 ps=1.4
XMU3_0B unit3_0 vbn_disc base3_0 vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.24 as=0.24 pd=1.4 ps=1.4
XMU3_0C base3_0 vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.24 as=0.174 pd=1.4 ps=1.78
XMS3_0N trim_n code3 drain3_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMS3_0P trim_p code3_bar drain3_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMU3_1A drain3_1 vbn_disc unit3_1 vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.174 as=0.24 pd=1.78 ps=1.4
XMU3_1B unit3_1 vbn_disc base3_1 vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.24 as=0.24 pd=1.4 ps=1.4
XMU3_1C base3_1 vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.24 as=0.174 pd=1.4 ps=1.78
XMS3_1N trim_n code3 drain3_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMS3_1P trim_p code3_bar drain3_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMU3_2A drain3_2 vbn_disc unit3_2 vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.174 as=0.24 pd=1.78 ps=1.4
XMU3_2B unit3_2 vbn_disc base3_2 vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.24 as=0.24 pd=1.4 ps=1.4
XMU3_2C base3_2 vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.24 as=0.174 pd=1.4 ps=1.78
XMS3_2N trim_n code3 drain3_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMS3_2P trim_p code3_bar drain3_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMU3_3A drain3_3 vbn_disc unit3_3 vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.174 as=0.24 pd=1.78 ps=1.4
XMU3_3B unit3_3 vbn_disc base3_3 vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.24 as=0.24 pd=1.4 ps=1.4
XMU3_3C base3_3 vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.24 as=0.174 pd=1.4 ps=1.78
XMS3_3N trim_n code3 drain3_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMS3_3P trim_p code3_bar drain3_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMU3_4A drain3_4 vbn_disc unit3_4 vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.174 as=0.24 pd=1.78 ps=1.4
XMU3_4B unit3_4 vbn_disc base3_4 vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.24 as=0.24 pd=1.4 ps=1.4
XMU3_4C base3_4 vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.24 as=0.174 pd=1.4 ps=1.78
XMS3_4N trim_n code3 drain3_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMS3_4P trim_p code3_bar drain3_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMU3_5A drain3_5 vbn_disc unit3_5 vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.174 as=0.24 pd=1.78 ps=1.4
XMU3_5B unit3_5 vbn_disc base3_5 vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.24 as=0.24 pd=1.4 ps=1.4
XMU3_5C base3_5 vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.24 as=0.174 pd=1.4 ps=1.78
XMS3_5N trim_n code3 drain3_5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMS3_5P trim_p code3_bar drain3_5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMU3_6A drain3_6 vbn_disc unit3_6 vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.174 as=0.24 pd=1.78 ps=1.4
XMU3_6B unit3_6 vbn_disc base3_6 vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.24 as=0.24 pd=1.4 ps=1.4
XMU3_6C base3_6 vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.24 as=0.174 pd=1.4 ps=1.78
XMS3_6N trim_n code3 drain3_6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMS3_6P trim_p code3_bar drain3_6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMU3_7A drain3_7 vbn_disc unit3_7 vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.174 as=0.24 pd=1.78 ps=1.4
XMU3_7B unit3_7 vbn_disc base3_7 vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.24 as=0.24 pd=1.4 ps=1.4
XMU3_7C base3_7 vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.24 as=0.174 pd=1.4 ps=1.78
XMS3_7N trim_n code3 drain3_7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMS3_7P trim_p code3_bar drain3_7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71

* bit 2, 4 units
XMU2_0A drain2_0 vbn_disc unit2_0 vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.174 as=0.24 pd=1.78 ps=1.4
XMU2_0B unit2_0 vbn_disc base2_0 vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.24 as=0.24 pd=1.4 ps=1.4
XMU2_0C base2_0 vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.24 as=0.174 pd=1.4 ps=1.78
XMS2_0N trim_n code2 drain2_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMS2_0P trim_p code2_bar drain2_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMU2_1A drain2_1 vbn_disc unit2_1 vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.174 as=0.24 pd=1.78 ps=1.4
XMU2_1B unit2_1 vbn_disc base2_1 vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.24 as=0.24 pd=1.4 ps=1.4
XMU2_1C base2_1 vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.24 as=0.174 pd=1.4 ps=1.78
XMS2_1N trim_n code2 drain2_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMS2_1P trim_p code2_bar drain2_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMU2_2A drain2_2 vbn_disc unit2_2 vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.174 as=0.24 pd=1.78 ps=1.4
XMU2_2B unit2_2 vbn_disc base2_2 vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.24 as=0.24 pd=1.4 ps=1.4
XMU2_2C base2_2 vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.24 as=0.174 pd=1.4 ps=1.78
XMS2_2N trim_n code2 drain2_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMS2_2P trim_p code2_bar drain2_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMU2_3A drain2_3 vbn_disc unit2_3 vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.174 as=0.24 pd=1.78 ps=1.4
XMU2_3B unit2_3 vbn_disc base2_3 vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.24 as=0.24 pd=1.4 ps=1.4
XMU2_3C base2_3 vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.24 as=0.174 pd=1.4 ps=1.78
XMS2_3N trim_n code2 drain2_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMS2_3P trim_p code2_bar drain2_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71

* bit 1, 2 units
XMU1_0A drain1_0 vbn_disc unit1_0 vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.174 as=0.24 pd=1.78 ps=1.4
XMU1_0B unit1_0 vbn_disc base1_0 vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.24 as=0.24 pd=1.4 ps=1.4
XMU1_0C base1_0 vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.24 as=0.174 pd=1.4 ps=1.78
XMS1_0N trim_n code1 drain1_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMS1_0P trim_p code1_bar drain1_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMU1_1A drain1_1 vbn_disc unit1_1 vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.174 as=0.24 pd=1.78 ps=1.4
XMU1_1B unit1_1 vbn_disc base1_1 vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.24 as=0.24 pd=1.4 ps=1.4
XMU1_1C base1_1 vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.24 as=0.174 pd=1.4 ps=1.78
XMS1_1N trim_n code1 drain1_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMS1_1P trim_p code1_bar drain1_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71

* bit 0, 1 unit
XMU0_0A drain0_0 vbn_disc unit0_0 vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.174 as=0.24 pd=1.78 ps=1.4
XMU0_0B unit0_0 vbn_disc base0_0 vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.24 as=0.24 pd=1.4 ps=1.4
XMU0_0C base0_0 vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.24 as=0.174 pd=1.4 ps=1.78
XMS0_0N trim_n code0 drain0_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMS0_0P trim_p code0_bar drain0_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71

* dummy stripes at both ends and beside bit 0, under the same gate plates, every segment on vss
XMD0A vss vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.174 as=0.24 pd=1.78 ps=1.4
XMD0B vss vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.24 as=0.24 pd=1.4 ps=1.4
XMD0C vss vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.24 as=0.174 pd=1.4 ps=1.78
XMD1A vss vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.174 as=0.24 pd=1.78 ps=1.4
XMD1B vss vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.24 as=0.24 pd=1.4 ps=1.4
XMD1C vss vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.24 as=0.174 pd=1.4 ps=1.78
XMD2A vss vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.174 as=0.24 pd=1.78 ps=1.4
XMD2B vss vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.24 as=0.24 pd=1.4 ps=1.4
XMD2C vss vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=0.6 l={unit_length} ad=0.24 as=0.174 pd=1.4 ps=1.78
.ends
