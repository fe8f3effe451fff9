ring_osc start-up after enable at 1.00 GHz with bank code 0
.lib cornerMOSlv.lib mos_tt
.include ../../cells/ring_osc.spice
.include params.spice
.param vdd=1.2
.param t_enable=5n

* search windows in periods after enable, t_slow the longest period they allow
.param t_slow=1.5n
.param search_settle=10
.param search_window=10

* settled window of each start-up transient, the same counts as censize.startup
.param settled_from=52
.param settled_periods=10

.param t_switch={t_enable+t_slow*(search_settle+search_window)}
.param ib_first={ro_ibias_min+0.4*(ro_ibias_max-ro_ibias_min)}
.param ib_second={ro_ibias_min+0.25*(ro_ibias_max-ro_ibias_min)}

* values for .control, where they outlive each reset
.csparam target=1e9
.csparam n_window={search_window}
.csparam n_settled={settled_periods}
.csparam rise_search_start={search_settle}
.csparam rise_search_end={search_settle+search_window}
.csparam rise_settled_start={settled_from}
.csparam rise_settled_end={settled_from+settled_periods}
.csparam t_search_stop={t_switch+t_slow*(search_settle+search_window)}
.csparam t_startup_stop={t_enable+1n*(settled_from+settled_periods+8)}
.csparam vhalf={vdd/2}
.csparam tenable={t_enable}
.csparam tswitch={t_switch}
.csparam ib_a={ib_first}
.csparam ib_b={ib_second}
.csparam ib_low={ro_ibias_min/2}
.csparam ib_high={2*ro_ibias_max}

xdut vdd 0 0 ibias en cap0 cap1 cap2 out ring_osc
vvdd vdd 0 {vdd}
ven en 0 pwl(0 0 {t_enable} 0 {t_enable+50p} {vdd})
ibias ibias 0 pwl(0 {ib_first} {t_switch} {ib_first} {t_switch+0.5n} {ib_second})
cload out 0 5f

* bank at its nominal code
vcap0 cap0 0 {vdd*(ro_cap_nominal-2*floor(ro_cap_nominal/2))}
vcap1 cap1 0 {vdd*(floor(ro_cap_nominal/2)-2*floor(ro_cap_nominal/4))}
vcap2 cap2 0 {vdd*(floor(ro_cap_nominal/4)-2*floor(ro_cap_nominal/8))}

.control
set num_threads=1
set found = 0
set tries = 0

* bias search, two windows in one transient
tran 1p $&t_search_stop 0 10p
let ta_start = -1
let ta_end = -1
let tb_start = -1
let tb_end = -1
meas tran ta_start when v(out)=$&vhalf rise=$&rise_search_start td=$&tenable
meas tran ta_end when v(out)=$&vhalf rise=$&rise_search_end td=$&tenable
meas tran tb_start when v(out)=$&vhalf rise=$&rise_search_start td=$&tswitch
meas tran tb_end when v(out)=$&vhalf rise=$&rise_search_end td=$&tswitch
if ta_start < 0 or ta_end < 0 or tb_start < 0 or tb_end < 0
  echo "error: the ring does not complete a search window"
  set tries = 3
else
  if ta_end > tswitch
    echo "error: the first bias window ran past the switch"
  end
  let fa = n_window/(ta_end-ta_start)
  let fb = n_window/(tb_end-tb_start)
  let ib_guess = ib_a+(target-fa)*(ib_b-ib_a)/(fb-fa)
  set ib_try = $&ib_guess
  set ib_last = $&ib_b
  set f_last = $&fb
end

* start-up transients at the interpolated bias, then secant steps on the settled frequency
* the operating point is taken with en low, so y and the mirror gate start settled
while $tries < 3
  if $ib_try < $&ib_low or $ib_try > $&ib_high
    echo "error: the bias for 1.00 GHz lies far outside the global range"
    break
  end
  let tries_next = $tries+1
  set tries = $&tries_next
  alterparam ib_first = $ib_try
  alterparam ib_second = $ib_try
  reset
  tran 1p $&t_startup_stop 0 10p
  let tc_start = -1
  let tc_end = -1
  meas tran tc_start when v(out)=$&vhalf rise=$&rise_settled_start td=$&tenable
  meas tran tc_end when v(out)=$&vhalf rise=$&rise_settled_end td=$&tenable
  if tc_start < 0 or tc_end < 0
    echo "error: the ring does not reach the settled window after enable"
    break
  end
  let f_try = n_settled/(tc_end-tc_start)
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
  echo "error: no bias within 0.2% of 1.00 GHz was found"
else
  wrdata startup.txt v(out) v(en) v(vdd)
  meas tran idd_off avg i(vvdd) from=1n to=$&tenable
  let idd_off_ua = -idd_off/1e-6
  let f_ghz = f_try/1e9
  let ibias_ua = $ib_try / 1e-6
  print idd_off_ua f_ghz ibias_ua
end
.endc
.end
