# Mirror load too long for the upper common mode

A pfet_01v8 w=3 l=6 mirror load was first chosen for its low gm/ID (7.4 /V) and small referred offset. Its source-gate voltage of 1.32 V at ss_cold put trim_p at 0.38 V (`op_ss_cold.sp`, schematic). With the pair sources at 0.85 V minus 0.43 V, an input common mode above about 0.7 V would have left the input pair with no drain voltage, while the inputs must work up to 0.85 V.

The load is now w=16 l=4, with 64 um2 of gate against 18 um2 before. Its source-gate voltage at ss_cold is 1.16 V, trim_p sits at 0.54 V, and with both inputs at 0.85 V the pair keeps 0.15 V of drain voltage, 0.11 V above saturation (`op_ss_cold_cm085.sp`, schematic). The load runs at a gm/ID of 16 /V instead of 7.4 /V, so its offset referred to the input is about 0.7 mV.
