# Slow first-stage output with a wide pair

The first sizing used an 80/1 input pair and a w=6.6 l=2 gain device matched in W/L to an 8/2 mirror. For the 1 fC-like input the delay from the threshold crossing to hit at half supply was 120 ns at ff_hot (`tran_vA_ff_hot_1fc.sp`, schematic), over the 100 ns allowed. The first-stage output must climb about 0.6 V from its idle level before the gain device turns off, and the drain junction and overlap of the wide pair together with the large gain gate loaded that node.

The pair is now 40/1 in two fingers, so its drains share one diffusion, and the gain device is w=0.74 l=1. With the final 16/4 mirror the 1 fC delay is 60 ns at tt, 57 ns at ss_cold and 65 ns at ff_hot (`tran_fin_*_1fc.sp`, schematic). The narrower pair keeps 0.135 V on the tail at ss_cold with both inputs at 0.58 V, 0.067 V above saturation.
