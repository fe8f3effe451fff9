* two bank bits of phase d0 and a dummy load, with Magic's misread on c00
.subckt ring_osc vdd vss vsub ibias en cap0 cap1 cap2 out
X0 c00 d0 c00 vss sg13_lv_nmos ad=57f pd=0.68u as=0.83805p ps=6.2u w=0.3u l=0.22u pre_layout=0
X1 c00 cap0 vss vss sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X2 c01 d0 c01 vss sg13_lv_nmos ad=0.102p pd=1.28u as=57f ps=0.68u w=0.3u l=0.22u pre_layout=0
X3 c01 d0 c01 vss sg13_lv_nmos ad=57f pd=0.68u as=0 ps=0 w=0.3u l=0.22u pre_layout=0
X4 vss cap1 c01 vss sg13_lv_nmos ad=0.102p pd=1.28u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X5 c01 cap1 vss vss sg13_lv_nmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X6 vss d0 vss vss sg13_lv_nmos ad=0.136p pd=1.48u as=15.982p ps=159.9u w=0.4u l=0.13u pre_layout=0
X7 c00 cap0 vdd vdd sg13_lv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
C0 d0 vss 1.2f
.ends
