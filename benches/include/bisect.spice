* bisection in 10 us slots
.control
* Each step is one slot of the running transient. The charge comes 1 us into the slot, hit must
* rise within the next 1 us, and the charge is given back at 2.5 us, so the next slot starts from
* the baseline. With bisect_charge set the step moves the sensor charge in electrons, otherwise vth.
set low_v = "$bisect_low_v"
set high_v = "$bisect_high_v"
repeat $bisect_steps
  let value = ($low_v + $high_v)/2
  set value_v = "$&value"
  if $bisect_charge eq 1
    alter vcharge_level dc = $value_v
  else
    alter @vvth[pwl] = [ 0 $value_v ]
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
  set slot_v = "$slot_end_v"

  * keep the half that holds the trip
  let fired = highest gt $half_v
  if fired eq $bisect_charge
    set high_v = "$value_v"
  else
    set low_v = "$value_v"
  end
end
let result = ($low_v + $high_v)/2
set bisect_result_v = "$&result"
let span = $bisect_high_v - $bisect_low_v
* stop a charge search with an error if the trip lies outside its range
* Only a search whose every step went the same way ends within span/2^steps of an end. A vth search
* that ends at its range only prints it, so a faulted channel still reaches the bench's own
* decisions and fails there.
let edge = span
repeat $bisect_steps
  let edge = edge/2
end
if ((result - $bisect_low_v) lt edge) or (($bisect_high_v - result) lt edge)
  echo "bisection: $bisect_result_v lies at an end of the range $bisect_low_v to $bisect_high_v"
  if $bisect_charge eq 1
    let bisection_failed = no_such_vector
  end
end
.endc
