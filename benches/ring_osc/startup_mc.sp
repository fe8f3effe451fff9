ring_osc start-up after enable under mismatch at the calibrated 1.00 GHz bias, bank code 0, trim at mid code
.lib cornerMOSlv.lib mos_tt
.include ../../cells/ring_osc.spice
.include params.spice
.include codes.spice
.include ../../build/ring_osc/calibration.spice
.param vdd=1.2
.param t_enable=5n

* the counts of the startup bench and censize.ring.startup: 51 periods read, then edges 52 to 62 as the settled period
.param settled_from=52
.param settled_periods=10

.csparam n_settled={settled_periods}
.csparam rise_settled_start={settled_from}
.csparam rise_settled_end={settled_from+settled_periods}
.csparam t_stop={t_enable+1n*(settled_from+settled_periods+8)}
.csparam vhalf={vdd/2}
.csparam tenable={t_enable}
.csparam trim_mid={ro_trim_nominal}

xdut vdd 0 0 ibias en cap0 cap1 cap2 trim0 trim1 trim2 trim3 trim4 trim5 trim6 out ring_osc
vvdd vdd 0 {vdd}
ven en 0 pwl(0 0 {t_enable} 0 {t_enable+50p} {vdd})
ibias ibias 0 {cal_ibias}
cload out 0 5f
xcap cap0 cap1 cap2 cap_code code={ro_cap_nominal} high={vdd}
xtrim trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim_code code={ro_trim_nominal} high={vdd}

.control
set num_threads=1

* the operating point is taken with en low, so y and the mirror gate start settled
tran 1p $&t_stop 0 19p
let tc_start = -1
let tc_end = -1
meas tran tc_start when v(out)=$&vhalf rise=$&rise_settled_start td=$&tenable
meas tran tc_end when v(out)=$&vhalf rise=$&rise_settled_end td=$&tenable
if tc_start < 0 or tc_end < 0
  echo "error: the ring does not reach the settled window after enable"
  quit 1
end
wrdata startup_trim{$&trim_mid}.txt v(out) v(en) v(vdd)
meas tran idd_off avg i(vvdd) from=1n to=$&tenable
let idd_off_ua = -idd_off/1e-6
let f_ghz = n_settled/(tc_end-tc_start)/1e9
print idd_off_ua f_ghz
.endc
.end
