# Repeats above 5 wrapped the vote

`repeats` is a 3-bit port, but the controller's slot count within a bit is 5 bits and its vote is compared in 7 bits. With repeats 6 the last slot of a bit was never reached by `~(5'b11111 << 6)`, which is 31 like repeats 5, while the threshold `1 << 6` needed more than 64 fires in 32 slots, so every bit was dropped and the search ended on code 0. With repeats 7 the threshold `7'd1 << 7` wrapped to 0 and a single fire in 32 kept a bit. The bench had tried 0 to 5 only.

The controller now samples `repeats` as 5 when it is 6 or 7, so those values give 32 injections a bit and a strict majority (17 or more). The logic bench searches a pixel that fires up to code 20 with repeats 6, and votes of 1, 16 and 17 in 32 with repeats 7, and its noisy pixels cover every value from 0 to 7. The unchanged controller fails the repeats 6 case on its first bit.
