ring_osc capacitor bank, frequency at every code at the corner's 1.00 GHz bias
.lib cornerMOSlv.lib mos_tt
.include ../../cells/ring_osc.spice
.include params.spice
.include codes.spice
.param vdd=1.2

* each code is held for t_code, settling and then measured periods counted from its start
.param t_code=11.5n
.param t_first=15n
.param settle_first=5
.param settle=3
.param window=6
.param ib_first={ro_ibias_min+0.4*(ro_ibias_max-ro_ibias_min)}

* d ln f / d ln ibias near 1.00 GHz, from trial runs of the schematic; f_code0_ghz shows where the bias lands
.param sensitivity=0.78
.param ib_sweep={ib_first}

* the codes start to change at t_sweep, after the end of the first transient
.param t_sweep=1

.csparam target=1e9
.csparam codes={ro_cap_max+1}
.csparam tcode={t_code}
.csparam tfirst={t_first}
.csparam tsweep={(ro_cap_max+1)*t_code}
.csparam rise_first={settle_first}
.csparam rise_first_end={settle_first+window}
.csparam rise_start={settle}
.csparam rise_end={settle+window}
.csparam n_window={window}
.csparam vhalf={vdd/2}
.csparam ib_a={ib_first}
.csparam exponent={1/sensitivity}
.csparam ib_low={ro_ibias_min/2}
.csparam ib_high={2*ro_ibias_max}

xdut vdd 0 0 ibias en cap0 cap1 cap2 trim0 trim1 trim2 trim3 trim4 trim5 trim6 out ring_osc
vvdd vdd 0 {vdd}
ven en 0 pwl(0 0 0.2n 0 0.25n {vdd})
ibias ibias 0 {ib_sweep}
cload out 0 5f

* trim at its nominal code
xtrim trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim_code code={ro_trim_nominal} high={vdd}

* code k from t_sweep+k*t_code on
vcap0 cap0 0 pulse(0 {vdd} {t_sweep+t_code} 50p 50p {t_code-50p} {2*t_code})
vcap1 cap1 0 pulse(0 {vdd} {t_sweep+2*t_code} 50p 50p {2*t_code-50p} {4*t_code})
vcap2 cap2 0 pulse(0 {vdd} {t_sweep+4*t_code} 50p 50p {4*t_code-50p} {8*t_code})

.control
set num_threads=1

* the step limit is 19 ps, because at 20 ps the code edges fell on the step grid and ngspice stopped there
* with a timestep of 2.5e-23 s
* one window at code 0, then the bias scaled to 1.00 GHz along the power law
tran 1p $&tfirst 0 19p
meas tran ta_start when v(out)=$&vhalf rise=$&rise_first
meas tran ta_end when v(out)=$&vhalf rise=$&rise_first_end
let ib_found = ib_a*(target*(ta_end-ta_start)/n_window)^exponent
if ib_found < ib_low or ib_found > ib_high
  echo "error: the bias for 1.00 GHz lies far outside the global range"
  quit 1
end

* every code in one transient, the bias carried across the plots in a set variable
set ib_sweep = $&ib_found
alterparam ib_sweep = $ib_sweep
alterparam t_sweep = 0
reset
tran 1p $&tsweep 0 19p
let f = vector(codes)
let k = 0
while k < codes
  let t_from = k*tcode
  let t_next = t_from+tcode
  meas tran tw_start when v(out)=$&vhalf rise=$&rise_start td=$&t_from
  meas tran tw_end when v(out)=$&vhalf rise=$&rise_end td=$&t_from
  if tw_end > t_next
    echo "error: a code window ran past the next code"
    quit 1
  end
  let f[k] = n_window/(tw_end-tw_start)
  let k = k+1
end

* steps between adjacent codes, negative where the frequency rises with the code
let step = 100*(f[0,codes-2]-f[1,codes-1])/f[0,codes-2]
let step_min_pct = vecmin(step)
let ibias_ua = $ib_sweep/1e-6
print step_min_pct ibias_ua
let k = 0
while k < codes
  let f_code{$&k}_ghz = f[k]/1e9
  print f_code{$&k}_ghz
  let k = k+1
end
.endc
.end
