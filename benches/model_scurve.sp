* threshold S-curve of the duitra model with seeded noise
.include $ROOT/benches/include/frame.spice
Xchannel in out vref vth iref inj vinj_hi vinj_lo clear code4 code3 code2 code1 code0 hit hit_q vdda vddd vss channel
Vinj inj_source 0 0
Vclear clear_source 0 0

* white input noise current, held for each step, off during the global tune
.param noise_sigma=0 noise_step=10n
.param scurve_sigma=1n scurve_centre=2000 scurve_spacing=50 scurve_levels=9 scurve_shots=30 scurve_seed=1
.csparam noise_level={scurve_sigma} centre_e={scurve_centre} spacing_e={scurve_spacing} seed_value={scurve_seed}
.csparam level_count={scurve_levels} shot_count={scurve_shots}
Inoise in 0 DC 0 TRRANDOM(2 {noise_step} 0 {noise_sigma} 0)

.include $ROOT/benches/include/windows.spice
.include $ROOT/benches/include/tune.spice
.control
* noise on, with the tuned threshold kept as a parameter
set noise_v = "$&noise_level"
set centre_v = "$&centre_e"
set spacing_v = "$&spacing_e"
set levels_v = "$&level_count"
set shots_v = "$&shot_count"
set seed_v = "$&seed_value"
alterparam noise_sigma = $noise_v
reset
save hit
setseed $seed_v

* fire count at each charge, one 10 us slot a shot
let slots = $levels_v*$shots_v
let run_end = slots*10u + 1u
set run_end_v = "$&run_end"
set slot_v = 0
set running = 0
set level_index = 0
repeat $levels_v
  let charge = $centre_v + ($level_index - ($levels_v - 1)/2)*$spacing_v
  set charge_v = "$&charge"
  alter vcharge_level dc = $charge_v
  set fired_v = 0
  repeat $shots_v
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
      tran 2n $run_end_v 0 10n
    else
      resume
    end
    meas tran highest max v(hit) from=$window_start_v to=$window_end_v
    let fired = $fired_v + (highest gt $half_v)
    set fired_v = "$&fired"
    set slot_v = "$slot_end_v"
  end
  echo "scurve $charge_v $fired_v $shots_v"
  let next = $level_index + 1
  set level_index = "$&next"
end
.endc
.end
