* channel bench fixture
.param vref_v=0.56 vth_v=0.64 ileak=100p
.param vinj_hi_v=1.3 vinj_lo_v=1.3

* Test charges are set from the 1 x 1 um injection capacitor of the corner without its mismatch,
* as a chip's calibration knows it.
.csparam cinj_nominal={sw_cap_mim_ca*(1 + sw_cap_mim_dw*1e6)*(1 + sw_cap_mim_dw*1e6)}

* mismatch switch of the header, restored after the global tune
.csparam mm_header={MC_MM_SWITCH}

* supplies
Vdda vdda 0 PWL(0 {vdd})
Vddd vddd 0 PWL(0 {vdd})
Vss vss 0 0

* references through their source impedance
Vvref vref_source 0 PWL(0 {vref_v})
Rvref vref_source vref 10k
Cvref vref 0 1p
Vvth vth_source 0 PWL(0 {vth_v})
Rvth vth_source vth 10k
Cvth vth 0 1p
Iref vdda iref PWL(0 1u)

* injection levels
Vinj_hi vinj_hi_source 0 PWL(0 {vinj_hi_v})
Rinj_hi vinj_hi_source vinj_hi 1k
Cinj_hi vinj_hi 0 1p
Vinj_lo vinj_lo_source 0 PWL(0 {vinj_lo_v})
Rinj_lo vinj_lo_source vinj_lo 1k
Cinj_lo vinj_lo 0 1p

* sensor: diode capacitance, leakage and signal drawn out of in
* The last femtofarad of the 300 fF is Csignal below.
Cdiode in 0 299f
Ileak in 0 {ileak}
Isignal in 0 PULSE(0 0 100n 0.2n 0.2n 1.8n 1) AC 1

* Threshold searches run in 10 us slots. Each slot's charge in electrons is the level on
* charge_level, drawn out of in through 1 fF of the diode's capacitance by a 2 ns ramp at 1 us, and
* given back by the opposite ramp at 2.5 us, so the next slot starts from the baseline. A capacitor
* delivers its charge whatever the time steps, while a current pulse whose edges the solver steps
* over does not.
Vcharge_level charge_level 0 0
Vcharge_shape charge_shape 0 PULSE(0 1 1u 2n 2n 1.498u 10u)
Bcharge charge_drive 0 V = -v(charge_level)*1.602176634e-19/1e-15*v(charge_shape)
Csignal charge_drive in 1f

* controller outputs through the driver's resistance
Rcode4 code4_source code4 1k
Rcode3 code3_source code3 1k
Rcode2 code2_source code2 1k
Rcode1 code1_source code1 1k
Rcode0 code0_source code0 1k
Rinj inj_source inj 1k
Rclear clear_source clear 1k

.include $ROOT/cells/wires.spice
.include $ROOT/cells/channel.spice
