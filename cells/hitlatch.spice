* hit latch
.subckt hitlatch hit clear hit_q vddd vss

* clear inverter
* clear is asserted high and the flip-flop resets on a low RESET_B.
XCLEAR clear vss vss vddd vddd reset_b sky130_fd_sc_hd__inv_1

* hit flip-flop
* D is tied high, so the rising edge of hit sets hit_q until clear.
XFLOP hit vddd reset_b vss vss vddd vddd hit_q sky130_fd_sc_hd__dfrtp_1

.ends
