ring_osc supply current at 1.00 GHz with the nominal codes
.lib cornerMOSlv.lib mos_tt
.include ../../cells/ring_osc.spice
.include params.spice
.include codes.spice
.param vdd=1.2
.param t_switch=30n
.param ib_first={ro_ibias_min+0.25*(ro_ibias_max-ro_ibias_min)}
.param ib_second={ro_ibias_min+0.4*(ro_ibias_max-ro_ibias_min)}
.csparam vhalf={vdd/2}
.csparam tswitch={t_switch}
.csparam ib_a={ib_first}
.csparam ib_b={ib_second}
.csparam ib_low={ro_ibias_min/2}
.csparam ib_high={2*ro_ibias_max}

xdut vdd 0 0 ibias en cap0 cap1 cap2 trim0 trim1 trim2 trim3 trim4 trim5 trim6 out ring_osc
vvdd vdd 0 {vdd}
ven en 0 pwl(0 0 0.2n 0 0.25n {vdd})
ibias ibias 0 pwl(0 {ib_first} {t_switch} {ib_first} {t_switch+0.5n} {ib_second})
cload out 0 5f

* bank and trim at their nominal codes
xcap cap0 cap1 cap2 cap_code code={ro_cap_nominal} high={vdd}
xtrim trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim_code code={ro_trim_nominal} high={vdd}

.control
set num_threads=1
let target = 1e9

* two biases in one transient, 10 settling and 10 measured periods each
tran 1p 60n 0 19p
meas tran ta_start when v(out)=$&vhalf rise=10
meas tran ta_end when v(out)=$&vhalf rise=20
if ta_end > tswitch
  echo "error: the first bias window ran past the switch"
end
meas tran tb_start when v(out)=$&vhalf rise=10 td=$&tswitch
meas tran tb_end when v(out)=$&vhalf rise=20 td=$&tswitch
let fa = 10/(ta_end-ta_start)
let fb = 10/(tb_end-tb_start)

* the frequency is near linear in the bias: interpolate, then take one secant step if needed
* set variables carry the search across the plots of later transients
let ib_guess = ib_a+(target-fa)*(ib_b-ib_a)/(fb-fa)
set ib_try = $&ib_guess
set ib_last = $&ib_b
set f_last = $&fb
set found = 0
set tries = 0
while $tries < 2
  if $ib_try < $&ib_low or $ib_try > $&ib_high
    echo "error: the bias for 1.00 GHz lies far outside the global range"
    break
  end
  let tries_next = $tries+1
  set tries = $&tries_next
  alterparam ib_first = $ib_try
  alterparam ib_second = $ib_try
  reset
  tran 1p 30n 0 19p
  meas tran tc_start when v(out)=$&vhalf rise=10
  meas tran tc_end when v(out)=$&vhalf rise=20
  let f_try = 10/(tc_end-tc_start)
  if abs(f_try/target-1) <= 0.002
    set found = 1
    break
  end
  let ib_next = $ib_try + (target-f_try)*($ib_try - $ib_last)/(f_try - $f_last)
  set ib_last = $ib_try
  set f_last = $&f_try
  set ib_try = $&ib_next
end

if $found = 0
  echo "error: no bias within 0.2% of 1.00 GHz after three transients"
else
  meas tran idd_avg avg i(vvdd) from=tc_start to=tc_end
  let idd_ua = -idd_avg/1e-6
  let f_ghz = f_try/1e9
  let ibias_ua = $ib_try / 1e-6
  print idd_ua f_ghz ibias_ua
end
.endc
.end
