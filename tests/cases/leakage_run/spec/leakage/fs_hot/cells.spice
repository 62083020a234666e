* The cells of bench leakage
* preamp, extracted by Magic
.subckt preamp in out
.ends
* discriminator, extracted by Magic
.subckt discriminator inp hit
.ends
* bias
.subckt bias iref
.ends
