* hit latch
.subckt hitlatch hit clear hit_q vddd vss
XMB4 hit_q clear vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends
