ring_osc trim steps at every kind of carry, at the biases that put mid code at 0.90 and 1.10 GHz
.lib cornerMOSlv.lib mos_tt
.include ../../cells/ring_osc.spice
.include params.spice
.include codes.spice
.param vdd=1.2

* codes 0 to 4, 7 and 8, both sides of each carry into bit 4, 5 or 6 (15 to 16 up to 111 to 112), 126 and 127
.param n_codes=23
.func band_code(i) {i < 5 ? i : i < 7 ? i+2 : i < 21 ? 16*floor((i-5)/2)+i-8-2*floor((i-7)/2) : i+105}

* windows of 7 settling and 3 measured periods; 13.5 ns holds 10 periods of code 0 at the 0.90 GHz bias. With
* 5 settling periods the code windows read up to 0.01% of f away from runs at static codes
.param t_code=13.5n
.param settle=7
.param window=3
.param t_first=15n
.param ib_a={ro_ibias_min+0.25*(ro_ibias_max-ro_ibias_min)}
.param ib_b={ro_ibias_min+0.6*(ro_ibias_max-ro_ibias_min)}

* the first transient steps ibias from ib_one to ib_two at t_bias and never reaches t_sweep; the second runs
* t_lead at mid code, the codes at the low bias, one window at mid code across the bias step, and the codes at
* the high bias
.param ib_one={ib_a}
.param ib_two={ib_b}
.param t_bias={t_first}
.param t_sweep=1
.param t_lead=2n

.csparam low_ghz=0.9
.csparam high_ghz=1.1
.csparam ib_first={ib_a}
.csparam ib_second={ib_b}
.csparam ib_floor={ro_ibias_min/2}
.csparam ib_ceiling={2*ro_ibias_max}
.csparam tfirst={t_first}
.csparam tstop_first={2*t_first}
.csparam tcode={t_code}
.csparam tlead={t_lead}
.csparam tbias={t_lead+n_codes*t_code}
.csparam tstop={t_lead+(2*n_codes+1)*t_code}
.csparam codes={n_codes}
.csparam rise_start={settle}
.csparam rise_end={settle+window}
.csparam n_window={window}
.csparam vhalf={vdd/2}
.csparam mid={ro_trim_nominal}
.csparam top={ro_trim_max}

xdut vdd 0 0 ibias en cap0 cap1 cap2 trim0 trim1 trim2 trim3 trim4 trim5 trim6 out ring_osc
vvdd vdd 0 {vdd}
ven en 0 pwl(0 0 0.2n 0 0.25n {vdd})
ibias ibias 0 pwl(0 {ib_one} {t_bias} {ib_one} {t_bias+0.2n} {ib_two})
cload out 0 5f
xcap cap0 cap1 cap2 cap_code code={ro_cap_nominal} high={vdd}

bcode code 0 v = (time < t_sweep) ? ro_trim_nominal :
+ (floor((time-t_sweep)/t_code) < n_codes) ? band_code(floor((time-t_sweep)/t_code)) :
+ (floor((time-t_sweep)/t_code) < n_codes+1) ? ro_trim_nominal :
+ (floor((time-t_sweep)/t_code) < 2*n_codes+1) ? band_code(floor((time-t_sweep)/t_code)-n_codes-1) : ro_trim_nominal

xbits trim0 trim1 trim2 trim3 trim4 trim5 trim6 code trim_bits high={vdd}

.control
set num_threads=1
set numdgt=9

* mid code at two biases, and a power law through both for the biases of 0.90 and 1.10 GHz
tran 1p $&tstop_first 0 15p
meas tran ta_start when v(out)=$&vhalf rise=$&rise_start
meas tran ta_end when v(out)=$&vhalf rise=$&rise_end
meas tran tb_start when v(out)=$&vhalf rise=$&rise_start td=$&tfirst
meas tran tb_end when v(out)=$&vhalf rise=$&rise_end td=$&tfirst
if ta_end > tfirst
  echo "error: the first bias window ran past the bias step"
  quit 1
end
let f_a = n_window/(ta_end-ta_start)
let f_b = n_window/(tb_end-tb_start)
let slope = ln(f_b/f_a)/ln(ib_second/ib_first)
let ib_low = ib_first*(1e9*low_ghz/f_a)^(1/slope)
let ib_high = ib_first*(1e9*high_ghz/f_a)^(1/slope)
if ib_low < ib_floor or ib_high > ib_ceiling
  echo "error: the biases for 0.90 and 1.10 GHz lie far outside the global range"
  quit 1
end

set ib_low = $&ib_low
set ib_high = $&ib_high
alterparam ib_one = $ib_low
alterparam ib_two = $ib_high
set bias_at = $&tbias
alterparam t_bias = $bias_at
set lead = $&tlead
alterparam t_sweep = $lead
reset
tran 1p $&tstop 0 15p

* every window but the one across the bias step, whose steps python -m censize.ring.trim band reads from the log
let k = 0
while k < 2*codes+1
  if k <> codes
    let t_from = tlead+k*tcode
    let t_next = t_from+tcode
    meas tran tw_start when v(out)=$&vhalf rise=$&rise_start td=$&t_from
    meas tran tw_end when v(out)=$&vhalf rise=$&rise_end td=$&t_from
    if tw_end > t_next
      echo "error: a code window ran past the next code"
      quit 1
    end
    let f_ghz = n_window/(tw_end-tw_start)/1e9
    let t_read = t_next-1n
    meas tran code_k find v(code) at=$&t_read
    let label = floor(code_k+0.5)
    if k < codes
      let f_low_code{$&label}_ghz = f_ghz
      print f_low_code{$&label}_ghz
    else
      let f_high_code{$&label}_ghz = f_ghz
      print f_high_code{$&label}_ghz
    end
  end
  let k = k+1
end

* each bias's mid-code window must sit near its target, or the steps belong to another bias
let f_mid_low_ghz = f_low_code{$&mid}_ghz
let f_mid_high_ghz = f_high_code{$&mid}_ghz
if abs(f_mid_low_ghz/low_ghz-1) > 0.02 or abs(f_mid_high_ghz/high_ghz-1) > 0.02
  echo "error: mid code runs more than 2% from 0.90 or 1.10 GHz at its bias"
  quit 1
end
let trim_top = top
let ibias_low_ua = $ib_low/1e-6
let ibias_high_ua = $ib_high/1e-6
print trim_top ibias_low_ua ibias_high_ua f_mid_low_ghz f_mid_high_ghz
.endc
.end
