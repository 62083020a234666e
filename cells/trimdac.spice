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
* Each unit is two 1.12/20 devices in series on the reference gate, 18.7 nA at tt, gm/ID 21 /V at
* 0.017 uA/um (table, L 20), with 45 um2 of gate for a 1 % current match. The width trades the
* half range, which must hold three sigma of the untrimmed spread, against the LSB, whose
* quantization is most of the trimmed dispersion (see the notes). The two devices share
* the unit's middle diffusion strip, so each carries half of it.
* Every unit switches at its own drain, so trim_p and trim_n see the same wiring at every code.
* One switch pair per bit would need a drain wire across the array, whose capacitance moves between
* trim_n and trim_p with the code and bends the threshold steps by up to one LSB.
* A set bit sends its units to trim_n, the mirror output, so a higher code raises the threshold.
* Minimum-length switches keep the channel charge that an on switch adds to trim_n small, because
* trim_n's capacitance sets how fast the discriminator decides. An off switch's gate sits at least
* 0.2 V under both its ends, so it leaks under 1 pA at ff_hot.

* bit 4, 16 units
XMU4_0A drain4_0 vbn_disc unit4_0 vss sky130_fd_pr__nfet_01v8 w=1.12 l=20 ad=0.3248 as=0.1624 pd=2.82 ps=1.41
XMU4_0B unit4_0 vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=20 ad=0.1624 as=0.3248 pd=1.41 ps=2.82
XMS4_0N trim_n code4 drain4_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMS4_0P trim_p code4_bar drain4_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMU4_1A drain4_1 vbn_disc unit4_1 vss sky130_fd_pr__nfet_01v8 w=1.12 l=20 ad=0.3248 as=0.1624 pd=2.82 ps=1.41
XMU4_1B unit4_1 vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=20 ad=0.1624 as=0.3248 pd=1.41 ps=2.82
XMS4_1N trim_n code4 drain4_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMS4_1P trim_p code4_bar drain4_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMU4_2A drain4_2 vbn_disc unit4_2 vss sky130_fd_pr__nfet_01v8 w=1.12 l=20 ad=0.3248 as=0.1624 pd=2.82 ps=1.41
XMU4_2B unit4_2 vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=20 ad=0.1624 as=0.3248 pd=1.41 ps=2.82
XMS4_2N trim_n code4 drain4_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMS4_2P trim_p code4_bar drain4_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMU4_3A drain4_3 vbn_disc unit4_3 vss sky130_fd_pr__nfet_01v8 w=1.12 l=20 ad=0.3248 as=0.1624 pd=2.82 ps=1.41
XMU4_3B unit4_3 vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=20 ad=0.1624 as=0.3248 pd=1.41 ps=2.82
XMS4_3N trim_n code4 drain4_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMS4_3P trim_p code4_bar drain4_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMU4_4A drain4_4 vbn_disc unit4_4 vss sky130_fd_pr__nfet_01v8 w=1.12 l=20 ad=0.3248 as=0.1624 pd=2.82 ps=1.41
XMU4_4B unit4_4 vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=20 ad=0.1624 as=0.3248 pd=1.41 ps=2.82
XMS4_4N trim_n code4 drain4_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMS4_4P trim_p code4_bar drain4_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMU4_5A drain4_5 vbn_disc unit4_5 vss sky130_fd_pr__nfet_01v8 w=1.12 l=20 ad=0.3248 as=0.1624 pd=2.82 ps=1.41
XMU4_5B unit4_5 vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=20 ad=0.1624 as=0.3248 pd=1.41 ps=2.82
XMS4_5N trim_n code4 drain4_5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMS4_5P trim_p code4_bar drain4_5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMU4_6A drain4_6 vbn_disc unit4_6 vss sky130_fd_pr__nfet_01v8 w=1.12 l=20 ad=0.3248 as=0.1624 pd=2.82 ps=1.41
XMU4_6B unit4_6 vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=20 ad=0.1624 as=0.3248 pd=1.41 ps=2.82
XMS4_6N trim_n code4 drain4_6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMS4_6P trim_p code4_bar drain4_6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMU4_7A drain4_7 vbn_disc unit4_7 vss sky130_fd_pr__nfet_01v8 w=1.12 l=20 ad=0.3248 as=0.1624 pd=2.82 ps=1.41
XMU4_7B unit4_7 vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=20 ad=0.1624 as=0.3248 pd=1.41 ps=2.82
XMS4_7N trim_n code4 drain4_7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMS4_7P trim_p code4_bar drain4_7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMU4_8A drain4_8 vbn_disc unit4_8 vss sky130_fd_pr__nfet_01v8 w=1.12 l=20 ad=0.3248 as=0.1624 pd=2.82 ps=1.41
XMU4_8B unit4_8 vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=20 ad=0.1624 as=0.3248 pd=1.41 ps=2.82
XMS4_8N trim_n code4 drain4_8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMS4_8P trim_p code4_bar drain4_8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMU4_9A drain4_9 vbn_disc unit4_9 vss sky130_fd_pr__nfet_01v8 w=1.12 l=20 ad=0.3248 as=0.1624 pd=2.82 ps=1.41
XMU4_9B unit4_9 vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=20 ad=0.1624 as=0.3248 pd=1.41 ps=2.82
XMS4_9N trim_n code4 drain4_9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMS4_9P trim_p code4_bar drain4_9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMU4_10A drain4_10 vbn_disc unit4_10 vss sky130_fd_pr__nfet_01v8 w=1.12 l=20 ad=0.3248 as=0.1624 pd=2.82 ps=1.41
XMU4_10B unit4_10 vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=20 ad=0.1624 as=0.3248 pd=1.41 ps=2.82
XMS4_10N trim_n code4 drain4_10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMS4_10P trim_p code4_bar drain4_10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMU4_11A drain4_11 vbn_disc unit4_11 vss sky130_fd_pr__nfet_01v8 w=1.12 l=20 ad=0.3248 as=0.1624 pd=2.82 ps=1.41
XMU4_11B unit4_11 vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=20 ad=0.1624 as=0.3248 pd=1.41 ps=2.82
XMS4_11N trim_n code4 drain4_11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMS4_11P trim_p code4_bar drain4_11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMU4_12A drain4_12 vbn_disc unit4_12 vss sky130_fd_pr__nfet_01v8 w=1.12 l=20 ad=0.3248 as=0.1624 pd=2.82 ps=1.41
XMU4_12B unit4_12 vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=20 ad=0.1624 as=0.3248 pd=1.41 ps=2.82
XMS4_12N trim_n code4 drain4_12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMS4_12P trim_p code4_bar drain4_12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMU4_13A drain4_13 vbn_disc unit4_13 vss sky130_fd_pr__nfet_01v8 w=1.12 l=20 ad=0.3248 as=0.1624 pd=2.82 ps=1.41
XMU4_13B unit4_13 vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=20 ad=0.1624 as=0.3248 pd=1.41 ps=2.82
XMS4_13N trim_n code4 drain4_13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMS4_13P trim_p code4_bar drain4_13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMU4_14A drain4_14 vbn_disc unit4_14 vss sky130_fd_pr__nfet_01v8 w=1.12 l=20 ad=0.3248 as=0.1624 pd=2.82 ps=1.41
XMU4_14B unit4_14 vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=20 ad=0.1624 as=0.3248 pd=1.41 ps=2.82
XMS4_14N trim_n code4 drain4_14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMS4_14P trim_p code4_bar drain4_14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMU4_15A drain4_15 vbn_disc unit4_15 vss sky130_fd_pr__nfet_01v8 w=1.12 l=20 ad=0.3248 as=0.1624 pd=2.82 ps=1.41
XMU4_15B unit4_15 vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=20 ad=0.1624 as=0.3248 pd=1.41 ps=2.82
XMS4_15N trim_n code4 drain4_15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMS4_15P trim_p code4_bar drain4_15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71

