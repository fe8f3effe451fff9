# the first sizing of ring_osc (1:8 mirror at L = 0.5 um, no keeper), a test case with a large start-up error
cell = "ring_osc"
kit = "ihp-sg13g2"
vdd = 1.2

# global bias DAC range, drawn out of ibias; the top reaches 1.21 GHz at ss_m25
[bias]
min_ua = 3.0
max_ua = 7.6
bits = 8

[codes]
cap = 0
trim = 64

# starving mirror, ratio 1:8 on equal fingers
[device.mdiode]
model = "sg13_lv_pmos"
w_um = 12.0
l_um = 0.5
ng = 2

[device.m0]
model = "sg13_lv_pmos"
w_um = 96.0
l_um = 0.5
ng = 16

# nand stage, d2 and en in, d0 out
[device.mpa]
model = "sg13_lv_pmos"
w_um = 2.5
l_um = 0.13
ng = 2

[device.mpb]
model = "sg13_lv_pmos"
w_um = 0.5
l_um = 0.13
ng = 1

[device.mna]
model = "sg13_lv_nmos"
w_um = 2.2
l_um = 0.13
ng = 2

[device.mnb]
model = "sg13_lv_nmos"
w_um = 2.2
l_um = 0.13
ng = 2

# inverters d0 to d1 and d1 to d2
[device.mp1]
model = "sg13_lv_pmos"
w_um = 2.5
l_um = 0.13
ng = 2

[device.mn1]
model = "sg13_lv_nmos"
w_um = 1.5
l_um = 0.13
ng = 2

[device.mp2]
model = "sg13_lv_pmos"
w_um = 2.5
l_um = 0.13
ng = 2

[device.mn2]
model = "sg13_lv_nmos"
w_um = 1.5
l_um = 0.13
ng = 2

# skewed first buffer stage on d2, copied as the dummy loads on d0 and d1
[device.mpo]
model = "sg13_lv_pmos"
w_um = 0.4
l_um = 0.3
ng = 1

[device.mno]
model = "sg13_lv_nmos"
w_um = 0.4
l_um = 0.13
ng = 1

# second buffer stage, drives out
[device.mpq]
model = "sg13_lv_pmos"
w_um = 0.6
l_um = 0.13
ng = 1

[device.mnq]
model = "sg13_lv_nmos"
w_um = 0.3
l_um = 0.13
ng = 1
