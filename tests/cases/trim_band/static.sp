ring_osc frequency at one static trim code and bias, the second method of trim_band's steps
.lib cornerMOSlv.lib mos_tt
.include ../../../cells/ring_osc.spice
.include ../../../benches/ring_osc/params.spice
.include ../../../benches/ring_osc/codes.spice
.param vdd=1.2
.param code=64
.param ib=20u

xdut vdd 0 0 ibias en cap0 cap1 cap2 trim0 trim1 trim2 trim3 trim4 trim5 trim6 out ring_osc
vvdd vdd 0 {vdd}
ven en 0 pwl(0 0 0.2n 0 0.25n {vdd})
ibias ibias 0 {ib}
cibias ibias 0 100f
cload out 0 5f
xcap cap0 cap1 cap2 cap_code code=0 high={vdd}
xtrim t0 t1 t2 t3 t4 t5 t6 trim_code code={code} high={vdd}
rtrim0 t0 trim0 3k
rtrim1 t1 trim1 3k
rtrim2 t2 trim2 3k
rtrim3 t3 trim3 3k
rtrim4 t4 trim4 3k
rtrim5 t5 trim5 3k
rtrim6 t6 trim6 3k

.control
set num_threads=1
set numdgt=9
tran 1p 25n 0 10p
meas tran t_start when v(out)=0.6 rise=1 td=10n
meas tran t_end when v(out)=0.6 rise=11 td=10n
let f_static_ghz = 10/(t_end-t_start)/1e9
print f_static_ghz
.endc
.end
