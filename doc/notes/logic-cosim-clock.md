# Controller clock in d_cosim

In a scratch ngspice deck (the controller through d_cosim and Icarus, a behavioural hit_q, bridges with 1 ns edges) a 50 MHz PULSE clock with 1 ns edges, fed through adc_bridge, cost 55,000 analog time points for a 52 us run with one 50 us search (2.0 s with almost no analog circuit). Every corner of the pulse is a breakpoint, and ngspice restarts with a 0.1 ns step after each, so a clock period takes about 22 points. The same search with the clock made by a d_osc and gated by a d_and on the digital side took 585 points (0.16 s), because digital events that reach no dac_bridge make no analog time points. A d_cosim delay of 10 ps gave a warning of an output scheduled with impossible delay at the first step, and 100 ps or 1 ns removed it. With in_low = 0.6 V and in_high = 1.2 V on the clock's adc_bridge, the clock crossed X on every edge, the controller counted extra rising edges, and the search ended after 46.5 us instead of 50 us, so each adc_bridge has one threshold at half supply.
