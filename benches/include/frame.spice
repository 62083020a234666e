* channel bench frame
.include $ROOT/benches/include/fixture.spice

* pixel register at mid code
.param code4_v=vdd code3_v=0 code2_v=0 code1_v=0 code0_v=0
Vcode4 code4_source 0 {code4_v}
Vcode3 code3_source 0 {code3_v}
Vcode2 code2_source 0 {code2_v}
Vcode1 code1_source 0 {code1_v}
Vcode0 code0_source 0 {code0_v}
