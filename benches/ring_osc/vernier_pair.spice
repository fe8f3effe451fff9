* body of the vernier and vernier_mc benches: a slow and a fast copy of ring_osc, each with its own ibias and
* trim, searched in windows and confirmed over t_lsb_periods periods. The deck that includes it sets
* hold_codes, and with hold_codes = 1 the global codes code_slow_held and code_fast_held.

* runs: one window for the global codes (skipped when they are held), one at mid code for the trim guesses,
* three windows at and beside the guesses, and the confirming run, which starts with en low. Windows
* settle and then measure periods counted from enable or from the code step.
.param t_global=15n
.param t_first=12n
.param t_code=9.6n
.param settle_first=6
.param settle=5
.param window=4
.param t_enable=2n
.param settle_pair=6
.param t_lsb_periods=50
.param t_lsb_target=19.6p

* global DAC grid, first guesses of the two biases, and the trim codes of the three windows
.param ib_step={(ro_ibias_max-ro_ibias_min)/(2**ro_dac_bits-1)}
.param ib_slow={ro_ibias_min+0.45*(ro_ibias_max-ro_ibias_min)}
.param ib_fast={ro_ibias_min+0.6*(ro_ibias_max-ro_ibias_min)}
.param trim_s0={ro_trim_nominal} trim_s1={ro_trim_nominal} trim_s2={ro_trim_nominal}
.param trim_f0={ro_trim_nominal} trim_f1={ro_trim_nominal} trim_f2={ro_trim_nominal}
.param en_at=0.2n

.csparam hold={hold_codes}
.csparam f_slow=1e9
.csparam f_fast=1.02e9
.csparam tlsb={t_lsb_target}
.csparam vhalf={vdd/2}
.csparam tglobal={t_global}
.csparam tfirst={t_first}
.csparam tcode={t_code}
.csparam tcodes={t_first+2*t_code}
.csparam tpair={t_enable+(settle_pair+t_lsb_periods+3)*1.05n}
.csparam tenable={t_enable}
.csparam rise_first={settle_first}
.csparam rise_first_end={settle_first+window}
.csparam rise_start={settle}
.csparam rise_end={settle+window}
.csparam rise_pair={settle_pair+1}
.csparam rise_pair_end={settle_pair+1+t_lsb_periods}
.csparam n_window={window}
.csparam n_pair={t_lsb_periods}
.csparam ib_min={ro_ibias_min}
.csparam ib_grid={ib_step}
.csparam code_top={2**ro_dac_bits-1}
.csparam trim_mid={ro_trim_nominal}
.csparam trim_top={ro_trim_max}
.csparam gain={lsb_gain}
.csparam ib_guess_slow={ib_slow}
.csparam ib_guess_fast={ib_fast}

xslow vdd 0 0 ib_s en cap0 cap1 cap2 s0 s1 s2 s3 s4 s5 s6 out_s ring_osc
xfast vdd 0 0 ib_f en cap0 cap1 cap2 f0 f1 f2 f3 f4 f5 f6 out_f ring_osc
vvdd vdd 0 {vdd}
ven en 0 pwl(0 0 {en_at} 0 {en_at+50p} {vdd})
islow ib_s 0 {ib_slow}
ifast ib_f 0 {ib_fast}
cload_s out_s 0 5f
cload_f out_f 0 5f
xcap cap0 cap1 cap2 cap_code code={ro_cap_nominal} high={vdd}

* trims: code 0 of each copy until t_first, code 1 for t_code, code 2 after
bcode_s code_s 0 v = time < t_first ? trim_s0 : (time < t_first+t_code ? trim_s1 : trim_s2)
bcode_f code_f 0 v = time < t_first ? trim_f0 : (time < t_first+t_code ? trim_f1 : trim_f2)
xbits_s s0 s1 s2 s3 s4 s5 s6 code_s trim_bits high={vdd}
xbits_f f0 f1 f2 f3 f4 f5 f6 code_f trim_bits high={vdd}

.control
set num_threads=1

* global codes: one window with the two copies at two biases, then the power law through both points;
* values that later runs need are kept in set variables, because each run starts a new plot
if hold = 1
  let code_slow = code_slow_held
  let code_fast = code_fast_held