* bit 3, 8 units
XMU3_0A drain3_0 vbn_disc unit3_0 vss sky130_fd_pr__nfet_01v8 w=1.12 l=20 ad=0.3248 as=0.1624 pd=2.82 ps=1.41
XMU3_0B unit3_0 vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=20 ad=0.1624 as=0.3248 pd=1.41 ps=2.82
XMS3_0N trim_n code3 drain3_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMS3_0P trim_p code3_bar drain3_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMU3_1A drain3_1 vbn_disc unit3_1 vss sky130_fd_pr__nfet_01v8 w=1.12 l=20 ad=0.3248 as=0.1624 pd=2.82 ps=1.41
XMU3_1B unit3_1 vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=20 ad=0.1624 as=0.3248 pd=1.41 ps=2.82
XMS3_1N trim_n code3 drain3_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMS3_1P trim_p code3_bar drain3_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMU3_2A drain3_2 vbn_disc unit3_2 vss sky130_fd_pr__nfet_01v8 w=1.12 l=20 ad=0.3248 as=0.1624 pd=2.82 ps=1.41
XMU3_2B unit3_2 vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=20 ad=0.1624 as=0.3248 pd=1.41 ps=2.82
XMS3_2N trim_n code3 drain3_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMS3_2P trim_p code3_bar drain3_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMU3_3A drain3_3 vbn_disc unit3_3 vss sky130_fd_pr__nfet_01v8 w=1.12 l=20 ad=0.3248 as=0.1624 pd=2.82 ps=1.41
XMU3_3B unit3_3 vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=20 ad=0.1624 as=0.3248 pd=1.41 ps=2.82
XMS3_3N trim_n code3 drain3_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMS3_3P trim_p code3_bar drain3_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMU3_4A drain3_4 vbn_disc unit3_4 vss sky130_fd_pr__nfet_01v8 w=1.12 l=20 ad=0.3248 as=0.1624 pd=2.82 ps=1.41
XMU3_4B unit3_4 vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=20 ad=0.1624 as=0.3248 pd=1.41 ps=2.82
XMS3_4N trim_n code3 drain3_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMS3_4P trim_p code3_bar drain3_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMU3_5A drain3_5 vbn_disc unit3_5 vss sky130_fd_pr__nfet_01v8 w=1.12 l=20 ad=0.3248 as=0.1624 pd=2.82 ps=1.41
XMU3_5B unit3_5 vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=20 ad=0.1624 as=0.3248 pd=1.41 ps=2.82
XMS3_5N trim_n code3 drain3_5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMS3_5P trim_p code3_bar drain3_5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMU3_6A drain3_6 vbn_disc unit3_6 vss sky130_fd_pr__nfet_01v8 w=1.12 l=20 ad=0.3248 as=0.1624 pd=2.82 ps=1.41
XMU3_6B unit3_6 vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=20 ad=0.1624 as=0.3248 pd=1.41 ps=2.82
XMS3_6N trim_n code3 drain3_6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMS3_6P trim_p code3_bar drain3_6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMU3_7A drain3_7 vbn_disc unit3_7 vss sky130_fd_pr__nfet_01v8 w=1.12 l=20 ad=0.3248 as=0.1624 pd=2.82 ps=1.41
XMU3_7B unit3_7 vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=20 ad=0.1624 as=0.3248 pd=1.41 ps=2.82
XMS3_7N trim_n code3 drain3_7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMS3_7P trim_p code3_bar drain3_7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71

