# Channel bench on a tie at mid code

With the controller's RTL in the channel bench, its search and the control-code search on the same nominal channel first found codes 16 and 15 at tt, ss_cold and fs_hot (`signoff sim signoff/duitra.toml channel`, extracted). The global tune puts the nominal channel's mid-code threshold within a few electrons of 2000 e-, so the code-16 slot of each search decided on the tie, and the residue of the slots before it (the hit train's 5x charge ahead of the second search) tipped it either way: hit reached 0.25 V in one search and 1.68 V in the other at fs_hot. The bench now tunes the nominal channel with 1966 e-, half of the smallest LSB (68 e- at ff_hot) under 2000 e-, so 2000 e- through Cinj fires at code 16 and not at 17 with margin, and both searches must find code 16 at every corner.
