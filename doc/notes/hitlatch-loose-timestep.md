# Hit latch loses its state in simulation

In the hits bench at tt (schematic, `tran 2n 50u 0 20n`, ngspice's default trapezoidal integration) the discriminator fired on 1.25 and 2 times threshold, but hit_q stayed low. The slave took the new state for about a nanosecond, then the master flipped back while the clock was high, and the trapezoidal rule rang on the internal nodes from step to step. The result moved with the largest step (pass at 2 ns, fail at 5, 10 and 20 ns, and one case failing at 1 ns).

With Gear integration and `trtol=1` the hits bench passed, but the trim bench at tt (seed 2) still lost a latched hit 380 ns after it was set, with the clock high and steady: within one 1.2 ns step the master node went from 0 to 1.67 V. The kit's netlist of sky130_fd_sc_hd__dfrtp_1 has no junction areas and no wiring capacitance, so the latch nodes carry only gate capacitance and the floating node of the master's pull-up stack is free to move. A Newton step then lands in the latch's other stable state. That sample searched code 7 instead of 12 and trimmed to 1648 e- instead of 1997 e-.

Every bench now runs with `method=gear trtol=1 cshunt=1e-16`, which puts 0.1 fF from every node to ground. Seed 2 then searches code 12 with 0.1 fF and with 0.5 fF alike, and the sensor bisection, which holds no latched state, gives the same untrimmed threshold to the last digit. A netlist of the flip-flop extracted from the kit's layout would carry its real capacitance, but signoff supplies the plain netlist for kit cells inside a project cell.

These options did not cure it on other mismatch draws, and the flip-flop was replaced by a latch of the channel's own (see hitlatch-own-latch.md).
