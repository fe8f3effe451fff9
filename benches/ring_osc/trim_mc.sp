ring_osc trim range under mismatch at the calibrated bias, codes mid, 0 and max in one transient
.lib cornerMOSlv.lib mos_tt
.include ../../cells/ring_osc.spice
.include params.spice
.include codes.spice
.include ../../build/ring_osc/calibration.spice
.param vdd=1.2

* mid code from enable to t_first, then code 0 and the top code for t_code each, settling and then measured
* periods counted from the start of each window
.param t_first=13n
.param t_code=11n
.param settle_first=6
.param settle=5
.param window=4

.csparam vhalf={vdd/2}
.csparam tfirst={t_first}
.csparam tcode={t_code}
.csparam tstop={t_first+2*t_code}
.csparam rise_first={settle_first}
.csparam rise_start={settle}
.csparam rise_end={settle+window}
.csparam rise_first_end={settle_first+window}
.csparam n_window={window}
.csparam f_ref={cal_f_ref}

xdut vdd 0 0 ibias en cap0 cap1 cap2 tlow tlow tlow tlow tlow tlow ttop out ring_osc
vvdd vdd 0 {vdd}
ven en 0 pwl(0 0 0.2n 0 0.25n {vdd})
ibias ibias 0 {cal_ibias}
cload out 0 5f
xcap cap0 cap1 cap2 cap_code code={ro_cap_nominal} high={vdd}

* bits 0 to 5 low and bit 6 high at mid code, all low, then all high
vlow tlow 0 pwl(0 0 {t_first+t_code} 0 {t_first+t_code+50p} {vdd})
vtop ttop 0 pwl(0 {vdd} {t_first} {vdd} {t_first+50p} 0 {t_first+t_code} 0 {t_first+t_code+50p} {vdd})

.control
set num_threads=1
set numdgt=9
tran 1p $&tstop 0 19p
meas tran tm_start when v(out)=$&vhalf rise=$&rise_first
meas tran tm_end when v(out)=$&vhalf rise=$&rise_first_end
let t_low_from = tfirst
let t_high_from = tfirst+tcode
meas tran tl_start when v(out)=$&vhalf rise=$&rise_start td=$&t_low_from
meas tran tl_end when v(out)=$&vhalf rise=$&rise_end td=$&t_low_from
meas tran th_start when v(out)=$&vhalf rise=$&rise_start td=$&t_high_from
meas tran th_end when v(out)=$&vhalf rise=$&rise_end td=$&t_high_from
if tm_end > t_low_from or tl_end > t_high_from
  echo "error: a code window ran past the next code"
  quit 1
end
let f_mid_ghz = n_window/(tm_end-tm_start)/1e9
let f_low_ghz = n_window/(tl_end-tl_start)/1e9
let f_high_ghz = n_window/(th_end-th_start)/1e9
let f_ref_ghz = f_ref/1e9
print f_low_ghz f_mid_ghz f_high_ghz f_ref_ghz
.endc
.end
