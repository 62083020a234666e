# Start-up bench held in by the shot-noise resistor

The first start-up run at tt (schematic) left out at 1.31 V for the whole 1.1 ms, with in at 0.28 V. The leakage shot noise was then modelled in the common bench frame by a 514 MOhm resistor from in to a 1 F capacitor. An operating point charges that capacitor to the voltage of in, but a start-up from zero begins with it empty, so the resistor drew about 0.5 nA out of in for the whole run, half of the Krummenacher current, and the loop could not pull in up.

The resistor and its capacitor now sit only in the noise bench, where only `.noise` uses them. The start-up bench then settles in 165 us at tt.
