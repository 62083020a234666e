# Injection capacitor at the MIM minimum

Cinj is one sky130_fd_pr__cap_mim_m3_1 of 1 x 1 um, the smallest that capm.1 allows (1.0 um width). The model adds its edge term to both sides, so the capacitor is 2.65 fF at tt, 3.46 fF with the high cap corner (ss_cold) and 1.98 fF with the low one (ff_hot), as the injection bench measured them (charge per volt of step, schematic).

Five times the 2000-electron threshold (1.6 fC) then needs a step of 0.61 V at tt, 0.46 V at ss_cold and 0.81 V at ff_hot, inside the 1.2 V that vinj_hi up to 1.6 V and vinj_lo down to 0.4 V allow. A single 2000-electron charge needs only 0.121 V at tt, 0.093 V at ss_cold and 0.162 V at ff_hot, below the 0.15 V that was wanted to keep step errors small. No smaller MIM capacitor can be drawn, and two in series would leave a floating middle plate, so this is left as it is. A 1 mV error on the bench's step is then 0.8 % of the threshold charge at tt and 1.1 % at ss_cold.
