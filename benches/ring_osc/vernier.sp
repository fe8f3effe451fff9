ring_osc vernier pair at the corner: global codes on the 8-bit grid, trims to 1.00 GHz and T_slow - 19.6 ps
.lib cornerMOSlv.lib mos_tt
.include ../../cells/ring_osc.spice
.include params.spice
.include codes.spice
.param vdd=1.2
.param hold_codes=0
.param lsb_gain=0.00156
.include vernier_pair.spice
.end
