ring_osc capacitor bank unit, charge taken with its switch on and off
.lib cornerMOSlv.lib mos_tt
.include params.spice
.temp 27
.param vdd=1.2
.param v_top={vdd}
.csparam cap_w={ro_unit_cap_w}
.csparam cap_l={ro_unit_cap_l}
.csparam vtop={v_top}

* switch on
xcap_on chan_on gate_on chan_on 0 sg13_lv_nmos w={ro_unit_cap_w} l={ro_unit_cap_l} ng={ro_unit_cap_ng}
xswitch_on chan_on cap_on 0 0 sg13_lv_nmos w={ro_unit_switch_w} l={ro_unit_switch_l} ng={ro_unit_switch_ng}
xpullup_on chan_on cap_on vdd vdd sg13_lv_pmos w={ro_pullup_w} l={ro_pullup_l} ng={ro_pullup_ng}
vcap_on cap_on 0 {vdd}
vgate_on gate_on 0 pwl(0 0 10n {v_top})

* switch off
xcap_off chan_off gate_off chan_off 0 sg13_lv_nmos w={ro_unit_cap_w} l={ro_unit_cap_l} ng={ro_unit_cap_ng}
xswitch_off chan_off cap_off 0 0 sg13_lv_nmos w={ro_unit_switch_w} l={ro_unit_switch_l} ng={ro_unit_switch_ng}
xpullup_off chan_off cap_off vdd vdd sg13_lv_pmos w={ro_pullup_w} l={ro_pullup_l} ng={ro_pullup_ng}
vcap_off cap_off 0 0
vvdd vdd 0 {vdd}
vgate_off gate_off 0 pwl(0 0 10n {v_top})

.control
set num_threads=1
save all @n.xcap_on.nsg13_lv_nmos[vth]
tran 10p 10n

* charge delivered by each gate source over the ramp
meas tran q_on integ i(vgate_on) from=0 to=10n
meas tran q_off integ i(vgate_off) from=0 to=10n
let q_on_fc = -q_on*1e15
let q_off_fc = -q_off*1e15
let q_switched_fc = q_on_fc-q_off_fc

* inputs of the hand charge, threshold of the capacitor with its switch on
meas tran vt_v find @n.xcap_on.nsg13_lv_nmos[vth] at=10n
meas tran chan_off_v find v(chan_off) at=10n
let v_top_v = vtop
let cap_w_um = cap_w*1e6
let cap_l_um = cap_l*1e6

print q_on_fc q_off_fc q_switched_fc vt_v chan_off_v v_top_v cap_w_um cap_l_um
.endc
.end
