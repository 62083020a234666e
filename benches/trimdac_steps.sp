* trim DAC steps through all 32 codes
.param period=2u edge=2n
.csparam period={period}

* Trapezoidal integration rings on the ammeter currents from step to step, so Gear is used.
.option method=gear
Xdut code4 code3 code2 code1 code0 trim_p trim_n vbn_disc vddd vss trimdac

* supply
Vddd vddd 0 {vdd}
Vss vss 0 0

* unit bias from a 2/2 reference diode at 0.5 uA, as in the bias block
Iref vddd vbn_disc 0.5u
XMref vbn_disc vbn_disc vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* discriminator load nodes, held through ammeters
Vtrim_p trim_p_source 0 0.70
Vmeter_p trim_p_source trim_p 0
Vtrim_n trim_n_source 0 0.66
Vmeter_n trim_n_source trim_n 0

* binary count, one code a period, through 1 kOhm
Vcode0 code0_source 0 PULSE(0 {vdd} {period} {edge} {edge} {period-edge} {2*period})
Vcode1 code1_source 0 PULSE(0 {vdd} {2*period} {edge} {edge} {2*period-edge} {4*period})
Vcode2 code2_source 0 PULSE(0 {vdd} {4*period} {edge} {edge} {4*period-edge} {8*period})
Vcode3 code3_source 0 PULSE(0 {vdd} {8*period} {edge} {edge} {8*period-edge} {16*period})
Vcode4 code4_source 0 PULSE(0 {vdd} {16*period} {edge} {edge} {16*period-edge} {32*period})
Rcode0 code0_source code0 1k
Rcode1 code1_source code1 1k
Rcode2 code2_source code2 1k
Rcode3 code3_source code3 1k
Rcode4 code4_source code4 1k

.control
set num_threads=1
save vmeter_p#branch vmeter_n#branch
let stop = 32*period
tran 10n $&stop 0 20n

* average the currents over the settled part of each code
let differential = vector(32)
let total = vector(32)
let code = 0
while code < 32
  let start = (code + 0.5)*period
  let finish = (code + 0.95)*period
  meas tran current_n avg i(vmeter_n) from=$&start to=$&finish
  meas tran current_p avg i(vmeter_p) from=$&start to=$&finish
  let differential[code] = current_n - current_p
  let total[code] = current_n + current_p
  let code = code + 1
end

* steps in LSB of the end-point line, each one printed by the code it reaches
let lsb = (differential[31] - differential[0])/31
let lowest = 1e9
let highest = -1e9
let code = 1
while code < 32
  let step = (differential[code] - differential[code - 1])/lsb
  let step_na = (differential[code] - differential[code - 1])*1e9
  echo "step_lsb_$&code = $&step"
  echo "step_na_$&code = $&step_na"
  if step < lowest
    let lowest = step
  end
  if step > highest
    let highest = step
  end
  let code = code + 1
end

* each step moves one unit from trim_p to trim_n, so the unit current is half the LSB
let lsb_na = lsb*1e9
let unit_na = lsb_na/2
let total_spread = (vecmax(total) - vecmin(total))/lsb
echo "lsb_na = $&lsb_na"
echo "unit_na = $&unit_na"
echo "min_step_lsb = $&lowest"
echo "max_step_lsb = $&highest"
echo "total_spread_lsb = $&total_spread"
.endc
.end
