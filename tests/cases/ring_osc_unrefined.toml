# the ring_osc design that signed off before the search of censize ring (commit 898e7eb), kept for the model's tests whose figures were measured on it
cell = "ring_osc"
kit = "ihp-sg13g2"
vdd = 1.2

# global bias DAC range, drawn out of ibias; the top reaches 1.21 GHz at code 0 at ss_m25, the bottom 0.88 GHz at
# code 7 at the fastest corner
[bias]
min_ua = 11.0
max_ua = 34.0
bits = 8

[codes]
cap = 0
trim = 64

# capacitor bank: units of bits 0, 1 and 2 on each phase node
[bank]
units = [1, 2, 4]

# trim dac beside m0 on the same diode, bits 0 to 6 of trim<6:0>: bit k is `parallel` stacks of `series` devices
# of its own. Bits 3 to 6 are fingers of one unit and bits 0 to 2 short stacks, because narrower or longer
# single devices drift from the unit by up to 40% over the corners. Bit 6 carries one finger of m0, so that one
# lsb is 0.2% of the current into y at mid code.
[trim]
device = ["mtrim0", "mtrim1", "mtrim2", "mtrim", "mtrim", "mtrim", "mtrim"]
series = [4, 2, 2, 1, 1, 1, 1]
parallel = [1, 1, 1, 1, 2, 4, 8]

# starving mirror, diode and m0 on fingers of one width
[device.mdiode]
model = "sg13_lv_pmos"
w_um = 29.6
l_um = 0.3
ng = 4

[device.m0]
model = "sg13_lv_pmos"
w_um = 51.8
l_um = 0.3
ng = 7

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

# keeper: a pmos and an nmos diode from y to vss through a switch that is on while en is low, and the inverter of en
[device.mkeep]
model = "sg13_lv_pmos"
w_um = 0.95
l_um = 0.13
ng = 1

[device.mkeepn]
model = "sg13_lv_nmos"
w_um = 0.3
l_um = 0.5
ng = 1

[device.mswitch]
model = "sg13_lv_nmos"
w_um = 1.0
l_um = 0.13
ng = 1

[device.mpinv]
model = "sg13_lv_pmos"
w_um = 0.5
l_um = 0.13
ng = 1

[device.mninv]
model = "sg13_lv_nmos"
w_um = 0.3
l_um = 0.13
ng = 1

# trim units, the switch from each bit to y (as wide as the bit has parallel units, so that every bit drops the
# same voltage), the pull-up that holds an off bit's drain at vdd, and the inverter that drives the switch.
# Without the pull-up an off bit's drain creeps up to vdd on the bit's own current, and its coupling into the
# mirror gate stretches the settling after a code step from 6 to over 10 periods.
[device.mtrim]
model = "sg13_lv_pmos"
w_um = 0.87
l_um = 0.3
ng = 1

[device.mtrim2]
model = "sg13_lv_pmos"
w_um = 0.92
l_um = 0.3
ng = 1

[device.mtrim1]
model = "sg13_lv_pmos"
w_um = 0.47
l_um = 0.3
ng = 1

[device.mtrim0]
model = "sg13_lv_pmos"
w_um = 0.43
l_um = 0.3
ng = 1

[device.mtrimsw]
model = "sg13_lv_pmos"
w_um = 0.5
l_um = 0.13
ng = 1

[device.mtrimup]
model = "sg13_lv_pmos"
w_um = 0.3
l_um = 0.13
ng = 1

[device.mtrimp]
model = "sg13_lv_pmos"
w_um = 0.3
l_um = 0.13
ng = 1

[device.mtrimn]
model = "sg13_lv_nmos"
w_um = 0.3
l_um = 0.13
ng = 1

# bank unit: an nmos capacitor on the phase node whose channel reaches vss through its own switch, and the
# pull-up of each bit, which holds the channels at vdd while the bit is off
[device.mcap]
model = "sg13_lv_nmos"
w_um = 0.3
l_um = 0.22
ng = 1

[device.mcapsw]
model = "sg13_lv_nmos"
w_um = 0.3
l_um = 0.13
ng = 1

[device.mcapup]
model = "sg13_lv_pmos"
w_um = 0.3
l_um = 0.13
ng = 1
