* decision windows
* Every corner of this idle waveform is a time-step breakpoint, so the transient resolves the rise
* and the peak from 1.0 us to 1.6 us of every 10 us slot in steps of at most 40 ns. The peak of out
* comes 0.30 to 0.35 us after the charge. With only the 100 ns maximum step the tune and the
* threshold searches disagreed by about 70 e- at tt.
Vwindow window 0 PWL(0 0 1u 0 1.04u 1 1.08u 0 1.12u 1 1.16u 0 1.20u 1 1.24u 0 1.28u 1 1.32u 0 1.36u 1 1.40u 0
+ 1.44u 1 1.48u 0 1.52u 1 1.56u 0 1.60u 1 1.64u 0 10u 0) r=0
Rwindow window 0 1meg
