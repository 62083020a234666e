* injection
.subckt injection inj vinj_hi vinj_lo in vddd vss

* injection capacitor
* Top plate c0 (capm) sits on in and bottom plate c1 (met3) on the switched plate, so the
* bottom plate's substrate capacitance loads the bench sources, never the input.
* 1 x 1 um is the capm.1 minimum, 2.65 fF at tt
XCINJ in plate sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* inj inverter
* minimum logic devices, PMOS twice as wide
XM1 inj_b inj vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2 inj_b inj vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* low-side enable, nor of inj_b and on_hi_d
* Each enable waits for the other switch's delayed enable to fall, so the plate is
* released by one gate before the other closes (break before make).
XM3 on_lo inj_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4 on_lo on_hi_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM5 lo_stack inj_b vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM6 on_lo on_hi_d lo_stack vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* high-side enable, nor of inj and on_lo_d
XM7 on_hi inj vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM8 on_hi on_lo_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM9 hi_stack inj vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM10 on_hi on_lo_d hi_stack vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* low-side enable buffers
XM11 on_lo_b on_lo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM12 on_lo_b on_lo vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM13 on_lo_d on_lo_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM14 on_lo_d on_lo_b vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* high-side enable buffers
XM15 on_hi_b on_hi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM16 on_hi_b on_hi vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM17 on_hi_d on_hi_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM18 on_hi_d on_hi_b vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* high-side transmission gate
* Near 0.9 V both devices are close to threshold at ss and 1.7 V, so the gates are wider than
* logic to settle the plate within a few nanoseconds. Their channel charge goes to the bench sources.
* 0.6 V step, 10 to 90 % in 575 ps at ss_cold
XM19 plate on_hi vinj_hi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM20 plate on_hi_b vinj_hi vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* low-side transmission gate
XM21 plate on_lo vinj_lo vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM22 plate on_lo_b vinj_lo vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends
