ring_osc bias for a target frequency at the nominal codes, for censize calibrate
.lib cornerMOSlv.lib mos_tt
.include ../../cells/ring_osc.spice
.include params.spice
.include codes.spice
.param vdd=1.2
.param target=1e9

* two biases in the first transient, then one window a transient at secant steps until the frequency is
* within 0.02% of the target; the windows leave room for rings down to 0.4 GHz, so that a slow faulted
* design is calibrated rather than taken for a stopped one
.param t_switch=26n
.param settle=6
.param window=4
.param ib_first={ro_ibias_min+0.35*(ro_ibias_max-ro_ibias_min)}
.param ib_second={ro_ibias_min+0.5*(ro_ibias_max-ro_ibias_min)}

.csparam goal={target}
.csparam vhalf={vdd/2}
.csparam tswitch={t_switch}
.csparam tstop={2*t_switch}
.csparam rise_start={settle}
.csparam rise_end={settle+window}
.csparam n_window={window}
.csparam ib_a={ib_first}
.csparam ib_b={ib_second}
.csparam ib_low={ro_ibias_min/2}
.csparam ib_high={2*ro_ibias_max}

xdut vdd 0 0 ibias en cap0 cap1 cap2 trim0 trim1 trim2 trim3 trim4 trim5 trim6 out ring_osc
vvdd vdd 0 {vdd}
ven en 0 pwl(0 0 0.2n 0 0.25n {vdd})
ibias ibias 0 pwl(0 {ib_first} {t_switch} {ib_first} {t_switch+0.2n} {ib_second})
cload out 0 5f
xcap cap0 cap1 cap2 cap_code code={ro_cap_nominal} high={vdd}
xtrim trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim_code code={ro_trim_nominal} high={vdd}

.control
set num_threads=1
set found = 0
set tries = 0
tran 1p $&tstop 0 19p
let ta_start = -1
let ta_end = -1
let tb_start = -1
let tb_end = -1
meas tran ta_start when v(out)=$&vhalf rise=$&rise_start
meas tran ta_end when v(out)=$&vhalf rise=$&rise_end
meas tran tb_start when v(out)=$&vhalf rise=$&rise_start td=$&tswitch
meas tran tb_end when v(out)=$&vhalf rise=$&rise_end td=$&tswitch
if ta_start < 0 or ta_end < 0 or tb_start < 0 or tb_end < 0
  echo "error: the ring does not oscillate"
  quit 1
end
if ta_end > tswitch
  echo "error: the first bias window ran past the switch"
  quit 1
end
let fa = n_window/(ta_end-ta_start)
let fb = n_window/(tb_end-tb_start)
set ib_last = $&ib_b
set f_last = $&fb
let ib_guess = ib_a+(goal-fa)*(ib_b-ib_a)/(fb-fa)
set ib_try = $&ib_guess

while $tries < 4
  if $ib_try < $&ib_low or $ib_try > $&ib_high
    echo "error: the bias for the target lies far outside the global range"
    quit 1
  end
  let tries_next = $tries+1
  set tries = $&tries_next
  alterparam ib_first = $ib_try
  alterparam ib_second = $ib_try
  reset
  tran 1p $&tswitch 0 19p
  let tc_start = -1
  let tc_end = -1
  meas tran tc_start when v(out)=$&vhalf rise=$&rise_start
  meas tran tc_end when v(out)=$&vhalf rise=$&rise_end
  if tc_start < 0 or tc_end < 0
    echo "error: the ring does not oscillate"
    quit 1
  end
  let f_try = n_window/(tc_end-tc_start)
  if abs(f_try/goal-1) <= 2e-4
    set found = 1
    break
  end
  let ib_next = $ib_try + (goal-f_try)*($ib_try - $ib_last)/(f_try - $f_last)
  set ib_last = $ib_try
  set f_last = $&f_try
  set ib_try = $&ib_next
end

if $found = 0
  echo "error: no bias within 0.02% of the target was found"
  quit 1
end
let ibias_ua = $ib_try / 1e-6
let f_ghz = f_try/1e9
print ibias_ua f_ghz
.endc
.end
