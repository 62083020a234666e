# Bias nmos cascode gate filter

vbn_cas was first filtered like the other gates, through an nfet with its gate on vdda. vbn_cas sits near 1.25 V, so that device had only 0.5 V of gate drive and ran in weak inversion with a resistance of tens of GOhm at ss_cold. Picoampere leakage then dropped 155 mV across it (deck op_ss_cold.sp, schematic), so the cascode gate depended on leakage. The series device was removed. The 0.45 pF capacitor on vbn_cas, against the 0.8 MOhm of the two stacked diodes, filters enough, and the nmos cascode devices are not among the twenty largest noise sources.
