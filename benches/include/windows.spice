* decision windows
* Every corner of this idle waveform is a time-step breakpoint, so the transient resolves the rise
* and the peak from 1.0 us to 1.4 us of every 10 us slot in steps of 20 ns. With only the 100 ns
* maximum step the tune and the threshold searches disagreed by about 70 e- at tt.
Vwindow window 0 PWL(0 0 1u 0 1.02u 1 1.04u 0 1.06u 1 1.08u 0 1.10u 1 1.12u 0 1.14u 1 1.16u 0 1.18u 1 1.20u 0
+ 1.22u 1 1.24u 0 1.26u 1 1.28u 0 1.30u 1 1.32u 0 1.34u 1 1.36u 0 1.38u 1 1.40u 0 10u 0) r=0
Rwindow window 0 1meg
