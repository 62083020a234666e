* global threshold tune
.control
* Numbers pass between analyses as shell variables, because each analysis makes a new plot
* and vectors of the old one drop out of reach.
set num_threads=1
save out hit hit_q vref vdda vinj_hi

* injection idle while tuning
alter @vinj[pulse] = [ 0 0 1u 1n 1n 0.499u 10u ]

* baselines without and with leakage
alter Ileak dc = 0
op
let dark = v(out)
set dark_v = "$&dark"
alter Ileak dc = 100p
op
let shift = v(out) - $dark_v
let reference = v(vref)
let supply = v(vdda)
let half = v(vdda)/2
let injection_high = v(vinj_hi)
let search_low = v(vinj_hi) - 2000*1.602176634e-19/cinj_nominal
set shift_v = "$&shift"
set vref_v = "$&reference"
set supply_v = "$&supply"
set half_v = "$&half"
set injection_high_v = "$&injection_high"
set search_low_v = "$&search_low"

* peak of the 2000 e- response
alter @isignal[pulse] = [ 0 160.2n 100n 0.2n 0.2n 1.8n 1 ]
tran 1n 1.5u 0 2n
meas tran tune_base avg v(out) from=50n to=100n
meas tran tune_peak max v(out) from=100n to=1.5u
let threshold = $vref_v + $shift_v + tune_peak - tune_base
let per_electron = (tune_peak - tune_base)/2000
set threshold_v = "$&threshold"
set per_electron_v = "$&per_electron"
echo "vth_v = $&threshold"
alter @vvth[pwl] = [ 0 $&threshold ]
alter @isignal[pulse] = [ 0 0 100n 0.2n 0.2n 1.8n 1 ]
.endc
