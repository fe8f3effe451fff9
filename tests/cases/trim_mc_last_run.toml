# trim_mc of the signoff run of 2026-12-20 (ring_osc design note, section Trim under mismatch): the calibrated bias
# of the extracted netlist at tt_27 and the sigma of f_offset_pct over its 40 samples
bias_ua = 21.4673
sigma_f_pct = 1.36
