ring_osc tuning range, top of the global bias range at bank code 0 and bottom at code 7
.lib cornerMOSlv.lib mos_tt
.include ../../cells/ring_osc.spice
.include params.spice
.include codes.spice
.param vdd=1.2
* the windows leave room for a top frequency of 0.6 GHz and a bottom one of 0.28 GHz, so that a faulted design
* with a weak mirror is measured rather than void
.param t_switch=22n
.csparam vhalf={vdd/2}
.csparam tswitch={t_switch}

xdut vdd 0 0 ibias en cap cap cap trim0 trim1 trim2 trim3 trim4 trim5 trim6 out ring_osc
vvdd vdd 0 {vdd}
ven en 0 pwl(0 0 0.2n 0 0.25n {vdd})
ibias ibias 0 pwl(0 {ro_ibias_max} {t_switch} {ro_ibias_max} {t_switch+0.5n} {ro_ibias_min})
vcap cap 0 pwl(0 0 {t_switch} 0 {t_switch+50p} {vdd})
cload out 0 5f

* trim at its nominal code
xtrim trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim_code code={ro_trim_nominal} high={vdd}

.control
set num_threads=1
tran 1p 66n 0 19p

* top of the range, 5 settling periods then 8 measured
meas tran t_hi_start when v(out)=$&vhalf rise=5
meas tran t_hi_end when v(out)=$&vhalf rise=13
if t_hi_end > tswitch
  echo "error: the window at the top of the bias range ran past the switch to the bottom"
  quit 1
end
let f_max_ghz = 8/(t_hi_end-t_hi_start)/1e9
let vsd = v(vdd)-v(xdut.y)
meas tran vy_mean_v avg v(xdut.y) from=t_hi_start to=t_hi_end
meas tran vsd_m0_v avg vsd from=t_hi_start to=t_hi_end

* bottom of the range, 5 settling periods after the switch, which leave under 0.06% of error, then 6 measured
meas tran t_lo_start when v(out)=$&vhalf rise=5 td=$&tswitch
meas tran t_lo_end when v(out)=$&vhalf rise=11 td=$&tswitch
let f_min_ghz = 6/(t_lo_end-t_lo_start)/1e9

print f_max_ghz f_min_ghz vy_mean_v vsd_m0_v
.endc
.end
