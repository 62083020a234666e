# Trim bench run time

The trim bench is 120 runs, and each run holds the global tune and every threshold search in 10 us slots of one transient. With the three blocks extracted and eight runs side by side, a run took about 26 s, most of it in device evaluation (about 10 s of matrix load in 17,000 iterations of an isolated run at fs_hot, and 5.6 s to build the extracted circuit three times). Each slot took about 190 time points, and more than half of them fell in the 20 breakpoints of the decision windows, because ngspice restarts with a step of a tenth of the gap after each breakpoint.

The windows now have a breakpoint every 40 ns from 1.0 to 1.6 us, and the searches take fewer steps where their figure needs less resolution: the tune 5 steps over 15 mV, the mid-code threshold 5 steps over 3200 e-, the threshold at code 31 5 steps over 1600 e-, and the threshold after trim 4 steps over the 220 e- under 2000 e- where the search leaves it. The half range is taken from codes 16 and 31 alone, because a channel whose threshold at code 0 lies under about 100 e- fires at rest there (22 of the 60 samples at fs_hot and ff_hot), and the DAC's steps are equal. A bisection whose every step goes the same way ends with an error, so a trip outside a range can't pass as a figure. The maximum step is 400 ns: on the 30 samples at fs_hot it gave the same untrimmed thresholds and coverage as 250 ns and a trimmed sigma of 35.3 e- against 35.5 e-, 7% faster (`signoff sim signoff/duitra.toml trim --corner fs_hot --samples 30`). A run is 27 slots instead of 44.
