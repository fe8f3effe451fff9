ring_osc frequency at a given bias with the nominal codes
.lib cornerMOSlv.lib mos_tt
.include ../../cells/ring_osc.spice
.include params.spice
.include codes.spice
.param vdd=1.2
.temp 27
.param ib=20u
.csparam vhalf={vdd/2}

xdut vdd 0 0 ibias en cap0 cap1 cap2 trim0 trim1 trim2 trim3 trim4 trim5 trim6 out ring_osc
vvdd vdd 0 {vdd}
ven en 0 pwl(0 0 0.2n 0 0.25n {vdd})
ibias ibias 0 {ib}
cload out 0 5f
xcap cap0 cap1 cap2 cap_code code={ro_cap_nominal} high={vdd}
xtrim trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim_code code={ro_trim_nominal} high={vdd}

.control
set num_threads=1
tran 1p 40n 0 19p
let t_start = -1
let t_end = -1
meas tran t_start when v(out)=$&vhalf rise=10
meas tran t_end when v(out)=$&vhalf rise=20
if t_start < 0 or t_end < 0
  echo "error: the ring does not complete 20 periods in 40 ns"
  quit 1
end
let f_ghz = 10/(t_end-t_start)/1e9
print f_ghz
.endc
.end
