* The cells of bench steps
* trimdac, extracted by Magic
.subckt trimdac code4 code3 code2 code1 code0 trim_p trim_n vbn_disc vddd vss
.ends
