* searched code check
.control
* Through Cinj, 2010 e- must fire at the searched code and 1990 e- must not at the next code up,
* which is left out at the top rail. The 10 e- either side of the search's 2000 e- cover a threshold
* that lies within a few electrons of 2000 e-, which the slots before decide either way. A search
* that lands a code off still fails. Disagreements between hit_q and hit count as in the search.
set errors_v = "$disagreements_v"
set check_codes = ( $code_v )
let next = $code_v + 1
if next lt 32
  set check_codes = ( $code_v $&next )
end
foreach check $check_codes
  let charge = 2010 - 20*($check ne $code_v)
  let level = $injection_high_v - charge*1.602176634e-19/cinj_nominal
  alter @vinj_lo[pwl] = [ 0 $&level ]
  let index = 0
  foreach place 1 2 4 8 16
    let level = (floor($check/$place) - 2*floor($check/(2*$place)))*$supply_v
    alter vcode$&index dc = $&level
    let index = index + 1
  end

  * run the slot
  let slot_end = $slot_v + 10u
  let window_start = $slot_v + 1u
  let window_end = $slot_v + 2u
  set slot_end_v = "$&slot_end"
  set window_start_v = "$&window_start"
  set window_end_v = "$&window_end"
  delete all
  stop when time > $slot_end_v
  resume
  meas tran highest max v(hit) from=$window_start_v to=$window_end_v
  meas tran latched find v(hit_q) at=$window_end_v
  set slot_v = "$slot_end_v"

  * count a wrong or disagreeing decision
  echo "check: code $check, $&charge e-, hit_q $&latched V, largest hit $&highest V"
  let wanted = $check eq $code_v
  let disagree = ((latched gt $half_v) and (highest lt $half_v/2)) or ((latched lt $half_v) and (highest gt 1.5*$half_v))
  let wrong = ((latched gt $half_v) ne wanted) + disagree
  let errors = $errors_v + wrong
  set errors_v = "$&errors"
end

* hold the searched code again
let index = 0
foreach place 1 2 4 8 16
  let level = (floor($code_v/$place) - 2*floor($code_v/(2*$place)))*$supply_v
  alter vcode$&index dc = $&level
  let index = index + 1
end
echo "search_errors = $errors_v"
.endc
