* leakage bench for the duitra channel
.include $ROOT/benches/include/frame.spice
Xchannel in out vref vth iref inj vinj_hi vinj_lo clear code4 code3 code2 code1 code0 hit hit_q vdda vddd vss channel
Vinj inj_source 0 0
Vclear clear_source 0 0

.include $ROOT/benches/include/windows.spice
.include $ROOT/benches/include/tune.spice
.control
* The loop over leakage spans the next .control sections, which ngspice joins into one script, so
* the bisection is included once. ngspice fixes the count of a repeat when it reads the loop that
* holds it, so the step count is set before the loop: set inside, the tune's 5 steps stood.
* Ten steps over 3200 e- leave a 3.1 e- interval. The threshold at mid code sits near 2000 e- at
* 100 pA and moves by about 600 e- at most over the leakage range.
set bisect_steps = 10
foreach leakage 0 25 50 100

  * set the leakage and keep the tuned threshold
  alterparam ileak = {$leakage}p
  alterparam vth_v = $vth_tuned_v
  reset
  save out hit

  * settle the baseline for two idle slots
  set running = 1
  set run_end = 121u
  delete all
  stop when time > 20u
  tran 2n $run_end 0 400n
  meas tran early avg v(out) from=1u to=2u
  meas tran settled avg v(out) from=18u to=20u
  let baseline = settled*1e3
  let drift = (settled - early)*1e3
  set baseline_v = "$&baseline"
  set drift_v = "$&drift"

  * stop the run if the baseline still moves
  * The transient starts from the operating point, where the baseline has settled. 0.1 mV is about
  * 7 e- of threshold.
  if abs(drift) gt 0.1
    echo "leakage {$leakage} pA: baseline drifted $drift_v mV over the settling"
    let settling_failed = no_such_vector
  end

  * bisect the sensor charge that fires within the window
  set slot_v = 20u
  set bisect_charge = 1
  set bisect_low_v = 800
  set bisect_high_v = 4000
.endc
.include $ROOT/benches/include/bisect.spice
.control
  echo "leakage {$leakage} pA: baseline $baseline_v mV (drift over the settling $drift_v mV), threshold $bisect_result_v e-"
  echo "baseline_{$leakage}pa_mv = $baseline_v"
  echo "threshold_{$leakage}pa_e = $bisect_result_v"
end
.endc
.end
