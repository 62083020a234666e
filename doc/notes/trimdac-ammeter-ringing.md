# Trim DAC step bench reads ringing instead of current

The first version of `benches/trimdac_steps.sp` sampled the ammeter currents on trim_p and trim_n once near the end of each code, with ngspice's default trapezoidal integration. On the extracted trimdac at tt it reported a smallest step of -7.07 LSB, a largest of 9.07 LSB and a total current that moved by 10.5 LSB across the codes (`signoff sim signoff/trimdac.toml steps --corner tt`), while every bit node sat within 0.2 mV of its trim voltage.

Trapezoidal integration leaves a point-to-point oscillation on the current of an ideal source that holds a capacitive node, and samples taken 25 steps apart caught it with alternating sign. The deck now sets `method=gear` and averages each current over the last 45% of its code. The same run then gives a smallest step of 0.993 LSB, a largest of 1.007 LSB and a total spread of 0.029 LSB.
