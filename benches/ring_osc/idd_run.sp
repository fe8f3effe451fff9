ring_osc supply current, bias and mean V(y) at a target frequency with the nominal codes, from a first guess of the bias
.lib cornerMOSlv.lib mos_tt
.include ../../cells/ring_osc.spice
.include params.spice
.include codes.spice
.param vdd=1.2
.temp 27
.param ib=20u
.param f_target=1e9

* d ln f / d ln ibias near 1.00 GHz, as in the capbank bench
.param sensitivity=0.78
.csparam ib_first={ib}
.csparam target={f_target}
.csparam exponent={1/sensitivity}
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

* 10 settling and 10 measured periods a transient, then a step along the power law
set ib_try = $&ib_first
set found = 0
set tries = 0
while $tries < 4
  let tries_next = $tries+1
  set tries = $&tries_next
  alterparam ib = $ib_try
  reset
  tran 1p 40n 0 19p
  let t_start = -1
  let t_end = -1
  meas tran t_start when v(out)=$&vhalf rise=10
  meas tran t_end when v(out)=$&vhalf rise=20
  if t_start < 0 or t_end < 0
    echo "error: the ring does not complete 20 periods in 40 ns"
    quit 1
  end
  let f_try = 10/(t_end-t_start)
  if abs(f_try/target-1) <= 0.002
    set found = 1
    break
  end
  let ib_next = $ib_try * (target/f_try)^exponent
  set ib_try = $&ib_next
end

if $found = 0
  echo "error: no bias within 0.2% of the target after four transients"
  quit 1
end
meas tran idd_avg avg i(vvdd) from=t_start to=t_end
meas tran vy_run_v avg v(xdut.y) from=t_start to=t_end
let idd_ua = -idd_avg/1e-6
let f_ghz = f_try/1e9
let ibias_ua = $ib_try/1e-6
print idd_ua f_ghz ibias_ua vy_run_v
.endc
.end
