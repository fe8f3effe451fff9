rc transient of some seconds for the tests that stop a search
.param r=1k
r1 in out {r}
c1 out 0 1p
vin in 0 pulse(0 1 0 10p 10p 0.5n 1n)

.control
set num_threads=1
option interp
tran 0.1n 40n 0 0.02p
meas tran v_peak max v(out)
print v_peak
.endc
.end
