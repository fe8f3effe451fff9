ring_osc trim steps at the corner's 1.00 GHz bias, every code at the nominal supply, carries and ends elsewhere
.lib cornerMOSlv.lib mos_tt
.include ../../cells/ring_osc.spice
.include params.spice
.include codes.spice
.param vdd=1.2

* every code where the supply is nominal, which only tt_27 has in the corner table; elsewhere codes 0 and 1,
* each carry into bit 4, 5 or 6 (15 to 16 up to 111 to 112) and 126 and 127
.param every_code={abs(vdd-ro_vdd_nom)<1m?1:0}
.param windows={every_code ? ro_trim_max+1 : 18}

* each window is held for t_code, settling and then measured periods counted from its start; a last window
* at mid code with ibias 2% up gives d ln f / d ln I_y, because the mirror carries ibias into y
.param t_code=9.5n
.param t_first=15n
.param settle=5
.param window=3
.param bias_step=1.02
.param ib_first={ro_ibias_min+0.4*(ro_ibias_max-ro_ibias_min)}
.param sensitivity=0.78
.param ib_sweep={ib_first}

* the codes start to change at t_sweep, after the end of the first transient; in the second the ring runs
* t_lead at mid code before the first window
.param t_sweep=1
.param t_lead=2n
.param t_step={t_sweep+windows*t_code}

.csparam target=1e9
.csparam n_windows={windows}
.csparam tcode={t_code}
.csparam tfirst={t_first}
.csparam tlead={t_lead}
.csparam tstop={t_lead+(windows+1)*t_code}
.csparam rise_start={settle}
.csparam rise_end={settle+window}
.csparam n_window={window}
.csparam vhalf={vdd/2}
.csparam ib_a={ib_first}
.csparam exponent={1/sensitivity}
.csparam ib_low={ro_ibias_min/2}
.csparam ib_high={2*ro_ibias_max}
.csparam step_up={bias_step}
.csparam mid={ro_trim_nominal}
.csparam top={ro_trim_max}
.csparam sweep_every_code={every_code}

xdut vdd 0 0 ibias en cap0 cap1 cap2 trim0 trim1 trim2 trim3 trim4 trim5 trim6 out ring_osc
vvdd vdd 0 {vdd}
ven en 0 pwl(0 0 0.2n 0 0.25n {vdd})
ibias ibias 0 pwl(0 {ib_sweep} {t_step} {ib_sweep} {t_step+0.2n} {ib_sweep*bias_step})
cload out 0 5f
xcap cap0 cap1 cap2 cap_code code={ro_cap_nominal} high={vdd}

* code of window i, mid code before the sweep and in the bias window
bcode code 0 v = (time < t_sweep || time >= t_step) ? ro_trim_nominal :
+ every_code ? floor((time-t_sweep)/t_code) :
+ (floor((time-t_sweep)/t_code) < 2) ? floor((time-t_sweep)/t_code) :
+ (floor((time-t_sweep)/t_code) < 16) ? 16*floor(floor((time-t_sweep)/t_code)/2)-1+floor((time-t_sweep)/t_code)
+ -2*floor(floor((time-t_sweep)/t_code)/2) : 110+floor((time-t_sweep)/t_code)

xbits trim0 trim1 trim2 trim3 trim4 trim5 trim6 code trim_bits high={vdd}

.control
set num_threads=1
set numdgt=9

* one window at mid code, then the bias scaled to 1.00 GHz along the power law
tran 1p $&tfirst 0 15p
meas tran ta_start when v(out)=$&vhalf rise=$&rise_start
meas tran ta_end when v(out)=$&vhalf rise=$&rise_end
let ib_found = ib_a*(target*(ta_end-ta_start)/n_window)^exponent
if ib_found < ib_low or ib_found > ib_high
  echo "error: the bias for 1.00 GHz lies far outside the global range"
  quit 1
end

* every window in one transient, the bias carried across the plots in a set variable
set ib_sweep = $&ib_found
alterparam ib_sweep = $ib_sweep
set lead = $&tlead
alterparam t_sweep = $lead
reset
tran 1p $&tstop 0 15p
let f = vector(n_windows+1)
let codes = vector(n_windows)
let k = 0
while k <= n_windows
  let t_from = tlead+k*tcode
  let t_next = t_from+tcode
  meas tran tw_start when v(out)=$&vhalf rise=$&rise_start td=$&t_from
  meas tran tw_end when v(out)=$&vhalf rise=$&rise_end td=$&t_from
  if tw_end > t_next
    echo "error: a code window ran past the next code"
    quit 1
  end
  let f[k] = n_window/(tw_end-tw_start)
  if k < n_windows
    let t_read = t_next-1n
    meas tran code_k find v(code) at=$&t_read
    let codes[k] = code_k
  end
  let k = k+1
end

* half ranges against mid code, and the sensitivity from the bias window
let k = 0
while k < n_windows
  if abs(codes[k]) < 0.5
    let f_low = f[k]
  end
  if abs(codes[k]-mid) < 0.5
    let f_mid = f[k]
  end
  if abs(codes[k]-top) < 0.5
    let f_high = f[k]
  end
  let k = k+1
end
let halfrange_low_pct = 100*(f_mid-f_low)/f_mid
let halfrange_high_pct = 100*(f_high-f_mid)/f_mid
let dlnf_dlni = ln(f[n_windows]/f_mid)/ln(step_up)
let f_mid_ghz = f_mid/1e9
let ibias_ua = $ib_sweep/1e-6

* the windows by code, whose steps python -m censize.ring.trim steps reads from the log
let trim_top = top
let full_sweep = sweep_every_code
print full_sweep trim_top halfrange_low_pct halfrange_high_pct dlnf_dlni f_mid_ghz ibias_ua
let k = 0
while k < n_windows
  let label = floor(codes[k]+0.5)
  let f_code{$&label}_ghz = f[k]/1e9
  print f_code{$&label}_ghz
  let k = k+1
end
.endc
.end
