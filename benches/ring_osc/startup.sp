ring_osc start-up after enable at 1.00 GHz with bank code 0, trim at mid code and at both ends
.lib cornerMOSlv.lib mos_tt
.include ../../cells/ring_osc.spice
.include params.spice
.include codes.spice
.param vdd=1.2
.param t_enable=5n

* search windows in periods after enable or after a step, t_slow the longest period they allow
.param t_slow=1.4n
.param search_settle=5
.param search_window=5

* settled window of each start-up transient, the same counts as censize.ring.startup
.param settled_from=52
.param settled_periods=10

* search: mid code at two biases, then code 0 and the top code at the second bias, one window each
.param t_window={t_slow*(search_settle+search_window)}
.param t_switch={t_enable+t_window}
.param t_low={t_switch+t_window}
.param t_high={t_low+t_window}
.param ib_first={ro_ibias_min+0.45*(ro_ibias_max-ro_ibias_min)}
.param ib_second={ro_ibias_min+0.6*(ro_ibias_max-ro_ibias_min)}
.param code_first={ro_trim_nominal}
.param code_low=0
.param code_high={ro_trim_max}

* values for .control, where they outlive each reset
.csparam target=1e9
.csparam n_window={search_window}
.csparam n_settled={settled_periods}
.csparam rise_search_start={search_settle}
.csparam rise_search_end={search_settle+search_window}
.csparam rise_settled_start={settled_from}
.csparam rise_settled_end={settled_from+settled_periods}
.csparam t_search_stop={t_high+t_window}
.csparam t_startup_stop={t_enable+1n*(settled_from+settled_periods+8)}
.csparam vhalf={vdd/2}
.csparam tenable={t_enable}
.csparam tswitch={t_switch}
.csparam tlow={t_low}
.csparam thigh={t_high}
.csparam trim_mid={ro_trim_nominal}
.csparam trim_top={ro_trim_max}
.csparam ib_a={ib_first}
.csparam ib_b={ib_second}
.csparam ib_low={ro_ibias_min/2}
.csparam ib_high={2*ro_ibias_max}

xdut vdd 0 0 ibias en cap0 cap1 cap2 trim0 trim1 trim2 trim3 trim4 trim5 trim6 out ring_osc
vvdd vdd 0 {vdd}
ven en 0 pwl(0 0 {t_enable} 0 {t_enable+50p} {vdd})
ibias ibias 0 pwl(0 {ib_first} {t_switch} {ib_first} {t_switch+0.5n} {ib_second})
cload out 0 5f

* bank at its nominal code, trim as the search or the start-up transient sets it
xcap cap0 cap1 cap2 cap_code code={ro_cap_nominal} high={vdd}
bcode code 0 v = time < t_low ? code_first : (time < t_high ? code_low : code_high)
xbits trim0 trim1 trim2 trim3 trim4 trim5 trim6 code trim_bits high={vdd}

.control
set num_threads=1

* bias search in one transient
tran 1p $&t_search_stop 0 19p
let ta_start = -1
let ta_end = -1
let tb_start = -1
let tb_end = -1
let tl_start = -1
let tl_end = -1
let th_start = -1
let th_end = -1
meas tran ta_start when v(out)=$&vhalf rise=$&rise_search_start td=$&tenable
meas tran ta_end when v(out)=$&vhalf rise=$&rise_search_end td=$&tenable
meas tran tb_start when v(out)=$&vhalf rise=$&rise_search_start td=$&tswitch
meas tran tb_end when v(out)=$&vhalf rise=$&rise_search_end td=$&tswitch
meas tran tl_start when v(out)=$&vhalf rise=$&rise_search_start td=$&tlow
meas tran tl_end when v(out)=$&vhalf rise=$&rise_search_end td=$&tlow
meas tran th_start when v(out)=$&vhalf rise=$&rise_search_start td=$&thigh
meas tran th_end when v(out)=$&vhalf rise=$&rise_search_end td=$&thigh
if ta_start < 0 or tb_start < 0 or tl_start < 0 or th_start < 0 or ta_end < 0 or tb_end < 0 or tl_end < 0 or th_end < 0
  echo "error: the ring does not complete a search window"
  quit 1
end
if ta_end > tswitch or tb_end > tlow or tl_end > thigh
  echo "error: a search window ran past the next"
  quit 1
end
let fa = n_window/(ta_end-ta_start)
let fb = n_window/(tb_end-tb_start)
let fl = n_window/(tl_end-tl_start)
let fh = n_window/(th_end-th_start)
set fa_set = $&fa
set fb_set = $&fb
set ib_a_set = $&ib_a
set ib_b_set = $&ib_b
set fl_set = $&fl
set fh_set = $&fh

* each trim code's target as a mid-code frequency, from its frequency against mid code at the second bias;
* the search biases are kept in set variables, because the csparams follow ib_first and ib_second at reset
let goal_mid = target
let goal_low = target*(tl_end-tl_start)/(tb_end-tb_start)
let goal_high = target*(th_end-th_start)/(tb_end-tb_start)
set goal_mid_set = $&goal_mid
set goal_low_set = $&goal_low
set goal_high_set = $&goal_high

* start-up transients at each code, first at the interpolated bias, then secant steps on the settled
* frequency; the operating point is taken with en low, so y and the mirror gate start settled
foreach code $&trim_mid 0 $&trim_top
  set goal_now = $goal_mid_set
  set f_last = $fb_set
  if $code = 0
    set goal_now = $goal_low_set
    set f_last = $fl_set
  end
  if $code = $&trim_top
    set goal_now = $goal_high_set
    set f_last = $fh_set
  end
  let ib_guess = $ib_a_set + ($goal_now - $fa_set)*($ib_b_set - $ib_a_set)/($fb_set - $fa_set)
  set ib_try = $&ib_guess
  set ib_last = $ib_b_set
  set found = 0
  set tries = 0
  alterparam code_first = $code
  alterparam code_low = $code
  alterparam code_high = $code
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
    tran 1p $&t_startup_stop 0 19p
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
    echo "error: no bias within 0.2% of 1.00 GHz was found at trim code $code"
    quit 1
  end
  wrdata startup_trim{$code}.txt v(out) v(en) v(vdd)
  let ibias_trim{$code}_ua = $ib_try / 1e-6
  print ibias_trim{$code}_ua
  if $code = $&trim_mid
    meas tran idd_off avg i(vvdd) from=1n to=$&tenable
    let idd_off_ua = -idd_off/1e-6
    let f_ghz = f_try/1e9
    let ibias_ua = $ib_try / 1e-6
    print idd_off_ua f_ghz ibias_ua
  end
end
.endc
.end
