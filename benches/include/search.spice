* trim search as the controller runs it
.control
* From the top bit, one slot a bit: the bit is set at the slot start under clear, inj rises at
* 1 us with the step of vinj_lo, hit_q is read at 2 us and the bit is kept if it fired. The
* largest hit in the same window is printed beside it. A latch that fired while hit stayed under a
* quarter of the supply, or stayed clear while hit passed three quarters, counts as a disagreement.
* Between the two, hit was on its way when the window closed, which a charge within an electron or
* two of the threshold does.
alter vcharge_level dc = 0
set code_v = 0
set disagreements_v = 0
foreach weight 16 8 4 2 1
  let trial = $code_v + $weight
  set trial_v = "$&trial"
  let index = 0
  foreach place 1 2 4 8 16
    let level = (floor($trial_v/$place) - 2*floor($trial_v/(2*$place)))*$supply_v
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
  if $running eq 0
    set running = 1
    tran 2n $run_end 0 400n
  else
    resume
  end
  meas tran highest max v(hit) from=$window_start_v to=$window_end_v
  meas tran latched find v(hit_q) at=$window_end_v
  set slot_v = "$slot_end_v"

  * keep the bit if the latch fired
  echo "search: code $trial_v, hit_q $&latched V, largest hit $&highest V"
  let disagree = ((latched gt $half_v) and (highest lt $half_v/2)) or ((latched lt $half_v) and (highest gt 1.5*$half_v))
  let disagreements = $disagreements_v + disagree
  set disagreements_v = "$&disagreements"
  if latched gt $half_v
    set code_v = "$trial_v"
  end
end

* hold the searched code
let index = 0
foreach place 1 2 4 8 16
  let level = (floor($code_v/$place) - 2*floor($code_v/(2*$place)))*$supply_v
  alter vcode$&index dc = $&level
  let index = index + 1
end
echo "code = $code_v"
.endc
