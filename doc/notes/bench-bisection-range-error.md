# Bisection at the end of its range

A threshold search that ends at an end of its range has not found the trip, so the charge searches now stop the run with an ngspice error there. The first version did the same for the global tune's vth search, and the planted injection fault then went uncaught: with the switch enables swapped, the tune saw no peak, its vth search ended at the low end, the hits run gave no value, and signoff found no row that went from pass to fail (`signoff run signoff/duitra.toml`, faults). The vth search now only prints the end it reached, so a faulted channel still reaches the hits bench's own decisions and fails there.

The first check flagged a result within a fiftieth of the span of an end, which a four-step search can't reach (its lowest result is a thirty-second of the span above the low end), so the trim bench's code-0 search passed a trip that lay under its range. The check is now span/2^steps, which only a search whose every step went the same way reaches.
