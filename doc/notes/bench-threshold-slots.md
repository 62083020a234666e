# Threshold searches in slots of one transient

The first trim bench found each threshold with a fresh transient per bisection step. Every transient began with an operating point that needed dynamic gmin stepping, about 0.45 s of the 0.75 s that a step took at tt, and a trim run with its 40-odd steps took 25 s alone and 33 s with eight runs side by side on this host. The tune, the searches and their check now run in 10 us slots of one transient that stops at every slot boundary, sets the next charge, code or vth, and resumes. Each slot's charge is given back 1.5 us after it, so the next slot starts from the baseline (10 us after a 2000 e- pulse and its return, `out` sits within 0.02 mV of the baseline at tt).

Three things went wrong on the way.
- The first slots altered the sensor's current pulse while the transient was stopped. An altered pulse loses its time-step breakpoints, so the solver stepped across its 0.2 ns edges and the charge followed the step sequence: at ss_cold a nominal 1300 e- peaked 35.7 mV, where a fresh 2000 e- peaked 33.7 mV, and the thresholds of one sample came out about 35% low. Even an unaltered periodic pulse had its rising edge stepped over in three of nine slots of one search, which gave 5% too much charge.
- With only the 100 ns maximum step, the rise and peak of `out` were resolved coarsely, and the tune and the threshold searches on the same mismatch-free channel disagreed by about 70 e- at tt.
- A threshold within a few electrons of 2000 e- was decided either way by slots with different histories, so the recheck of the searched code failed in one to three of 30 samples at each corner.

The charge is now drawn out of `in` through the last 1 fF of the diode's 300 fF by a 2 ns ramp of a voltage whose level sets the charge, so the capacitor delivers exactly its charge whatever the time steps. An idle source with corners every 20 ns from 1.0 us to 1.4 us of every slot forces fine steps over the rise and peak. The recheck fires 2010 e- at the searched code and 1990 e- at the next code up, which still fails any search that lands a code off. A search run takes about 30 s alone at tt with the three blocks extracted (`signoff sim signoff/duitra.toml trim --corner tt --samples 0`), most of it in the 44 slots.
