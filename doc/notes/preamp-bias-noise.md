# Preamp noise from the bias gates

The first noise run of the preamplifier with the bias block (deck noise_tt.sp, tt, schematic) gave 391 e-, and 93% of the output noise came from the reference mirror that sets vbp_src. The folding source copies the 0.25 uA bias unit 34 times, so the current noise of that unit and of its nmos mirror reaches the folded node 34 times larger in amplitude than it leaves the bias block. The same happened, more weakly, through vbn_snk and the cascode gates, whose noise couples into the folded node through its capacitance.

The fix is a low-pass filter on each gate line inside the bias block: six long nmos devices in series with their gates on vdda (about 0.3 MOhm each) and a 2 pF MIM capacitor on vbp_src, the same on vbn_snk with 1 pF, and a MIM capacitor on each cascode gate. The bias devices then add 17 e- (N1) and less at tt, and the total fell to 121 e- in the final run.
