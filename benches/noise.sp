* noise bench for the duitra channel
.include $ROOT/benches/include/frame.spice
Xchannel in out vref vth iref inj vinj_hi vinj_lo clear code4 code3 code2 code1 code0 hit hit_q vdda vddd vss channel
Vinj inj_source 0 0
Vclear clear_source 0 0

* leakage shot noise
* A resistor proportional to absolute temperature has the density 2 q ileak at every corner.
* The capacitor keeps its DC current at zero.
Rshot in shot_block {2*1.380649e-23*300.15/(1.602176634e-19*ileak)} tc1={1/300.15}
Cshot shot_block 0 1

.control
set num_threads=1

* balance the pair at the baseline
op
let baseline = v(out)
alter @vvth[pwl] = [ 0 $&baseline ]

* output noise at the first stage, with each device's integrated share
* The first stage's output is the difference of its two loads, which the output stage compares.
noise v(xchannel.trim_p,xchannel.trim_n) Isignal dec 20 1k 1G 1
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum
setplot noise2
print onoise_total
set filetype=ascii
write noise_totals.raw

* peak response per electron at the same node
alter @isignal[pulse] = [ 0 1.602n 100n 0.2n 0.2n 1.8n 1 ]
tran 1n 2u 0 2n
let first = v(xchannel.trim_p) - v(xchannel.trim_n)
let swing = abs(first - first[0])
meas tran step max swing from=100n to=2u
let per_electron = step/20
echo "volts_per_electron = $&per_electron" > noise_gain.txt
let per_microvolt = per_electron*1e6
echo "first_stage_uv_per_e = $&per_microvolt"
.endc
.end
