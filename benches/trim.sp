* trim bench for the duitra channel
.include $ROOT/benches/include/frame.spice
Xchannel in out vref vth iref inj vinj_hi vinj_lo clear code4 code3 code2 code1 code0 hit hit_q vdda vddd vss channel
.param cycle=10u

* The controller's clear and inj run only for the search and its check, so that their edges do not
* slow the threshold searches. clear holds the latch in reset meanwhile.
Vclear_shape clear_shape 0 PULSE({vdd} 0 0.98u 1n 1n 9.018u {cycle})
Vinj_shape inj_shape 0 PULSE(0 {vdd} 1u 1n 1n 1.499u {cycle})
Vsearch_enable search_enable 0 0
Bclear clear_source 0 V = {vdd} - v(search_enable)*({vdd} - v(clear_shape))
Binj inj_source 0 V = v(search_enable)*v(inj_shape)

.include $ROOT/benches/include/windows.spice
.include $ROOT/benches/include/tune.spice
.control
save hit hit_q

* untrimmed threshold at mid code
set running = 0
set slot_v = 0
set run_end = 231u
set bisect_charge = 1
set bisect_low_v = 600
set bisect_high_v = 3800
set bisect_steps = 6
.endc
.include $ROOT/benches/include/bisect.spice
.control
set untrimmed_v = "$bisect_result_v"
echo "threshold at mid code: $untrimmed_v e-"

* threshold at the top of the trim range
* The DAC steps are equal (its smallest step is 0.9997 LSB in the trim DAC's own bench), so the half
* range is the shift from code 16 to code 31 scaled by 15.5/15. The channel fires at rest at code 0
* wherever its threshold there lies under about 100 e-, so code 0 can't be measured on every
* channel. The window holds shifts of 700 to 2300 e-, LSBs of 47 to 153 e-.
let index = 0
while index < 5
  alter vcode$&index dc = $supply_v
  let index = index + 1
end
let low = $untrimmed_v + 700
let high = $untrimmed_v + 2300
set bisect_low_v = "$&low"
set bisect_high_v = "$&high"
set bisect_steps = 5
.endc
.include $ROOT/benches/include/bisect.spice
.control
set code_full_v = "$bisect_result_v"
echo "threshold at code 31: $code_full_v e-"

* search and its check with Cinj at 2000 e-
alter @vinj_lo[pwl] = [ 0 $search_low_v ]
alter vsearch_enable dc = 1
.endc
.include $ROOT/benches/include/search.spice
.include $ROOT/benches/include/search_check.spice
.control

* threshold at the searched code
* The searched code fired on 2000 e- through Cinj and the next code up did not, so the threshold
* lies within an LSB (at most 120 e-) under 2000 e-, and Cinj's mismatch moves it by about 10 e-.
alter @vinj_lo[pwl] = [ 0 $injection_high_v ]
alter vsearch_enable dc = 0
set bisect_low_v = 1840
set bisect_high_v = 2060
set bisect_steps = 4
.endc
.include $ROOT/benches/include/bisect.spice
.control
let untrimmed = $untrimmed_v
let trimmed = $bisect_result_v
let half_range = ($code_full_v - untrimmed)*15.5/15
let offset_per_range = (untrimmed - 2000)/half_range
echo "half_range_e = $&half_range"
echo "untrimmed_e = $&untrimmed"
echo "trimmed_e = $&trimmed"
echo "offset_per_range = $&offset_per_range"
.endc
.end