* bit 2, 4 units
XMU2_0A drain2_0 vbn_disc unit2_0 vss sky130_fd_pr__nfet_01v8 w=1.12 l=20 ad=0.3248 as=0.1624 pd=2.82 ps=1.41
XMU2_0B unit2_0 vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=20 ad=0.1624 as=0.3248 pd=1.41 ps=2.82
XMS2_0N trim_n code2 drain2_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMS2_0P trim_p code2_bar drain2_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMU2_1A drain2_1 vbn_disc unit2_1 vss sky130_fd_pr__nfet_01v8 w=1.12 l=20 ad=0.3248 as=0.1624 pd=2.82 ps=1.41
XMU2_1B unit2_1 vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=20 ad=0.1624 as=0.3248 pd=1.41 ps=2.82
XMS2_1N trim_n code2 drain2_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMS2_1P trim_p code2_bar drain2_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMU2_2A drain2_2 vbn_disc unit2_2 vss sky130_fd_pr__nfet_01v8 w=1.12 l=20 ad=0.3248 as=0.1624 pd=2.82 ps=1.41
XMU2_2B unit2_2 vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=20 ad=0.1624 as=0.3248 pd=1.41 ps=2.82
XMS2_2N trim_n code2 drain2_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMS2_2P trim_p code2_bar drain2_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMU2_3A drain2_3 vbn_disc unit2_3 vss sky130_fd_pr__nfet_01v8 w=1.12 l=20 ad=0.3248 as=0.1624 pd=2.82 ps=1.41
XMU2_3B unit2_3 vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=20 ad=0.1624 as=0.3248 pd=1.41 ps=2.82
XMS2_3N trim_n code2 drain2_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMS2_3P trim_p code2_bar drain2_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71

* bit 1, 2 units
XMU1_0A drain1_0 vbn_disc unit1_0 vss sky130_fd_pr__nfet_01v8 w=1.12 l=20 ad=0.3248 as=0.1624 pd=2.82 ps=1.41
XMU1_0B unit1_0 vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=20 ad=0.1624 as=0.3248 pd=1.41 ps=2.82
XMS1_0N trim_n code1 drain1_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMS1_0P trim_p code1_bar drain1_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMU1_1A drain1_1 vbn_disc unit1_1 vss sky130_fd_pr__nfet_01v8 w=1.12 l=20 ad=0.3248 as=0.1624 pd=2.82 ps=1.41
XMU1_1B unit1_1 vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=20 ad=0.1624 as=0.3248 pd=1.41 ps=2.82
XMS1_1N trim_n code1 drain1_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMS1_1P trim_p code1_bar drain1_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71

* bit 0, 1 unit
XMU0_0A drain0_0 vbn_disc unit0_0 vss sky130_fd_pr__nfet_01v8 w=1.12 l=20 ad=0.3248 as=0.1624 pd=2.82 ps=1.41
XMU0_0B unit0_0 vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=20 ad=0.1624 as=0.3248 pd=1.41 ps=2.82
XMS0_0N trim_n code0 drain0_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XMS0_0P trim_p code0_bar drain0_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
.ends
