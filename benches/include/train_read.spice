* hit train decisions
.control
let index = 0
let wrong = 0
foreach multiple $train_multiples
  let read_time = $train_start + index*10u + 2u
  meas tran latched find v(hit_q) at=$&read_time
  let fired = latched gt $half_v
  let wanted = $multiple gt 1
  let wrong = wrong + (fired ne wanted)
  echo "test at $multiple x threshold: hit_q $&latched V"
  let index = index + 1
end
set train_errors_v = "$&wrong"
.endc