else
  tran 1p $&tglobal 0 19p
  meas tran sa when v(out_s)=$&vhalf rise=$&rise_first
  meas tran sb when v(out_s)=$&vhalf rise=$&rise_first_end
  meas tran fa when v(out_f)=$&vhalf rise=$&rise_first
  meas tran fb when v(out_f)=$&vhalf rise=$&rise_first_end
  let freq_s = n_window/(sb-sa)
  let freq_f = n_window/(fb-fa)
  let power = ln(ib_guess_fast/ib_guess_slow)/ln(freq_f/freq_s)
  let ib_for_slow = ib_guess_slow*(f_slow/freq_s)^power
  let ib_for_fast = ib_guess_slow*(f_fast/freq_s)^power
  let code_slow = floor((ib_for_slow-ib_min)/ib_grid+0.5)
  let code_fast = floor((ib_for_fast-ib_min)/ib_grid+0.5)
end
if code_slow < 0 or code_fast < 0 or code_slow > code_top or code_fast > code_top
  echo "error: a global code lies outside the 8-bit grid"
  quit 1
end
set code_s_set = $&code_slow
set code_f_set = $&code_fast
let ib_s_code = ib_min+code_slow*ib_grid
let ib_f_code = ib_min+code_fast*ib_grid
set ib_s_set = $&ib_s_code
set ib_f_set = $&ib_f_code

* trim guesses from one window at mid code and the trim's gain per code
alterparam ib_slow = $ib_s_set
alterparam ib_fast = $ib_f_set
reset
tran 1p $&tfirst 0 19p
meas tran sa when v(out_s)=$&vhalf rise=$&rise_first
meas tran sb when v(out_s)=$&vhalf rise=$&rise_first_end
meas tran fa when v(out_f)=$&vhalf rise=$&rise_first
meas tran fb when v(out_f)=$&vhalf rise=$&rise_first_end
let centre_s = trim_mid+floor(ln(f_slow*(sb-sa)/n_window)/gain+0.5)
let centre_f = trim_mid+floor(ln((fb-fa)/n_window/(1/f_slow-tlsb))/gain+0.5)
set centre_s_set = $&centre_s
set centre_f_set = $&centre_f

* three windows a run at and beside the centre codes, both copies stepping together. The measured pair
* whose T_LSB comes closest wins, with a quarter weight on the slow copy's distance from 1.00 GHz. While
* it misses by more than 0.8 ps, the fast copy's windows move to the code that the slope of its last
* three windows gives, at most three runs in all.
set best = 1
set tries = 0
while $tries < 3
  let tries_next = $tries + 1
  set tries = $&tries_next
  let s_base = $centre_s_set - 1
  let f_base = $centre_f_set - 1
  if s_base < 0
    let s_base = 0
  end
  if s_base > trim_top-2
    let s_base = trim_top-2
  end
  if f_base < 0
    let f_base = 0
  end
  if f_base > trim_top-2
    let f_base = trim_top-2
  end
  let s_next = s_base+1
  let s_last = s_base+2
  let f_next = f_base+1
  let f_last = f_base+2
  set s_base_set = $&s_base
  set f_base_set = $&f_base
  set s_next_set = $&s_next
  set s_last_set = $&s_last
  set f_next_set = $&f_next
  set f_last_set = $&f_last
  alterparam trim_s0 = $s_base_set
  alterparam trim_s1 = $s_next_set
  alterparam trim_s2 = $s_last_set
  alterparam trim_f0 = $f_base_set
  alterparam trim_f1 = $f_next_set
  alterparam trim_f2 = $f_last_set
  reset
  tran 1p $&tcodes 0 19p
  let period_s = vector(3)
  let period_f = vector(3)
  meas tran sa when v(out_s)=$&vhalf rise=$&rise_first
  meas tran sb when v(out_s)=$&vhalf rise=$&rise_first_end
  meas tran fa when v(out_f)=$&vhalf rise=$&rise_first
  meas tran fb when v(out_f)=$&vhalf rise=$&rise_first_end
  if sb > tfirst or fb > tfirst
    echo "error: the first trim window ran past the second"
    quit 1
  end
  let period_s[0] = (sb-sa)/n_window
  let period_f[0] = (fb-fa)/n_window
  let k = 1
  while k < 3
    let t_from = tfirst+(k-1)*tcode
    let t_next = t_from+tcode
    meas tran sa when v(out_s)=$&vhalf rise=$&rise_start td=$&t_from
    meas tran sb when v(out_s)=$&vhalf rise=$&rise_end td=$&t_from
    meas tran fa when v(out_f)=$&vhalf rise=$&rise_start td=$&t_from
    meas tran fb when v(out_f)=$&vhalf rise=$&rise_end td=$&t_from
    if sb > t_next or fb > t_next
      echo "error: a trim window ran past the next"
      quit 1
    end
    let period_s[k] = (sb-sa)/n_window
    let period_f[k] = (fb-fa)/n_window
    let k = k+1
  end
  echo "trim windows: slow from code $s_base_set, fast from code $f_base_set"

  let score = $best
  let pick_s = -1
  let j = 0
  while j < 3
    let k = 0
    while k < 3
      let miss = abs(period_s[j]-period_f[k]-tlsb)+0.25*abs(period_s[j]-1/f_slow)
      if miss < score
        let score = miss
        let pick_s = j
        let pick_f = k
      end
      let k = k+1
    end
    let j = j+1
  end
  if pick_s >= 0
    set best = $&score
    let best_s = $s_base_set + pick_s
    let best_f = $f_base_set + pick_f
    let best_lsb = (period_s[pick_s]-period_f[pick_f])/1p
    let best_miss = abs(period_s[pick_s]-period_f[pick_f]-tlsb)
    set best_s_set = $&best_s
    set best_f_set = $&best_f
    set best_lsb_set = $&best_lsb
    set best_miss_set = $&best_miss
  end
  if $best_miss_set <= 0.8p
    break
  end

  * the slow copy stays at its best code, the fast copy moves along its slope
  let slow_period = period_s[$best_s_set - $s_base_set]
  let slope_f = (period_f[2]-period_f[0])/2
  let centre_f = floor($f_next_set + (slow_period-tlsb-period_f[1])/slope_f+0.5)
  if abs(centre_f - $f_next_set) < 1
    break
  end
  set centre_s_set = $best_s_set
  set centre_f_set = $&centre_f
