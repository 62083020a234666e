* threshold by bisection over sensor charge
.control
* Each step is a short transient from the operating point, 11 steps from 0 to 6000 e- resolve 3 e-.
delete all
alter @vinj[pulse] = [ 0 0 1u 1n 1n 0.499u 10u ]
set low_v = 0
set high_v = 6000
repeat 11
  let charge = ($low_v + $high_v)/2
  let amplitude = charge*1.602176634e-19/2n
  set charge_v = "$&charge"
  alter @isignal[pulse] = [ 0 $&amplitude 100n 0.2n 0.2n 1.8n 1 ]
  tran 1n 1.2u 0 2n
  meas tran highest max v(hit) from=100n to=1.2u
  if highest > $half_v
    set high_v = "$charge_v"
  else
    set low_v = "$charge_v"
  end
end
let found = ($low_v + $high_v)/2
set threshold_e_v = "$&found"
alter @isignal[pulse] = [ 0 0 100n 0.2n 0.2n 1.8n 1 ]
.endc
