* trim search as the controller runs it
.control
* From the top bit: set it under clear, inject 2000 e- at 1 us for 0.5 us, read hit_q at 2 us,
* keep the bit if it fired, and start the next bit 10 us after this one.
alter @vinj[pulse] = [ 0 $supply_v 1u 1n 1n 0.499u 10u ]
set code_v = 0
set bit_start_v = 0
set started = 0
foreach weight 16 8 4 2 1
  let trial = $code_v + $weight
  set trial_v = "$&trial"
  let index = 0
  foreach place 1 2 4 8 16
    let level = (floor($trial_v/$place) - 2*floor($trial_v/(2*$place)))*$supply_v
    alter vcode$&index dc = $&level
    let index = index + 1
  end
  let read_time = $bit_start_v + 2u
  delete all
  stop when time > $&read_time
  if $started eq 0
    set started = 1
    tran 2n $search_end 0 20n
  else
    resume
  end
  let latched = v(hit_q)[length(v(hit_q)) - 1]
  echo "search: code $trial_v, hit_q $&latched V"
  if latched > $half_v
    set code_v = "$trial_v"
  end
  let next_start = $bit_start_v + 10u
  set bit_start_v = "$&next_start"
  delete all
  stop when time > $&next_start
  resume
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
