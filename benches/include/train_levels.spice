* hit train levels
.control
* Test charges at 0.5, 0.8, 1.25, 2 and 5 times threshold, 10 us apart from train_start.
* vinj_lo moves 0.2 us into each cycle while inj is low, so only the falling step at in carries charge.
set train_multiples = ( 0.5 0.8 1.25 2 5 )
set train_pwl = "0 $search_low_v"
set previous_v = "$search_low_v"
let index = 0
foreach multiple $train_multiples
  let move = $train_start + index*10u + 0.2u
  let moved = move + 0.1u
  let level = $injection_high_v - $multiple*2000*1.602176634e-19/cinj_nominal
  set train_pwl = "$train_pwl $&move $previous_v $&moved $&level"
  set previous_v = "$&level"
  let index = index + 1
end
alter @vinj_lo[pwl] = [ $train_pwl ]
.endc