end
let trim_slow = $best_s_set
let trim_fast = $best_f_set
set lsb_window_set = $best_lsb_set
set trim_s_set = $&trim_slow
set trim_f_set = $&trim_fast

* confirming run: operating point with en low, the pair enabled together, both periods over the same count
alterparam trim_s0 = $trim_s_set
alterparam trim_s1 = $trim_s_set
alterparam trim_s2 = $trim_s_set
alterparam trim_f0 = $trim_f_set
alterparam trim_f1 = $trim_f_set
alterparam trim_f2 = $trim_f_set
let en_time = tenable
set en_set = $&en_time
alterparam en_at = $en_set
reset
tran 1p $&tpair 0 19p
meas tran s_first when v(out_s)=$&vhalf rise=1 td=$&tenable
meas tran s_second when v(out_s)=$&vhalf rise=2 td=$&tenable
meas tran s_from when v(out_s)=$&vhalf rise=$&rise_pair td=$&tenable
meas tran s_to when v(out_s)=$&vhalf rise=$&rise_pair_end td=$&tenable
meas tran f_first when v(out_f)=$&vhalf rise=1 td=$&tenable
meas tran f_second when v(out_f)=$&vhalf rise=2 td=$&tenable
meas tran f_from when v(out_f)=$&vhalf rise=$&rise_pair td=$&tenable
meas tran f_to when v(out_f)=$&vhalf rise=$&rise_pair_end td=$&tenable
let t_slow = (s_to-s_from)/n_pair
let t_fast = (f_to-f_from)/n_pair
let t_lsb_ps = (t_slow-t_fast)/1p
let first_err_slow_ps = (s_second-s_first-t_slow)/1p
let first_err_fast_ps = (f_second-f_first-t_fast)/1p
let first_period_err_ps = abs(first_err_slow_ps)
if abs(first_err_fast_ps) > first_period_err_ps
  let first_period_err_ps = abs(first_err_fast_ps)
end
let f_slow_ghz = 1/t_slow/1e9
let f_fast_ghz = 1/t_fast/1e9
let code_slow = $code_s_set
let code_fast = $code_f_set
let trim_slow = $trim_s_set
let trim_fast = $trim_f_set
let t_lsb_window_ps = $lsb_window_set
print t_lsb_ps t_lsb_window_ps first_period_err_ps first_err_slow_ps first_err_fast_ps f_slow_ghz f_fast_ghz
print code_slow code_fast trim_slow trim_fast
.endc
