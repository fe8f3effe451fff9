ring_osc vernier pair under mismatch: global codes held at the calibrated values, trims searched
.lib cornerMOSlv.lib mos_tt
.include ../../cells/ring_osc.spice
.include params.spice
.include codes.spice
.include ../../build/ring_osc/calibration.spice
.param vdd=1.2
.param hold_codes=1
.param lsb_gain={cal_trim_gain}
.csparam code_slow_held={cal_code_slow}
.csparam code_fast_held={cal_code_fast}
.include vernier_pair.spice
.end
