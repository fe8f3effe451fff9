ring_osc design note
====================

design/ring_osc.toml holds the design that ``censize ring --trials`` wrote (trial 34, see Refinement on ngspice), with the widths of the trim DAC's stacks set afterwards by the band study (Trim DAC, Stack widths over the band), whose circuit, sizes and measured rows the ring_osc datasheet gives. The search kept the topology of the unrefined design, which the sections below on the headroom, the bank, the trim DAC and the start-up describe, and moved its sizes. The unrefined design (commit 898e7eb) had a diode of 29.6 um and M0 of 51.8 um at a ratio of 1:2, core pull-ups of 2.5 um, a keeper of 0.95/0.13 and 0.3/0.5 um, a bank unit of 0.3/0.22 um, a buffer of 0.4, 0.4, 0.6 and 0.3 um, trim units of 0.87, 0.92, 0.47 and 0.43 um and a bias range of 11.0 to 34.0 uA. The studies below that name it were made on that design and have not been made again.

Headroom
--------

The first sizing rule is the plan's headroom rule: 1.21 GHz at ss_m25 at the top of the global bias range, with V(y) at most vdd - Vdsat(M0) - 50 mV, so that M0 stays saturated (plan review finding R2). The core is made strong against its fixed load, and M0 is wide (W/L = 197, now shared between M0 and the trim DAC at mid code) so that its Vdsat stays near 0.12 V. The table was made on the schematic by ``make headroom`` (study/ring_osc/sizing.py headroom, 2026-12-20) with the mirror before the trim DAC and the bank at code 0, once without wiring and once with a wiring allowance of 3 fF on each phase node. Vdsat is the PSP model's vdss of M0, averaged over the measured periods. tests/test_headroom.py compares vdss with 2 ID / gm at one point near M0's operating point (0.142 V against 0.127 V at 70 uA, tt_27). The margin is vdd - Vdsat - 50 mV - V(y).

.. list-table::
   :header-rows: 1

   * - corner
     - wiring (fF)
     - f at I_max (GHz)
     - V(y) (V)
     - vdd - V(y) (V)
     - Vdsat of M0 (V)
     - margin at I_max (mV)
     - margin at 1.21 GHz (mV)
   * - ss_m25
     - 0
     - 1.478
     - 0.881
     - 0.199
     - 0.120
     - +28
     - +70
   * - ss_m25
     - 3
     - 1.229
     - 0.882
     - 0.198
     - 0.120
     - +27
     - +31
   * - ss_75
     - 0
     - 1.596
     - 0.869
     - 0.211
     - 0.156
     - +5
     - +70
   * - ss_75
     - 3
     - 1.324
     - 0.870
     - 0.210
     - 0.156
     - +4
     - +27

The rule holds at both slow corners, at 1.21 GHz and at the top of the range. ss_75 has the smaller margin, because M0's Vdsat grows with temperature, and it sets the top of the range: at 35.0 uA the margin at I_max was -2 mV there (``make headroom`` with that range, 2026-12-20), so the range ends at 34.0 uA. The bank makes the ring need more current at the same V(y), which is why the margins at 1.21 GHz are smaller than before the bank (+61 and +60 mV). After extraction the tune bench prints V(y) and vdd - V(y) at every corner (ring_osc datasheet, Specification).

Capacitor bank
--------------

The pull-ups of the bank (ring_osc datasheet, Capacitor bank) are not in the plan. Without them an off unit's channel node floats on its junctions, and every period the phase node pumps charge into it through the gate. The node then drifts over some 40 periods to a level that depends on how long the ring has run, and a started ring carries a different bank load than a settled one. The start-up advance reached 82 ps against 19.6 ps allowed (candidate floating below). A signoff run without pull-ups on the first bank layout, made during the layout work and not part of a committed study, gave steps of only 0.10 to 0.24% after extraction, with the misread junction area described below on the floating nodes. With the node held at ``vdd`` the off state is fixed, and the advance is 12 ps.

Unit size
~~~~~~~~~

The unit is the smallest width that takes a contact, 0.3 um, because the overlap capacitance that loads every node at code 0 grows with the width and the switched channel charge with the area. Its length sets the step. The plan asks for every step to be at least 0.7% at ss_m25 after extraction and about 1.4% at tt_27, and for f_max at ss_m25 to stay at 1.21 GHz with bank code 0. The table was made on the schematic by ``make bank`` (study/ring_osc/bank.py candidates, 2026-12-20), each candidate being design/ring_osc.toml with its own unit and a wiring allowance of 3.5 fF on each phase node. The capbank bench runs at tt_27 and ss_m25, the tune bench at ss_m25 and the startup bench at every corner, through ``signoff sim --schematic``. The worst corner of each start-up figure is given with it.

.. list-table::
   :header-rows: 1

   * - candidate
     - unit W/L (um)
     - pull-ups
     - smallest step, tt_27 (%)
     - smallest step, ss_m25 (%)
     - f_max, ss_m25 (GHz)
     - period_err_ps, worst corner
     - advance_ps, worst corner
   * - floating
     - 0.3/0.18
     - no
     - 1.194
     - 1.068
     - 1.2464
     - 4.60 (ss_75)
     - 81.98 (sf_75)
   * - pulled_short
     - 0.3/0.18
     - yes
     - 0.954
     - 0.858
     - 1.2033
     - 10.02 (ss_75)
     - 12.21 (ss_75)
   * - chosen
     - 0.3/0.22
     - yes
     - 1.296
     - 1.163
     - 1.1954
     - 10.01 (ss_75)
     - 12.18 (ss_75)
   * - pulled_long
     - 0.3/0.26
     - yes
     - 1.631
     - 1.467
     - 1.1878
     - 9.99 (ss_75)
     - 12.12 (ss_75)

The chosen length of 0.22 um gives 1.30% at tt_27 and 1.16% at ss_m25 on the schematic, and 0.97% at ss_m25 after extraction (with the trim DAC). A length of 0.18 um would leave 0.86% on the schematic, too close to 0.7% for an allowance that stands in for the extraction. The bank's off state and its wiring load every phase node at code 0. Before the bank, the signoff run gave f_max = 1.381 GHz at ss_m25 with the range's top at 30.4 uA. With the bank the top was raised to 34.0 uA, as far as the headroom rule allows at ss_75 (see Headroom), and f_max at ss_m25 is 1.212 GHz. The period error of the pulled candidates is 10.0 ps at ss_75 on the schematic with the allowance, above the 9.8 ps of the row, and 7.2 ps after extraction (see Start-up after enable).

Frequency against code
~~~~~~~~~~~~~~~~~~~~~~

The capbank bench (ring_osc datasheet, Benches) runs at every corner at the corner's own 1.00 GHz bias. The table comes from ``signoff run signoff/osc_domain.toml`` (2026-12-20, on the unrefined design, with the trim DAC at mid code) on the extracted netlist, in GHz. The bias lands within 0.25% of 1.00 GHz at code 0 at every corner.

.. list-table::
   :header-rows: 1

   * - corner
     - ibias (uA)
     - code 0
     - code 1
     - code 2
     - code 3
     - code 4
     - code 5
     - code 6
     - code 7
     - smallest step (%)
   * - tt_27
     - 21.48
     - 1.0004
     - 0.9888
     - 0.9773
     - 0.9661
     - 0.9547
     - 0.9439
     - 0.9334
     - 0.9232
     - 1.095
   * - ff_m25
     - 19.47
     - 0.9995
     - 0.9865
     - 0.9737
     - 0.9613
     - 0.9489
     - 0.9370
     - 0.9254
     - 0.9142
     - 1.219
   * - ss_m25
     - 26.42
     - 1.0007
     - 0.9905
     - 0.9804
     - 0.9704
     - 0.9601
     - 0.9506
     - 0.9411
     - 0.9320
     - 0.970
   * - ss_75
     - 23.62
     - 0.9988
     - 0.9882
     - 0.9777
     - 0.9675
     - 0.9566
     - 0.9468
     - 0.9371
     - 0.9277
     - 1.005
   * - sf_m25
     - 21.77
     - 1.0013
     - 0.9904
     - 0.9796
     - 0.9691
     - 0.9585
     - 0.9484
     - 0.9385
     - 0.9288
     - 1.034
   * - sf_75
     - 20.44
     - 0.9998
     - 0.9891
     - 0.9784
     - 0.9679
     - 0.9572
     - 0.9472
     - 0.9373
     - 0.9277
     - 1.025
   * - fs_m25
     - 22.57
     - 1.0025
     - 0.9899
     - 0.9773
     - 0.9652
     - 0.9529
     - 0.9414
     - 0.9300
     - 0.9190
     - 1.184
   * - fs_75
     - 21.08
     - 0.9997
     - 0.9872
     - 0.9747
     - 0.9625
     - 0.9500
     - 0.9385
     - 0.9271
     - 0.9162
     - 1.180

The frequency falls monotonically at every corner. The steps are 0.97 to 1.30% and the whole range from code 0 to 7 is 6.9 to 8.5%. The smallest step is between codes 6 and 7 everywhere, where the node is heaviest, and the step from code 3 to 4, where the four units of bit 2 replace the three of bits 0 and 1, is the largest or close to it. Row (3) asks for at least 0.5%.

One unit against the hand value
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

benches/ring_osc/bank_unit.sp drives the gates of two copies of one unit, the switch on in one and off in the other, with the same slow ramp from 0 to v_top and integrates their source currents. The difference is the charge that switching the unit on adds to a rising edge. The hand value is C_ox W L_eff (v_top - V_T), with V_T from the model's operating point at the top of the ramp and L_eff the drawn length less the model's overlap length at each end (censize.ring.bank). C_ox is the gate capacitance in inversion, from TGOXPW of 2.65 nm (SG13G2 Process Specification, section 2.16 Layer Thickness Values), which is measured by Cox extrapolation and holds the inversion layer and the poly depletion. The model's physical toxo of 2.24 nm gives the last column. The table was made by ``make bank`` (study/ring_osc/bank.py unit, 2026-12-20) at each corner's vdd.

.. list-table::
   :header-rows: 1

   * - corner
     - v_top (V)
     - V_T (V)
     - q_on (fC)
     - q_off (fC)
     - switched (fC)
     - hand (fC)
     - bench / hand
     - hand from the model's toxo (fC)
   * - tt_27
     - 1.200
     - 0.358
     - 0.9186
     - 0.4866
     - 0.4320
     - 0.5303
     - 0.815
     - 0.6273
   * - ss_m25
     - 1.080
     - 0.454
     - 0.7446
     - 0.4336
     - 0.3110
     - 0.3793
     - 0.820
     - 0.4487
   * - ff_m25
     - 1.320
     - 0.317
     - 1.1002
     - 0.5413
     - 0.5588
     - 0.6579
     - 0.849
     - 0.7782

The bench takes 0.82 to 0.85 of the hand value at the three corners. tests/test_bank_unit.py runs the same bench and fails outside 1/1.35 to 1.35, which a factor of 2 cannot pass. The first form of the hand value used the model's toxo and read 0.69 to 0.72 of the bench (last column), below the band. The change to the electrical thickness was made after that reading, so the band's margin was not chosen blind. The charge at the phase node's real swing is smaller, 0.23 fC at tt_27 (0.82 V) and 0.20 fC at ss_m25 (0.87 V) from ``study/ring_osc/bank.py unit --v-top tt_27=0.82 ss_m25=0.87 ff_m25=0.9``.

Extraction of the bank
~~~~~~~~~~~~~~~~~~~~~~

signoff's LVS compares the bank capacitors as devices. In a copy of the project with the first bank layout (unit length 0.18 um), each of these one-line changes of the schematic made LVS fail with the layout unchanged: a capacitor's gate moved from ``d1`` to ``d2``, a width changed by 10%, a length changed from 0.18 to 0.2 um, and a capacitor's source moved to ``vss``. The extracted netlist, however, gives one finger of each bank node the node's Metal1 area and perimeter as its source and drain diffusion (for ``c22`` as = 2.2472 um2 and ps = 30 um, where the node's drawn NMOS diffusion is at most 1.37 um2), because the capacitor's source and drain are one net. This stands as the pending row ring_osc:pex_bank_sd, whose reason starts with 'tool:'. ``make bank-pex`` (censize.ring.pex) is the check that stands in. It finds every bank capacitor whose extracted diffusion exceeds the largest that its node can have as drawn, writes the netlist again with the drawn diffusion of one side for each, and runs capbank at ss_m25 on both. The misread moved step_min_pct from 0.9813 to 0.9822% (0.09%, ``make bank-pex``, 2026-12-20) on the unrefined design, and from 1.1195 to 1.1202% (0.06%, ``make bank-pex``, 2026-12-20) on the written design, because the switch or the pull-up holds ``cPK`` at a rail and the extra junction capacitance hardly moves. The check fails when the two differ by more than 5% of the step, and tests/test_pex.py tests it on a small netlist.

Trim DAC
--------

The circuit of the trim DAC is given in the ring_osc datasheet (Trim DAC). At mid code 64 only bit 6 is on, and M0 (7 fingers of 7.4/0.3 um) and bit 6 carry the current that M0 carried alone before the DAC. One LSB is then 0.20% of that current (bit 6 is 1.031 fingers of M0 at tt_27, ``make trim-study``), and the code runs the current from 87.2% to 112.6% of it. The trim gain measured on the extracted netlist at tt_27 is 0.162% of the frequency a code (``make calibrate``, the mean of d ln f per code between codes 0 and 127).

.. list-table::
   :header-rows: 1

   * - bit
     - weight (LSB)
     - construction
     - switch W (um)
   * - 6
     - 64
     - 8 parallel units of 0.87/0.3 um
     - 4.0
   * - 5
     - 32
     - 4 parallel units
     - 2.0
   * - 4
     - 16
     - 2 parallel units
     - 1.0
   * - 3
     - 8
     - 1 unit
     - 0.5
   * - 2
     - 4
     - 2 devices of 0.92/0.3 um in series
     - 0.5
   * - 1
     - 2
     - 2 devices of 0.47/0.3 um in series
     - 0.5
   * - 0
     - 1
     - 4 devices of 0.43/0.3 um in series
     - 0.5

Bits 3 to 6 are fingers of one unit, and the small bits are series stacks. The LSB would be a W/L of 0.39 at the mirror's length, below one minimum-width device, and a narrower or longer single device drifts from the unit over the corners: PSP gives narrow PMOS more current per width than wide ones, and that excess grows at fast PMOS corners and shrinks at slow ones. The DC study of the bit currents (``make trim-study``, ratios, 2026-12-20) tunes three constructions to exact binary weights at tt_27 and gives the steps of every code at the other corners, in LSB of that corner:

.. list-table::
   :header-rows: 1

   * - construction
     - largest step (LSB), corner and code
     - smallest step (LSB), corner and code
   * - every bit one device at L = 0.3 um, width scaled, bits 0 and 1 at 0.3 um wide and longer
     - 2.66, ss_m25, 63 to 64
     - -1.98, ff_m25, 63 to 64
   * - bits 3 to 6 units of 0.925/0.3 um, bits 0 to 2 single narrow or long devices
     - 1.60, ss_75, 15 to 16
     - -0.49, ff_m25, 63 to 64
   * - chosen: bits 3 to 6 units of 0.87/0.3 um, bits 0 to 2 stacks
     - 1.34, ss_m25, 15 to 16
     - 0.74, ff_m25, 3 to 4

The stacks track the unit within a few percent, because a stack of equal devices keeps their width and only divides their current. Only the chosen construction is monotonic at every corner in this study. Each finger of the layout is a device of the extracted netlist, so the construction also sets the CPU time of every bench. It adds 23 unit devices, 7 switches, 7 pull-ups and 14 inverter devices (141 devices in the extracted netlist against 91 before). A DAC of 127 identical units would have matched better and cost some 100 devices more.

The switch of each bit is as wide as the bit has parallel units, so every bit loses the same drop across its switch, and the carries do not see bit 6 weakened by its switch alone. In a first schematic trial with one 1 um switch for every bit, which is not part of a committed study, the step at the major carry was half the mean step. The pull-ups shorten the settling after a code step. Without them an off bit's drain rises to ``vdd`` only on the bit's own current, which takes several ns for the small bits, and its rise couples into the mirror gate through the units' gate-drain capacitance. The settling study on the schematic at tt_27 (``make trim-study``, settle, 2026-12-20) gives the error of each period after the step 63 to 64, against the settled period of 829.9 ps:

.. list-table::
   :header-rows: 1

   * - period after the step
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 8
     - 10
   * - with pull-ups (ps)
     - +6.32
     - +2.53
     - +0.90
     - +0.31
     - +0.10
     - +0.04
     - +0.01
     - +0.00
   * - without pull-ups (ps)
     - +5.69
     - +5.45
     - +2.73
     - +1.28
     - +0.65
     - +0.35
     - +0.12
     - +0.03

With the pull-ups every error falls by about a factor of three a period, so the trim windows settle 5 periods after a code step and leave 0.1 ps or less, under a tenth of an LSB step.

The small bits at 0.475 um gave a step of 0.241% from code 0 to 1 at sf_75 in the first signoff run, against 0.25% allowed. Bit 0 was narrowed to 0.43 um, which brought that step to 0.225% in a run of the trim bench on the extracted netlist of that variant (``signoff sim`` at four corners, not part of a committed study).

Stack widths over the band
~~~~~~~~~~~~~~~~~~~~~~~~~~

The stacks of bits 0 to 2 drift against the unit with the PMOS corner. At fs_m25 they carry less than their binary share, so the carries 7 to 8 and into the upper bits are the largest steps, and at sf_75 they carry more, so bit 0's own step is. The bias for 0.90 GHz with bank code 0 is the lowest at which the ring runs in the band, and there every step is largest. The search (Refinement on ngspice) matched the stacks to their binary shares in a DC run at tt_27, and those widths left the carry 7 to 8 at 0.2534% at fs_m25 in trim_band after extraction, against the 0.25% of row (4). A wider set of stacks lowers the carries at fs_m25 but raises bit 0 at sf_75, so bit 0 is made narrower and bits 1 and 2 wider. A linear estimate of the steps from the bit currents of that run, which is not part of a committed study, put the worst step of the balanced widths at 0.223%.

The study (``make trim-band``, study/ring_osc/trim.py band, 2026-12-21) runs trim_band on the extracted netlist of the committed layout with the widths of the stack devices replaced. Their diffusion areas scale with the width, while their perimeters and the wiring stay as drawn. The first table gives the largest step in %, with its codes, at the bias for 0.90 GHz, where every largest step lay, and the smallest signed step of every corner:

.. list-table::
   :header-rows: 1

   * - corner
     - matched at tt_27, 0.48 / 0.47 / 0.95 um
     - all 3.5% wider, 0.495 / 0.485 / 0.985 um
     - balanced, 0.455 / 0.485 / 1.0 um
   * - tt_27
     - 0.1986 (0 to 1)
     - 0.2043 (0 to 1)
     - 0.1984 (3 to 4)
   * - ss_m25
     - 0.1865 (0 to 1)
     - 0.1928 (0 to 1)
     - 0.2192 (3 to 4)
   * - ss_75
     - 0.1974 (0 to 1)
     - 0.2031 (0 to 1)
     - 0.2146 (3 to 4)
   * - ff_m25
     - 0.2212 (7 to 8)
     - 0.2227 (0 to 1)
     - 0.2176 (1 to 2)
   * - sf_m25
     - 0.2120 (7 to 8)
     - 0.2119 (0 to 1)
     - 0.2015 (1 to 2)
   * - sf_75
     - 0.2261 (0 to 1)
     - 0.2320 (0 to 1)
     - 0.2182 (1 to 2)
   * - fs_m25
     - 0.2534 (7 to 8)
     - 0.2128 (7 to 8)
     - 0.2194 (7 to 8)
   * - fs_75
     - 0.1945 (0 to 1)
     - 0.1999 (0 to 1)
     - 0.2141 (3 to 4)
   * - smallest step
     - 0.0661 (sf_75)
     - 0.0294 (sf_75)
     - 0.0330 (sf_75)

The second table gives bits 0, 1 and 2 in eighths of bit 3, read from the steps 0 to 1, 1 to 2, 3 to 4 and 7 to 8 at the 0.90 GHz bias with one frequency step per eighth over codes 0 to 8:

.. list-table::
   :header-rows: 1

   * - corner
     - matched at tt_27
     - balanced
   * - tt_27
     - 1.063 / 2.005 / 3.952
     - 1.013 / 2.068 / 4.143
   * - ss_m25
     - 1.047 / 1.929 / 4.015
     - 0.989 / 1.996 / 4.216
   * - ss_75
     - 1.085 / 2.014 / 4.085
     - 1.028 / 2.079 / 4.286
   * - ff_m25
     - 1.076 / 2.052 / 3.778
     - 1.039 / 2.124 / 3.959
   * - sf_m25
     - 1.067 / 2.009 / 3.828
     - 1.024 / 2.064 / 4.017
   * - sf_75
     - 1.157 / 2.167 / 4.039
     - 1.111 / 2.227 / 4.235
   * - fs_m25
     - 0.957 / 1.842 / 3.811
     - 0.898 / 1.908 / 3.989
   * - fs_75
     - 1.056 / 2.007 / 4.040
     - 1.004 / 2.070 / 4.235

The balanced widths, which design/ring_osc.toml draws, leave 0.2194% at fs_m25 (carry 7 to 8) as the worst step, and every corner lies within 0.021% of it. The smallest step is positive at every corner, so the trim stays monotonic without mismatch. A run of the same study with the bench's earlier 5 settling periods read the matched widths at 0.2542% at fs_m25 against 0.2534% from ``signoff sim`` on their own layout, so replacing the widths in place moved that step by 0.0008%. The units of bits 3 to 6 are unchanged, so code 0 and mid code carry the same current as before. The signoff run of the balanced widths reads the same supply current at 1.00 GHz (77.65 uA) and the same trim offset sigma (0.136) as the run before the change (ring_osc datasheet, Specification).

Calibration of the unrefined design
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make calibrate`` (ring_osc datasheet, Calibration) took the global codes of the unrefined design from its 8-bit grid (11.0 to 34.0 uA, 0.0902 uA a code).

.. list-table::
   :header-rows: 1

   * - value (``make calibrate``, 2026-12-20)
     - name in the file
     - value
   * - bias for 1.00 GHz at mid codes
     - cal_ibias
     - 21.467 uA
   * - mid-code frequency at that bias
     - cal_f_ref
     - 0.99997 GHz
   * - trim gain
     - cal_trim_gain
     - 0.1619% a code
   * - global codes of the slow and the fast copy
     - cal_code_slow, cal_code_fast
     - 116 and 122

Trim after extraction
~~~~~~~~~~~~~~~~~~~~~

From the signoff run of 2026-12-20 on the unrefined design, with the trim bench of the ring_osc datasheet (Trim sweep):

.. list-table::
   :header-rows: 1

   * - corner
     - largest step in magnitude (%), at most 0.25
     - lower code of that step
     - smallest signed step (%)
     - half range below / above mid (% of f)
     - d ln f / d ln I_y
     - bias (uA)
   * - tt_27
     - 0.209
     - 1
     - 0.107
     - 10.46 / 9.97
     - 0.777
     - 21.48
   * - ff_m25
     - 0.215
     - 0
     - 0.144
     - 11.12 / 10.60
     - 0.793
     - 19.47
   * - ss_m25
     - 0.178
     - 0
     - 0.110
     - 9.89 / 9.39
     - 0.771
     - 26.42
   * - ss_75
     - 0.189
     - 0
     - 0.089
     - 10.05 / 9.56
     - 0.765
     - 23.62
   * - sf_m25
     - 0.200
     - 0
     - 0.132
     - 10.80 / 10.29
     - 0.792
     - 21.76
   * - sf_75
     - 0.225
     - 0
     - 0.055
     - 10.70 / 10.22
     - 0.762
     - 20.44
   * - fs_m25
     - 0.224
     - 15
     - 0.125
     - 10.25 / 9.75
     - 0.801
     - 22.57
   * - fs_75
     - 0.188
     - 0
     - 0.104
     - 10.26 / 9.75
     - 0.771
     - 21.08

The trim is monotonic at every corner. The largest steps come from the small bits: at tt_27 the step from code 1 to 2 (0.209%), at sf_75 the step from 0 to 1 (0.225%), and at fs_m25 the carry into 16 (0.224%), where the stacks are weaker than the unit at a slow PMOS. The frequency against code at tt_27, from the same run:

.. list-table::
   :header-rows: 1

   * - code
     - 0
     - 1
     - 15
     - 16
     - 31
     - 32
     - 47
     - 48
     - 63
     - 64
     - 79
     - 80
     - 95
     - 96
     - 111
     - 112
     - 126
     - 127
   * - f (GHz)
     - 0.8960
     - 0.8978
     - 0.9213
     - 0.9227
     - 0.9476
     - 0.9490
     - 0.9737
     - 0.9751
     - 0.9995
     - 1.0007
     - 1.0250
     - 1.0264
     - 1.0505
     - 1.0517
     - 1.0757
     - 1.0768
     - 1.0993
     - 1.1005

The 127 steps at tt_27 average 0.162%. Their largest is 0.209% and their smallest 0.107% (106 to 107). The carries into 16, 32, 48, 64, 80, 96 and 112 are 0.154, 0.149, 0.140, 0.123, 0.137, 0.123 and 0.108%, each below its neighbours, so bits 0 to 2 run a little strong at tt_27 after extraction.

Trim under mismatch
~~~~~~~~~~~~~~~~~~~

From the signoff run of 2026-12-20 on the unrefined design, with trim_mc (ring_osc datasheet, Trim offset) at the calibrated bias of 21.467 uA:

.. list-table::
   :header-rows: 1

   * - figure over 40 samples
     - mean
     - sigma
     - least
     - greatest
   * - f at code 0 (GHz)
     - 0.8944
     - 0.0125
     - 0.8732
     - 0.9173
   * - f_mid (GHz)
     - 0.9986
     - 0.0136
     - 0.9765
     - 1.0283
   * - f at code 127 (GHz)
     - 1.0986
     - 0.0148
     - 1.0744
     - 1.1365
   * - f_offset_pct (%)
     - -0.13
     - 1.36
     - -2.35
     - +2.83
   * - offset_over_halfrange
     - -0.015
     - 0.135
     - -0.240
     - +0.262

The row allows a sigma of 0.25 and the run gives 0.135, so the half range covers 7.4 sigma_f where the row asks for 4. sigma_f is 1.36% against the plan's budget of 2.0%. The samples fall into bins of f_mid - f_ref as follows: 3 from -3 to -2%, 9 from -2 to -1%, 8 from -1 to 0%, 12 from 0 to +1%, 6 from +1 to +2% and 2 from +2 to +3%. The sigma of offset_over_halfrange worked out again from the 40 logs with f_ref from the calibration file is 0.1348, as signoff reports it.

Vernier pair
------------

From the signoff run of 2026-12-20 on the unrefined design, with the benches of the ring_osc datasheet (Vernier benches):

.. list-table::
   :header-rows: 1

   * - corner
     - global codes slow / fast
     - trims slow / fast
     - f_slow (GHz)
     - t_lsb_ps, 17.6 to 21.6
     - first period slow / fast (ps)
   * - tt_27
     - 116 / 122
     - 64 / 64
     - 1.0000
     - 19.38
     - +1.62 / +1.17
   * - ff_m25
     - 94 / 99
     - 64 / 65
     - 0.9999
     - 19.64
     - +5.09 / +5.11
   * - ss_m25
     - 170 / 178
     - 64 / 63
     - 0.9984
     - 19.59
     - +0.33 / +0.09
   * - ss_75
     - 140 / 147
     - 65 / 65
     - 1.0006
     - 19.96
     - -3.55 / -3.80
   * - sf_m25
     - 119 / 125
     - 64 / 64
     - 1.0002
     - 19.35
     - +3.58 / +3.55
   * - sf_75
     - 105 / 111
     - 63 / 63
     - 1.0006
     - 19.78
     - +0.32 / -0.18
   * - fs_m25
     - 127 / 134
     - 65 / 63
     - 1.0001
     - 18.70
     - +5.00 / +5.17
   * - fs_75
     - 112 / 118
     - 64 / 64
     - 1.0007
     - 19.37
     - -1.63 / -2.07

In 20 samples of vernier_mc T_LSB runs from 19.08 to 20.21 ps, with a mean of 19.62 ps and a sigma of 0.37 ps. The slow copy lands within 0.6% of 1.00 GHz, the search needed 1.35 runs of three windows on average, and the first-period error reaches 4.7 ps. The window prediction agrees with the confirmed T_LSB within 0.15 ps in every sample.

Schematic and extracted netlist
-------------------------------

This comparison was made before the trim DAC, with the bank and the keeper's PMOS at 0.7 um: the schematic figures come from ``signoff sim signoff/osc_domain.toml BENCH --schematic`` on the benches of that time (2026-12-20), the extracted ones from the signoff run of the bank's landing. It has not been run again with the trim DAC.

.. list-table::
   :header-rows: 1

   * - figure
     - schematic
     - extracted
   * - supply current at 1.00 GHz, tt_27
     - 62.4 uA (ibias 17.03 uA)
     - 77.5 uA (ibias 21.50 uA)
   * - supply current with en low, tt_27
     - 51.9 uA
     - 64.5 uA
   * - f_max, ss_m25
     - 1.478 GHz
     - 1.214 GHz
   * - mean V(y) at I_max, ss_m25
     - 0.881 V
     - 0.881 V
   * - f_max, ss_75
     - 1.596 GHz
     - 1.311 GHz
   * - mean V(y) at I_max, ss_75
     - 0.869 V
     - 0.868 V
   * - smallest bank step, tt_27 and ss_m25
     - 1.482%, 1.325%
     - 1.107%, 0.982%
   * - first period, period_err_ps, advance_ps at tt_27
     - -0.28%, 2.76 ps, 3.20 ps
     - -0.28%, 2.75 ps, 2.84 ps
   * - the same at ss_75
     - -0.97%, 9.64 ps, 12.35 ps
     - -0.72%, 7.20 ps, 8.17 ps
   * - the same at fs_m25
     - +0.35%, 3.45 ps, 6.17 ps
     - +0.14%, 1.43 ps, 4.37 ps

Extraction lowers the frequency by about 18% at the slow corners, against 14% before the bank, because the bank's wiring and the junctions of its nodes add to every phase node. V(y) does not move, because the ring draws I_y = 3 C_n V f: with more capacitance it runs slower at the same V(y), so V(y) follows the current alone. This is also why the keeper, sized on the schematic, holds ``y`` as well on the extracted netlist. The bank step shrinks by about a quarter, since the unit's charge stays the same on a heavier node. The start-up figures are smaller after extraction, as they were before the bank. The schematic alone would miss nothing but comes within 0.16 ps of the period error row at ss_75.

Start-up after enable
---------------------

The keeper's two diodes (ring_osc datasheet) track the ring's V(y) over the slow-fast corners. In trial runs on the schematic, which are not part of the committed study, a keeper of one type alone was off by up to about 70 mV at sf and fs corners.

The first sizing missed both rows by a factor of 40 to 350. With ``en`` low no current left ``y``, so M0 fell into triode with ``y`` at ``vdd``. At enable the charge on ``y`` ran the first periods fast, and M0's return to saturation kicked the large mirror gate through its gate-drain capacitance. The gate then recovered through the diode's small transconductance over some 30 periods. The fix has two parts. The keeper holds ``y`` near its running voltage while the ring is stopped, which removes the charge and most of the kick. What is left of the kick scales with C_gd(M0) x dV(y) / I_diode, where dV(y) is the keeper's error against the running ring, so the mirror ratio was lowered to 1:2, which gives the diode four times the current of the first sizing. The length of 0.3 um keeps the mirror's mismatch within the 7-bit trim range: at L = 0.13 um the mirror settles even faster, but the per-instance length spread of 2 nm and the short-channel threshold roll-off give a sigma_f of 4.0% at 1:4 and 6.1% at 1:8.

Candidates
~~~~~~~~~~

The table was made on the schematic by ``make startup`` (study/ring_osc/startup.py candidates, 2026-12-20) before the bank was added, so the candidates carry no bank and their bias ranges are those of that time. Each candidate is design/ring_osc.toml with its own mirror, with or without the keeper, and a bias range that brackets its 1.00 GHz bias. The startup and power benches run through ``signoff sim --schematic`` at every corner, with 50 settling periods in their search windows, because the first sizing's mirror needs them. The worst corner is the one with the largest sum of both figures over their limits. sigma_f comes from 40 samples of the kit's mismatch models (seeds 1000 to 1039) at the candidate's 1.00 GHz bias at tt_27, once with mismatch on the mirror alone and once on every device. The trim half range needed is 4 sigma_f over the sensitivity of 0.73 (plan review finding R4), in % of I_y, against the 7-bit trim's plan of 12.8%. The headroom margin is the R2 rule at 1.21 GHz with the 3 fF wiring allowance, and the area is that of the layout the generator draws for the candidate.

.. list-table::
   :header-rows: 1

   * - candidate
     - first period at tt_27 (%)
     - period_err at tt_27 (ps)
     - advance at tt_27 (ps)
     - worst corner
     - period_err there (ps)
     - advance there (ps)
     - supply with en low (uA)
     - supply at 1.00 GHz (uA)
     - sigma_f, mirror (%)
     - sigma_f, all devices (%)
     - trim half range needed (+- % of I_y)
     - headroom margin ss_m25 / ss_75 (mV)
     - area (um2)
   * - first sizing: 12/0.5 and 96/0.5 um (1:8), no keeper
     - -52.4
     - 523.9
     - 5432
     - ff_m25
     - 615.8
     - 6921
     - 3.5
     - 42.8
     - 1.70
     - 1.74
     - 9.5
     - +65 / +63
     - 348
   * - short mirror: 3.2/0.13 and 25.6/0.13 um (1:8), no keeper
     - -29.7
     - 297.0
     - 454.4
     - ff_m25
     - 449.1
     - 780.4
     - 3.3
     - 42.5
     - 6.09
     - 6.10
     - 33.4
     - +52 / +52
     - 222
   * - first sizing's mirror with the keeper
     - -0.9
     - 9.5
     - 60.7
     - ss_75
     - 35.8
     - 240.9
     - 32.6
     - 42.8
     - 1.58
     - 1.62
     - 8.9
     - +65 / +63
     - 348
   * - short mirror at 1:4: 6.4/0.13 and 25.6/0.13 um, with the keeper
     - +0.1
     - 1.1
     - 3.9
     - ff_m25
     - 2.2
     - 4.4
     - 35.5
     - 45.9
     - 3.96
     - 3.96
     - 21.7
     - +52 / +52
     - 278
   * - chosen: 29.6/0.3 and 59.2/0.3 um (1:2), with the keeper
     - -0.0
     - 0.3
     - 2.4
     - ss_75
     - 8.4
     - 11.2
     - 42.9
     - 53.1
     - 1.47
     - 1.52
     - 8.3
     - +61 / +60
     - 361

All keeper candidates use the same keeper sizes. The supply currents are those at tt_27, where the plan states its budgets.

The first sizing misses both rows at every corner by a factor of 40 to 350. The short mirror alone settles within a few periods, but it still starts 30% short, because ``y`` has charged to ``vdd``, and its sigma_f of 6.1% would need a third of I_y as trim range. The keeper on the first sizing's mirror removes most of the first period's error, but what is left of the kick recovers slowly through the small diode, so the advance grows to 241 ps at ss_75 (19.6 ps allowed). The 1:4 short mirror with the keeper meets both rows with the widest margin (4.4 ps at worst), but its sigma_f of 4.0% needs +-21.7% of I_y, beyond the 7-bit trim's +-12.8%. The chosen 1:2 mirror at L = 0.3 um with the keeper is the only candidate that meets both start-up rows at every corner and the trim budget together: 8.4 ps and 11.9 ps at worst on the schematic (the advance's worst is at fs_m25), a sigma_f of 1.52% that needs +-8.3% of I_y, and headroom margins of +61 and +60 mV. Its price is current. No candidate meets the plan's 38 uA at 1.00 GHz (42.5 to 53.1 uA on the schematic), and with ``en`` low the chosen design draws 42.9 uA, where the candidates without a keeper (3.3 and 3.5 uA) and the two other keeper candidates (32.6 and 35.5 uA) are within 38 uA. The keeper draws I_y while the ring is stopped, and the 1:2 diode takes a third of the total.

Chosen design after extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

From the signoff run of 2026-12-20 on the unrefined design, at every corner, with the bank at code 0 and the trim at codes 64, 0 and 127, each at the bias that gives 1.00 GHz at that code. The rows take the worst code. The first period is T_1 against T at mid code, negative when short. idd_off_ua is the mean supply current with ``en`` low at mid code, the keeper's current and the diode's, and the bias is that of mid code.

.. list-table::
   :header-rows: 1

   * - corner
     - period_err / advance (ps), code 64
     - the same, code 0
     - the same, code 127
     - first period (%)
     - idd_off_ua
     - ibias for 1.00 GHz (uA)
   * - tt_27
     - 1.65 / 5.27
     - 1.66 / 5.74
     - 1.65 / 5.22
     - +0.17
     - 65.0
     - 21.47
   * - ff_m25
     - 5.10 / 9.06
     - 3.71 / 6.92
     - 7.57 / 13.60
     - +0.51
     - 66.3
     - 19.48
   * - ss_m25
     - 0.50 / 2.95
     - 0.66 / 3.73
     - 0.38 / 2.00
     - +0.04
     - 73.4
     - 26.34
   * - ss_75
     - 3.27 / 3.67
     - 1.59 / 1.59
     - 6.36 / 8.01
     - -0.33
     - 68.2
     - 23.68
   * - sf_m25
     - 3.61 / 7.41
     - 2.70 / 6.09
     - 5.37 / 10.13
     - +0.36
     - 69.1
     - 21.74
   * - sf_75
     - 0.65 / 5.31
     - 0.84 / 5.49
     - 0.44 / 3.52
     - +0.05
     - 61.6
     - 20.41
   * - fs_m25
     - 4.89 / 9.18
     - 3.65 / 7.92
     - 7.05 / 11.65
     - +0.49
     - 69.0
     - 22.51
   * - fs_75
     - 1.58 / 1.62
     - 0.49 / 3.53
     - 3.89 / 4.59
     - -0.16
     - 62.3
     - 21.08

Both rows hold at every corner and code: the period error at most 7.57 ps (ff_m25, code 127) against 9.8 ps, and the advance at most 13.60 ps (ff_m25, code 127) against 19.6 ps. Code 127 is the worst at most corners, because the DAC's units add their gate-drain capacitance to M0's and the diode carries less current for the same I_y, so the kick at enable is larger and recovers more slowly.

With the DAC in and the keeper unchanged, the startup bench on the extracted netlist (``signoff sim``, mid code only) read a period error of 10.8 ps at ss_75, against 7.2 ps before. With the keeper's PMOS at 0.8 um it read 7.5 ps at mid code but 13.1 ps at code 127. The DAC's switches and wiring add some 6 fF to ``y``, so the charge by which the keeper's voltage misses the running ring's is larger, and at the hot corners the keeper held ``y`` too high. The keeper's PMOS diode was widened to lower that voltage. In runs of the startup bench on the extracted variants (``signoff sim`` on copies of the sizing, not part of a committed study) the worst period error and advance over the codes were 8.5 and 11.0 ps at ss_75 and 6.4 and 11.4 ps at ff_m25 with 0.9 um, 4.5 and 5.4 ps at ss_75 and 8.5 and 14.5 ps at ff_m25 with 1.0 um, and 6.4 and 8.0 ps at ss_75 and 7.8 and 14.2 ps at ff_m25 with 0.95 um, the choice, which balances the hot corners against the cold ones.

The tables below are from the signoff run of the bank's landing, before the trim DAC and with the keeper's PMOS at 0.7 um, at mid code. They show the shape of the start-up, which the DAC has not changed.

.. list-table::
   :header-rows: 1

   * - corner
     - period_err_ps
     - advance_ps
     - first period (%)
   * - tt_27
     - 2.75
     - 2.84
     - -0.28
   * - ss_75
     - 7.20
     - 8.17
     - -0.72
   * - fs_m25
     - 1.43
     - 4.37
     - +0.14

In that run the first period was short at every corner but ff_m25 and fs_m25, where it was long, as the keeper's voltage leaves the running ring's in one sense or the other. The period errors of the first 20 periods, T_k - T in ps, from the same run:

.. list-table::
   :header-rows: 1

   * - corner
     - T_1
     - T_2
     - T_3
     - T_4
     - T_5
     - T_6
     - T_8
     - T_10
     - T_15
     - T_20
   * - tt_27
     - -2.75
     - -0.09
     - +0.28
     - +0.28
     - +0.24
     - +0.21
     - +0.13
     - +0.10
     - +0.05
     - +0.03
   * - ss_75
     - -7.20
     - -0.97
     - +0.14
     - +0.27
     - +0.25
     - +0.21
     - +0.15
     - +0.11
     - +0.06
     - +0.05
   * - fs_m25
     - +1.43
     - +0.63
     - +0.37
     - +0.26
     - +0.20
     - +0.16
     - +0.11
     - +0.08
     - +0.05
     - +0.03

After the first few periods a tail of 0.03 to 0.1 ps a period remains, which is the mirror gate settling from the last of the kick.

The second reading of the start-up (tests/test_startup_twin.py, on the schematic at tt_27) places a twin copy that has run at the same bias for 100 periods in the same deck as the started ring, and reads A(k) from the started ring's falling edges against the twin's. The two readings must agree within 10% plus 1 ps, with the same sense. With the bank and before the trim DAC, A(51) read 1.62 ps in the bench and 0.27 ps against the twin, because the started ring's period was still 0.013 ps above its final value over edges 52 to 62, the bench's settled window, and the case was listed as an expected failure. When the trim DAC added seven ports to the cell, the test's decks still instantiated it without them, so ngspice stopped before any reading, and the expected failure hid the broken decks. The decks now take the ports from the cell's netlist, with the bank at code 0 and the trim at mid code. On the design with the trim DAC, A(51) reads -7.46 ps in the bench and -6.84 ps against the twin, and the largest period error 3.61 and 2.93 ps, so both agree, and the case is no longer an expected failure (run of the test's functions on 2026-12-20). The test also runs the first sizing (tests/cases/ring_osc_first_sizing.toml), where A(51) reads 5458 ps in the bench and 5357 ps against the twin, and the largest period error 526.6 and 522.8 ps, so that a factor of 2 or a swapped sense in either reading fails it.

Start-up under mismatch
~~~~~~~~~~~~~~~~~~~~~~~

The keeper's devices are small (0.95/0.13 um PMOS and 0.3/0.5 um NMOS), so their threshold spread moves the voltage at which ``y`` is held while ``en`` is low, and the core's spread moves the voltage at which the running ring settles. From the signoff run of 2026-12-20 on the unrefined design, with startup_mc (ring_osc datasheet, Start-up benches) at the calibrated bias of 21.467 uA (extracted netlist, seeds 1 to 20):

.. list-table::
   :header-rows: 1

   * - sample
     - period_err_ps
     - advance_ps
     - first period (%)
     - f (GHz)
   * - 1
     - 0.964
     - 4.562
     - +0.096
     - 0.99869
   * - 2
     - 2.115
     - 5.766
     - +0.211
     - 0.99798
   * - 3
     - 2.278
     - 6.084
     - +0.227
     - 0.99551
   * - 4
     - 1.419
     - 4.798
     - +0.143
     - 1.01108
   * - 5
     - 2.318
     - 6.420
     - +0.228
     - 0.98567
   * - 6
     - 0.553
     - 2.294
     - -0.054
     - 0.98484
   * - 7
     - 0.535
     - 3.487
     - +0.003
     - 0.98573
   * - 8
     - 2.960
     - 7.179
     - +0.290
     - 0.98037
   * - 9
     - 2.245
     - 6.696
     - +0.220
     - 0.97853
   * - 10
     - 0.722
     - 4.115
     - +0.066
     - 0.98423
   * - 11
     - 0.445
     - 3.357
     - -0.002
     - 0.99250
   * - 12
     - 2.448
     - 6.481
     - +0.249
     - 1.01620
   * - 13
     - 0.703
     - 4.061
     - +0.071
     - 1.00523
   * - 14
     - 4.024
     - 8.752
     - +0.406
     - 1.00817
   * - 15
     - 0.461
     - 2.759
     - -0.047
     - 1.01594
   * - 16
     - 1.963
     - 6.099
     - +0.199
     - 1.01454
   * - 17
     - 0.501
     - 3.733
     - -0.004
     - 1.00968
   * - 18
     - 3.430
     - 7.391
     - +0.342
     - 0.99848
   * - 19
     - 2.380
     - 6.543
     - +0.240
     - 1.00800
   * - 20
     - 0.568
     - 2.313
     - -0.057
     - 1.00497

Both rows hold in every sample. The period error is at most 4.02 ps and the advance at most 8.75 ps, both in sample 14, against 9.8 and 19.6 ps. Over the 20 samples the period error has a mean of 1.65 ps and a sigma of 1.11 ps, and the advance a mean of 5.14 ps and a sigma of 1.84 ps. Without mismatch the same corner and code read 1.65 and 5.27 ps (table above). Where the period error exceeds 1 ps it is that of the first period, which runs long by 0.1 to 0.4%. The current with ``en`` low spreads from 63.9 to 65.8 uA over the samples.

``make startup-mismatch`` (study/ring_osc/startup.py mismatch, 2026-12-20) splits the spread between the devices. It finds the bias for 1.00 GHz with the startup bench (``signoff sim``, the bias that the bench's search reaches at the chosen code), then runs startup_mc at that bias without mismatch and in 20 samples, on the extracted netlist with every device's mismatch and on the schematic once with every device's and once with each group's alone. The other instances of the schematic have their mismatch switched off (the kit's mm_ok=0). The groups are the keeper with its switch and the inverter of ``en`` (mkeep, mkeepn, mswitch, mpinv, mninv), the mirror with the trim units (mdiode, m0, mt*), and the core (mpa, mpb, mna, mnb, mp1, mn1, mp2, mn2). At tt_27 and code 64:

.. list-table::
   :header-rows: 1

   * - netlist and devices with mismatch at tt_27, code 64
     - period error: worst / mean / sigma (ps)
     - samples above 9.8 ps
     - advance: worst / mean / sigma (ps)
     - samples above 19.6 ps
     - sample of the worst advance
   * - extracted, no mismatch (21.470 uA, 1.0003 GHz)
     - 1.66
     -
     - 5.64
     -
     -
   * - extracted, every device
     - 4.02 / 1.65 / 1.11
     - 0
     - 8.67 / 5.20 / 1.69
     - 0
     - 14
   * - schematic, no mismatch (16.968 uA, 1.0007 GHz)
     - 3.67
     -
     - 7.71
     -
     -
   * - schematic, every device
     - 6.15 / 4.22 / 1.49
     - 0
     - 11.57 / 8.37 / 2.29
     - 0
     - 19
   * - schematic, keeper and its switch
     - 5.22 / 3.50 / 1.02
     - 0
     - 9.80 / 7.39 / 1.43
     - 0
     - 20
   * - schematic, mirror and trim units
     - 3.96 / 3.66 / 0.19
     - 0
     - 8.31 / 7.50 / 0.41
     - 0
     - 14
   * - schematic, core
     - 4.84 / 3.78 / 0.66
     - 0
     - 9.18 / 7.91 / 0.90
     - 0
     - 15

The keeper sets most of the spread (sigma 1.02 ps of period error and 1.43 ps of advance alone), the core follows (0.66 and 0.90 ps), and the mirror with the trim units adds little (0.19 and 0.41 ps). Most of the mirror's mismatch moves the frequency of the whole sample, which the sample's own settled period takes out. The three groups add in quadrature to 1.23 and 1.74 ps against 1.49 and 2.29 ps with every device, and the rest comes from the devices that no group holds (the bank, the buffer and the trim switches). Without mismatch the extracted netlist reads an advance of 5.64 ps in startup_mc and 5.27 ps in the startup bench at the same bias (21.470 uA). The two decks differ only in how they drive the trim code, so about 0.4 ps of the advance, a sum over 51 periods, is numerical spread of the simulation. Runs of startup_mc at ff_m25 and code 127 at 17.152 and 17.160 uA (the second with ``signoff sim`` on a copy, not part of a committed study) read 12.79 and 13.52 ps, a spread of the same size.

The rows ask for the start-up under mismatch at tt_27 only, where the specification's Monte Carlo rows sit. The corner rows' worst case is ff_m25 at code 127 (7.57 and 13.60 ps without mismatch), so the same study was run there at the bias that the startup bench finds for code 127:

.. list-table::
   :header-rows: 1

   * - netlist and devices with mismatch at ff_m25, code 127
     - period error: worst / mean / sigma (ps)
     - samples above 9.8 ps
     - advance: worst / mean / sigma (ps)
     - samples above 19.6 ps
     - sample of the worst advance
   * - extracted, no mismatch (17.152 uA, 1.0004 GHz)
     - 7.56
     -
     - 12.79
     -
     -
   * - extracted, every device
     - 10.98 / 7.39 / 1.96
     - 2
     - 17.78 / 13.21 / 2.67
     - 0
     - 14
   * - schematic, no mismatch (13.790 uA, 1.0000 GHz)
     - 11.33
     -
     - 19.55
     -
     -
   * - schematic, every device
     - 15.10 / 12.17 / 1.89
     - 19
     - 24.91 / 20.09 / 2.85
     - 12
     - 19
   * - schematic, keeper and its switch
     - 13.67 / 11.30 / 1.34
     - 17
     - 22.66 / 19.09 / 1.99
     - 5
     - 20
   * - schematic, mirror and trim units
     - 11.94 / 11.51 / 0.25
     - 20
     - 20.32 / 19.25 / 0.53
     - 5
     - 16
   * - schematic, core
     - 13.02 / 11.72 / 0.84
     - 20
     - 21.20 / 19.46 / 1.21
     - 11
     - 4

On the extracted netlist 2 of the 20 samples read a period error above 9.8 ps (at most 10.98 ps, sample 14, which is also the worst sample at tt_27), and every advance stays below 19.6 ps (at most 17.78 ps). The spread is larger than at tt_27 (sigma 1.96 ps of period error against 1.11 ps), on top of a figure without mismatch that already takes 77% of the row. The schematic misses the period-error row at ff_m25 even without mismatch (11.33 ps), so its groups show the shares of the spread rather than a pass or fail. There again the keeper sets most of the spread (sigma 1.34 ps of period error and 1.99 ps of advance alone, against 1.89 and 2.85 ps with every device), the core follows (0.84 and 1.21 ps), and the mirror with the trim units adds 0.25 and 0.53 ps. The samples of the schematic and of the extracted netlist do not correspond one to one, because the two netlists list their devices in another order and draw their mismatch in that order. No row asks for the start-up under mismatch away from tt_27, and the design is not changed here (see ring_osc datasheet, Open items).

Settling of the benches
~~~~~~~~~~~~~~~~~~~~~~~

The settling counts of the benches other than trim, trim_mc and the Vernier benches come from the table, which was made before the trim DAC, and those of the code steps of the trim DAC from the settling study under Trim DAC. The table gives the error of single periods against the settled period, in %, after enable, after a step of ``ibias`` across the whole global range with and without a step of the bank from code 0 to 7, and after that bank step alone at the middle of the range, on the extracted netlist with the bank at tt_27 (study/ring_osc/startup.py settling, 2026-12-20).

.. list-table::
   :header-rows: 1

   * - case
     - settled (GHz)
     - period 1
     - period 2
     - period 3
     - period 5
     - period 10
     - period 15
     - period 20
     - period 30
     - period 50
   * - enable at 34 uA
     - 1.4227
     - -0.813
     - -0.142
     - -0.001
     - +0.021
     - +0.011
     - +0.006
     - +0.006
     - +0.005
     - +0.004
   * - step 34 to 11 uA
     - 0.5816
     - -31.152
     - -7.710
     - -1.275
     - -0.030
     - -0.000
     - +0.001
     - -0.001
     - +0.000
     - +0.001
   * - enable at 11 uA
     - 0.5816
     - +0.232
     - +0.087
     - +0.049
     - +0.026
     - +0.012
     - +0.007
     - +0.006
     - +0.002
     - +0.001
   * - step 11 to 34 uA
     - 1.4227
     - +9.142
     - +1.832
     - +0.409
     - +0.032
     - +0.004
     - +0.007
     - +0.001
     - +0.001
     - +0.001
   * - step 34 to 11 uA, bank code 0 to 7
     - 0.5411
     - -24.498
     - -4.716
     - -0.653
     - -0.012
     - -0.000
     - -0.000
     - -0.000
     - -0.000
     - +0.000
   * - at 22.5 uA, bank code 0 to 7
     - 0.9532
     - +0.386
     - +0.066
     - +0.012
     - -0.001
     - +0.001
     - +0.001
     - +0.000
     - -0.000
     - -0.001

After enable every period from the fifth is within 0.03%. After a full-range bias step every period from the fifth is within 0.035%, and from the tenth within 0.01%. A step of the bank code alone is within 0.012% from the third period. The benches therefore settled 10 periods after enable and 5 after a step of the bias or the code, and measured the next 10. To fit the trim DAC's benches into the CPU budget, tune and capbank now settle 5 periods after enable, capbank 3 after a step of the bank code, and both measure 6 to 8 periods, which leaves errors of 0.03% or less, against row margins of 10% or more. The error left in a window is 0.01% or less after enable and about 0.01% in tune's bottom window, whose limit (0.90 GHz) is 35% away. The start-up bench's settled window begins at edge 52, where the error is about 0.004%.

Sizing model
------------

censize.ring.model works the oscillator out from the gm/ID tables of ``censize lut`` (lut reference), without ngspice, for any design file of the form of design/ring_osc.toml and any corner of the specification. It is the model that ``censize ring`` sizes with and that ``make predict`` compares with the schematic.

The mirror's current into ``y`` follows from ``ibias``: the diode's VSG is the one at which the diode carries ``ibias`` with its drain on its gate, and M0 and every trim bit that is on carry their table current at that VSG and at the V_SD of ``y``, so the output conductance of M0 comes from the table. A stack of trim units counts as one unit of the stack's length. Each phase node takes the charge of the gates on it, integrated along the table's cgg over the node's swing, the charge of the drains on it, integrated along cdd with the junction scaled from one finger to the device's finger count (a shared drain between two fingers has 0.19 um of diffusion per um of width, one finger 0.34 um), the bank at its code, and a wiring allowance. A bank unit that is off takes the gate capacitance of the table at VGS = 0, one that is on the table's gate charge from 0 to V(y) with source and drain at ``vss``. The hand value of censize.ring.bank, C_ox W L_eff (V - V_T), was tried first: it put the bank steps at ss_m25 at 1.54 to 1.70%, with the extraction's wiring, against 0.97% measured on the extracted netlist (Frequency against code), and f at code 7 3 to 9% low, so the model takes the unit from the table instead.

V(y) is where the core's own period equals the time the mirror's current takes to charge the three nodes. The period is the sum, over the nodes, of the rise from ``vss`` to the trip point of the stage it drives, through its pull-up at VSG = V(y), and of the fall from V(y) to that trip point, through its pull-down. Every fall is driven by the slow rise of the node before it, and every rise starts while the node before it is still falling. The model takes each pair of edges to overlap by half: the pull-down's gate stands half way between the trip point and V(y), and a gate-drain overlap capacitance of the core carries 2.5 C V a period, half way between the 2 C V of edges that do not overlap and the 3 C V of edges that do. The frequency is then f = I_y / (3 C_n V_sw), with 3 C_n V_sw the charge of the three nodes over their swing from ``vss`` to V(y).

The supply current at a bias is I_y, the diode's ``ibias`` and the buffer. The buffer's two nodes swing to ``vdd`` every period (the gates of the second stage, the drains of both stages and the 5 fF load), and its first PMOS conducts at VSG = vdd - V(y) while ``d2`` is high, half of each period. With ``en`` low the keeper's two diodes and its switch carry the mirror's current, at the V(y) where they balance, and the buffer's first PMOS conducts all the time. sigma_f combines the mirror and the core. The mirror's current spreads with (gm/ID of M0) x sigma_Vt of the diode, of M0 and of every trim bit that is on, each by its share of I_y, and with the current factor (the kit's factuo term and the width and length deltas of 4 and 2 nm per instance, taken against the finger's width and the channel length less the model's overlap, and averaged over the fingers that the layout draws as separate instances). The model's own d ln f / d ln I_y (0.82 to 0.88) takes that to frequency. The core adds sigma_Vt of each stage's NMOS against its trip point, divided by the square root of 3. The headroom margin is vdd - Vdsat(M0) - 50 mV - V(y), with Vdsat from the table.

The overlap of one half is a choice made against this section's first table, so that table is not blind. The model with the pull-down's gate at V(y) read every f 27 to 45% high. With the gate half way and gate-drain overlaps of 2 C V or 3 C V a period, f_max read 5 to 11% high or 5 to 11% low. The analytic design of ``censize ring`` was first simulated after these choices (second table).

Prediction for the committed design
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make predict`` (``python -m censize.ring.predict``) runs the model without wiring and ``signoff sim --schematic`` of the tune and power benches at the 8 corners, and writes build/ring/prediction.csv: f at the top of the bias range with bank code 0, f at the bottom with code 7, the bias for 1.00 GHz and the supply current there, each predicted and simulated. Every figure must land within 15% of the simulation. ``censize check`` reads the file and fails on a miss that is not on signoff/pending as ``censize:predict:FIGURE:CORNER``, or on a listed miss that no longer is one. The table is from ``make predict`` on 2026-12-20 for the unrefined design. No figure misses. For the design that ``censize ring`` wrote, ``make predict`` and ``censize check`` (2026-12-20) passed all 33 rows, with the largest errors +7.2% (ibias at ss_m25, 20.90 against 19.49 uA) and -5.3% (f_min at ss_m25).

.. list-table::
   :header-rows: 1

   * - corner
     - f_max model / ngspice (GHz)
     - error
     - f_min model / ngspice (GHz)
     - error
     - ibias model / ngspice (uA)
     - error
     - supply model / ngspice (uA)
     - error
   * - tt_27
     - 1.726 / 1.708
     - +1.1%
     - 0.645 / 0.640
     - +0.7%
     - 17.04 / 16.96
     - +0.5%
     - 61.03 / 62.33
     - -2.1%
   * - ff_m25
     - 1.852 / 1.814
     - +2.1%
     - 0.687 / 0.671
     - +2.4%
     - 15.65 / 15.63
     - +0.1%
     - 61.73 / 63.35
     - -2.6%
   * - ss_m25
     - 1.422 / 1.476
     - -3.7%
     - 0.531 / 0.557
     - -4.7%
     - 21.61 / 20.40
     - +5.9%
     - 68.51 / 67.34
     - +1.7%
   * - ss_75
     - 1.590 / 1.596
     - -0.4%
     - 0.604 / 0.612
     - -1.2%
     - 18.58 / 18.24
     - +1.9%
     - 62.51 / 63.02
     - -0.8%
   * - sf_m25
     - 1.684 / 1.692
     - -0.5%
     - 0.619 / 0.632
     - -2.0%
     - 17.84 / 17.30
     - +3.2%
     - 65.70 / 66.03
     - -0.5%
   * - sf_75
     - 1.772 / 1.752
     - +1.1%
     - 0.680 / 0.679
     - +0.2%
     - 16.23 / 16.05
     - +1.1%
     - 57.37 / 58.40
     - -1.8%
   * - fs_m25
     - 1.681 / 1.658
     - +1.3%
     - 0.613 / 0.603
     - +1.7%
     - 17.81 / 17.86
     - -0.3%
     - 64.83 / 66.54
     - -2.6%
   * - fs_75
     - 1.761 / 1.722
     - +2.3%
     - 0.669 / 0.649
     - +3.0%
     - 16.26 / 16.53
     - -1.6%
     - 56.99 / 59.04
     - -3.5%

With ``en`` low the model gives 53.0 uA at the tt_27 bias for 1.00 GHz on the schematic, and the startup bench on the schematic at tt_27 reads 52.29 uA (``signoff sim --schematic``, not part of a committed study).

Analytic design
~~~~~~~~~~~~~~~

``censize ring --f 0.9e9:1.1e9 --vdd 1.2`` keeps the committed core and works out what the equations decide. The top of the bias range must reach 1.10 GHz with a 10% margin (1.21 GHz) at ss_m25 with bank code 0, and the bottom 0.88 GHz at the fastest corner with code 7. The mirror's two devices and the trim units scale together, so the mirror ratio and the trim LSB (0.2% of I_y) stay, and the smallest scale is taken that gives a sigma_f of at most 2.0% at tt_27 and keeps the headroom margin at the top of the range at ss_m25 and ss_75. The trim needs a half range of 4 sigma_f / 0.73 in current, which sets its bits, and the bank unit is the narrowest on the 5 nm grid, from the layout's smallest finger of 0.3 um (one contact and its enclosure) up, whose every step at ss_m25 is at least 0.7% at the corner's 1.00 GHz bias. The model runs with a wiring allowance on each phase node: the one that makes the model run at the calibration's f_ref at the calibrated bias of the last extraction (3.07 fF with today's layout), or, without a calibration file, 30% of the schematic's node capacitance at 1.00 GHz, as the plan allows until extraction replaces it. The command writes build/ring/ring_osc.toml, headed by the command and the digest of its inputs, and build/ring/report.txt with the range and its margins, the wiring and where it comes from, the model's figures at every corner and every bound of the sizes as met or missed. Each bound is read from the written design at the ends of its rounded bias range, so the report gives one headroom figure a corner, the one that the model's line for the corner gives too. The command exits 1 when a bound is missed, with the file still written as a start point for the search, and says so on its last line. design/ring_osc.toml is not written. Every argument is checked before any work (the range, the supply, the kit, the corners, the design file, the tables and, for a search, the extraction and its calibration), and a range that the committed core can't reach over the model's bias window is refused with the frequency asked, the highest or lowest frequency reached and the corner. Its output from a fresh clone of 3cf1a63 after ``make`` (2026-12-20, 3 min 33 s of CPU time):

.. code-block:: text

   $ .venv/bin/censize ring --f 0.9e9:1.1e9 --vdd 1.2
   wiring 4.52 fF on each phase node, from 30% of the schematic's node capacitance
   mirror x4.477: top bias 37.64 uA, headroom ss_m25 -15 mV, ss_75 -11 mV, sigma_f 1.60%
   mirror x1.427: top bias 39.11 uA, headroom ss_m25 -30 mV, ss_75 -29 mV, sigma_f 1.84%
   mirror x0.805: top bias 39.75 uA, headroom ss_m25 -44 mV, ss_75 -44 mV, sigma_f 1.96%
   mirror x0.605: top bias 40.13 uA, headroom ss_m25 -54 mV, ss_75 -55 mV, sigma_f 2.02%
   mirror x0.665: top bias 39.97 uA, headroom ss_m25 -50 mV, ss_75 -51 mV, sigma_f 2.00%
   headroom: no mirror up to x4.4772 keeps M0 in saturation at 1.21 GHz with the committed core; x0.665 is the smallest in the sigma_f budget
   trim: half range 10.96% of I_y needs 7 bits of 0.2%
   bank unit 1.145 um: steps at ss_m25 2.94 2.86 2.78 2.70 2.63 2.56 2.50 %
   bank unit 0.645 um: steps at ss_m25 1.96 1.92 1.89 1.85 1.82 1.79 1.76 %
   bank unit 0.395 um: steps at ss_m25 1.33 1.31 1.29 1.28 1.26 1.24 1.23 %
   bank unit 0.270 um: steps at ss_m25 0.96 0.95 0.94 0.93 0.92 0.91 0.91 %
   bank unit 0.205 um: steps at ss_m25 0.75 0.74 0.74 0.73 0.73 0.72 0.72 %
   bank unit 0.175 um: steps at ss_m25 0.65 0.65 0.64 0.64 0.63 0.63 0.63 %
   bank unit 0.190 um: steps at ss_m25 0.70 0.70 0.69 0.69 0.68 0.68 0.67 %
   bank unit 0.195 um: steps at ss_m25 0.72 0.71 0.71 0.70 0.70 0.69 0.69 %
   bank unit 0.200 um: steps at ss_m25 0.73 0.73 0.72 0.72 0.71 0.71 0.70 %
   tt_27: 0.880 GHz at code 7 needs 20.13 uA
   ff_m25: 0.880 GHz at code 7 needs 18.35 uA
   ss_m25: 0.880 GHz at code 7 needs 25.90 uA
   ss_75: 0.880 GHz at code 7 needs 22.27 uA
   sf_m25: 0.880 GHz at code 7 needs 20.90 uA
   sf_75: 0.880 GHz at code 7 needs 19.16 uA
   fs_m25: 0.880 GHz at code 7 needs 21.08 uA
   fs_75: 0.880 GHz at code 7 needs 19.45 uA
   build/ring/ring_osc.toml: bias 18.3 to 37.0 uA, mirror x0.665, bank unit 0.200 um, 7 trim bits
   tt_27: f_max_ghz 1.49, f_min_ghz 0.8158, ibias_ua 22.21, idd_ua 75.72, idd_off_ua 67.28, v_y 0.7861, i_y_ua 43.79, buffer_ua 9.72, sigma_f_pct 2.029, sensitivity 0.8317, trim_half_range_pct 11.12, headroom_mv 143
   ff_m25: f_max_ghz 1.61, f_min_ghz 0.8782, ibias_ua 20.17, idd_ua 74.71, idd_off_ua 69.27, v_y 0.7336, i_y_ua 41.9, buffer_ua 12.65, sigma_f_pct 2.271, sensitivity 0.8358, trim_half_range_pct 12.44, headroom_mv 325.5
   ss_m25: f_max_ghz 1.21, f_min_ghz 0.6682, ibias_ua 28.64, idd_ua 86.43, idd_off_ua 79.91, v_y 0.9082, i_y_ua 49.26, buffer_ua 8.524, sigma_f_pct 2.021, sensitivity 0.8605, trim_half_range_pct 11.07, headroom_mv -39.2
   ss_75: f_max_ghz 1.351, f_min_ghz 0.755, ibias_ua 24.67, idd_ua 78.98, idd_off_ua 70.88, v_y 0.8441, i_y_ua 45.77, buffer_ua 8.542, sigma_f_pct 1.838, sensitivity 0.8318, trim_half_range_pct 10.07, headroom_mv -37.62
   sf_m25: f_max_ghz 1.458, f_min_ghz 0.7901, ibias_ua 23.11, idd_ua 80.73, idd_off_ua 73.91, v_y 0.8283, i_y_ua 46.48, buffer_ua 11.14, sigma_f_pct 2.104, sensitivity 0.8495, trim_half_range_pct 11.53, headroom_mv 248.5
   sf_75: f_max_ghz 1.521, f_min_ghz 0.8491, ibias_ua 21.31, idd_ua 71.72, idd_off_ua 63.91, v_y 0.7512, i_y_ua 41.71, buffer_ua 8.703, sigma_f_pct 1.877, sensitivity 0.8173, trim_half_range_pct 10.28, headroom_mv 33.26
   fs_m25: f_max_ghz 1.456, f_min_ghz 0.7854, ibias_ua 23.07, idd_ua 79.81, idd_off_ua 71.24, v_y 0.8197, i_y_ua 45.9, buffer_ua 10.84, sigma_f_pct 2.221, sensitivity 0.8421, trim_half_range_pct 12.17, headroom_mv 256.8
   fs_75: f_max_ghz 1.513, f_min_ghz 0.8397, ibias_ua 21.38, idd_ua 71.36, idd_off_ua 62.91, v_y 0.7475, i_y_ua 41.37, buffer_ua 8.616, sigma_f_pct 2.056, sensitivity 0.8184, trim_half_range_pct 11.27, headroom_mv 36.26
   build/ring/report.txt

The run above predates the start at 0.3 um, and its unit of 0.200 um is narrower than the layout can draw a finger (censize.layout refuses it), as is the stack device mtrim0 scaled by 0.665 (0.285 um). The search (Refinement on ngspice) builds its own trim units and keeps every width at 0.3 um or more.

With the committed core no mirror keeps M0 in saturation at 1.21 GHz at ss_m25 and ss_75 (the margin is -50 mV at the sized mirror and -15 mV at 4.5 times it), so the command keeps the smallest mirror in the sigma_f budget and says so. At the top of the design's own range (37.0 uA) the margin is -39 mV at ss_m25. This is the reason the next sizing step moves the core with the mirror.

The same comparison for this design ran once on a copy of the project whose netlist and bench parameters were written from build/ring/ring_osc.toml (``python study/ring_osc/predict.py``, 2026-12-20). The model runs without wiring, as the schematic has none. The power bench found no bias within 0.2% of 1.00 GHz at ff_m25, sf_75 and fs_75, where the 1.00 GHz bias of the schematic (14.4 to 14.9 uA by the model) lies below the design's global range of 18.3 to 37.0 uA, so those two figures are missing there. Every other figure lands within 6%.

.. list-table::
   :header-rows: 1

   * - corner
     - f_max model / ngspice (GHz)
     - error
     - f_min model / ngspice (GHz)
     - error
     - ibias model / ngspice (uA)
     - error
     - supply model / ngspice (uA)
     - error
   * - tt_27
     - 1.967 / 1.901
     - +3.5%
     - 1.062 / 1.023
     - +3.8%
     - 15.69 / 16.05
     - -2.3%
     - 56.97 / 59.46
     - -4.2%
   * - ff_m25
     - 2.108 / 2.018
     - +4.4%
     - 1.134 / 1.077
     - +5.3%
     - 14.41 / no figure
     -
     - 58.00 / no figure
     -
   * - ss_m25
     - 1.612 / 1.643
     - -1.9%
     - 0.878 / 0.894
     - -1.9%
     - 19.91 / 19.32
     - +3.0%
     - 63.79 / 64.08
     - -0.5%
   * - ss_75
     - 1.800 / 1.769
     - +1.7%
     - 0.991 / 0.975
     - +1.6%
     - 17.11 / 17.24
     - -0.8%
     - 58.16 / 59.86
     - -2.8%
   * - sf_m25
     - 1.919 / 1.884
     - +1.9%
     - 1.028 / 1.014
     - +1.4%
     - 16.48 / 16.39
     - +0.6%
     - 61.59 / 63.20
     - -2.5%
   * - sf_75
     - 2.010 / 1.948
     - +3.2%
     - 1.108 / 1.074
     - +3.2%
     - 14.95 / no figure
     -
     - 53.49 / no figure
     -
   * - fs_m25
     - 1.919 / 1.847
     - +3.9%
     - 1.019 / 0.974
     - +4.7%
     - 16.41 / 16.95
     - -3.2%
     - 60.62 / 63.59
     - -4.7%
   * - fs_75
     - 2.001 / 1.913
     - +4.6%
     - 1.093 / 1.035
     - +5.6%
     - 14.93 / no figure
     -
     - 52.99 / no figure
     -

The same command on a fresh clone of 10ae475 after ``make`` (2026-12-21, 161 s on 4 cores), with no calibration yet, printed the lines below. The model's line for each corner, which the report gives between the headroom line and the bounds, is left out here. The headroom figure of the bounds is the model's at ss_m25 (-50.26 mV) and ss_75 (-50.00 mV), at the written top bias of 37.5 uA. sigma_f at tt_27 reads 2.008% on the written design against 1.98% on the line of its mirror, because the mirror is chosen with the committed bank unit of 1.295 um and the unit then narrows to 0.300 um. The 1.00 GHz bias falls with the bank's capacitance, and sigma_f rises as the bias falls. The command exits 1 on the three missed bounds and keeps the file as a start point.

.. code-block:: text

   $ .venv/bin/censize ring --f 0.9e9:1.1e9 --vdd 1.2
   wiring 4.77 fF on each phase node, 30% of the schematic's node capacitance, the plan's allowance before any extraction, because build/ring_osc/calibration.spice is missing; the sizes follow the wiring, and `make calibrate` gives the extraction's
   mirror x4.477 with the committed bank unit: top bias 36.44 uA, headroom ss_m25 -20 mV, ss_75 -16 mV, sigma_f 1.59%
   mirror x1.427 with the committed bank unit: top bias 37.91 uA, headroom ss_m25 -35 mV, ss_75 -34 mV, sigma_f 1.83%
   mirror x0.805 with the committed bank unit: top bias 38.56 uA, headroom ss_m25 -49 mV, ss_75 -50 mV, sigma_f 1.95%
   mirror x0.605 with the committed bank unit: top bias 38.97 uA, headroom ss_m25 -59 mV, ss_75 -60 mV, sigma_f 2.00%
   mirror x0.665 with the committed bank unit: top bias 38.85 uA, headroom ss_m25 -55 mV, ss_75 -56 mV, sigma_f 1.98%
   headroom: no mirror up to x4.4772 keeps M0 in saturation at 1.21 GHz with the committed core; x0.665 is the smallest in the sigma_f budget
   trim: half range 10.87% of I_y needs 7 bits of 0.2%
   bank unit 1.295 um: steps at ss_m25 3.23 3.12 3.03 2.94 2.86 2.78 2.70 %
   bank unit 0.795 um: steps at ss_m25 2.32 2.27 2.21 2.17 2.12 2.08 2.03 %
   bank unit 0.545 um: steps at ss_m25 1.74 1.71 1.68 1.65 1.63 1.60 1.58 %
   bank unit 0.420 um: steps at ss_m25 1.41 1.39 1.37 1.35 1.34 1.32 1.30 %
   bank unit 0.355 um: steps at ss_m25 1.23 1.21 1.20 1.18 1.17 1.15 1.14 %
   bank unit 0.325 um: steps at ss_m25 1.14 1.12 1.11 1.10 1.09 1.08 1.06 %
   bank unit 0.310 um: steps at ss_m25 1.09 1.08 1.07 1.06 1.05 1.03 1.02 %
   bank unit 0.300 um: steps at ss_m25 1.06 1.05 1.04 1.03 1.02 1.01 1.00 %
   tt_27: 0.880 GHz at code 7 needs 20.67 uA
   ff_m25: 0.880 GHz at code 7 needs 18.83 uA
   ss_m25: 0.880 GHz at code 7 needs 26.76 uA
   ss_75: 0.880 GHz at code 7 needs 22.94 uA
   sf_m25: 0.880 GHz at code 7 needs 21.37 uA
   sf_75: 0.880 GHz at code 7 needs 19.65 uA
   fs_m25: 0.880 GHz at code 7 needs 21.67 uA
   fs_75: 0.880 GHz at code 7 needs 20.07 uA
   range: sized for 0.880 to 1.210 GHz, for the 0.9 to 1.1 GHz asked. The top is 10% above the asked top at ss_m25 with bank code 0, and the bottom 2.2% below the asked bottom with bank code 7 at every corner. These are the margins of the plan's sizing constraints (censize architecture, 2.2 Sizing equations and 2.8 Sizing by censize ring), which keep the tuning rows met with room for the model's error against the benches.
   wiring: 4.77 fF on each phase node, 30% of the schematic's node capacitance, the plan's allowance before any extraction, because build/ring_osc/calibration.spice is missing; the sizes follow the wiring, and `make calibrate` gives the extraction's.
   sizes: mirror x0.6655 of the committed design, 7 trim bits for a half range of 10.87% of I_y, bank unit 0.300 um, bias 18.83 to 37.45 uA (the lowest at ff_m25), written rounded out to 0.1 uA.
   headroom: M0's margin, V_SD - V_dsat - 50 mV, at the written top bias with bank code 0. It is the one headroom figure of this report, and the model's figures below give the same at ss_m25 and ss_75. The mirror lines printed while sizing are at the top bias of the committed bank unit, and serve only to choose the mirror.

   bounds of the written design:
     f at the top bias, bank code 0, ss_m25                  1.211 GHz >= 1.210  GHz  met
     headroom of M0 at the top bias, ss_m25                -50.260 mV  >= 0.000  mV   missed
     headroom of M0 at the top bias, ss_75                 -50.003 mV  >= 0.000  mV   missed
     f at the bottom bias, bank code 7, ff_m25 (highest)     0.879 GHz <= 0.880  GHz  met
     sigma_f at tt_27, 1.00 GHz, bank code 0                 2.008 %   <= 2.000  %    missed
     smallest bank step at ss_m25, 1.00 GHz                  0.997 %   >= 0.700  %    met
     trim half range in I_y, against 4 sigma_f              12.800 %   >= 10.874 %    met

   3 of 7 bounds missed, so build/ring/ring_osc.toml is written as a start point for `censize ring --trials`, not as a design
   $ echo $?
   1

Cross-checks of the model
~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - second method
     - result
     - test or run
   * - f = I_y / (3 C_n V_sw)
     - hand calculation: 34 uA, C_n = 15 fF, V_sw = 0.75 V give 1.00741 GHz
     - equal to 1e-6
     - tests/test_ring.py::test_charge_equation_against_a_hand_calculation
   * - mirror current into ``y``
     - DC ngspice run of the diode, M0 and the trim bits that are on with their switches, ``y`` held by a source (censize.ring.model.mirror_run)
     - 31.05 / 31.12, 33.26 / 33.55 and 37.42 / 37.80 uA at codes 0, 64 and 127 and V(y) of 0.6, 0.85 and 0.85 V, tt_27, 17 uA, within 1.1%
     - tests/test_ring.py::test_mirror_current_against_a_dc_run, 5%
   * - sigma_f
     - sigma of f_offset_pct of trim_mc over 40 samples in the signoff run of 2026-12-20 (1.36%), on the extracted netlist at its calibrated bias of 21.467 uA
     - 1.96% by the model at the same bias, 1.44 times the run, so the model reads high
     - tests/test_ring.py::test_sigma_f_against_the_last_trim_mc_run, within a factor of 1.5 either way
   * - bank step
     - capbank on the extracted netlist at ss_m25 (Frequency against code), 0.970%
     - 1.05% by the model with the extraction's 3.07 fF of wiring
     - a run of the model, not a test
   * - the tables' terms
     - see the cross-checks of the lut reference (gm/ID, gm, fT, gm/gds, drain capacitance, threshold, Vdsat)
     - within their tolerances
     - tests/test_lut.py

The model's sigma_f counts the width and length deltas per finger, because the extracted netlist that trim_mc runs draws each finger as an instance with its own draw. Counted per device, as on the schematic, the length delta alone gives 0.8% for M0 and the diode, and the model read 2.16% at the 1.00 GHz bias of the schematic.

Refinement on ngspice
---------------------

``censize ring --f 0.9e9:1.1e9 --vdd 1.2 --trials N --seed S`` refines the sizes on schematic ngspice with optuna's TPE sampler (multivariate, the seed fixed, its first 10 trials drawn at random). The analytic design of the command and the design given by ``--design`` are the first two trials, and the search keeps the topology. Trials run in batches of ``--jobs`` (4, and 8 after a resumption, in the runs below), each in a process and a folder of its own under build/ring/search with one ngspice thread, and a batch is asked and told in trial order, so a seed and a job count give the same trials. A journal (build/ring/search/journal.jsonl) records every trial, so a stopped search resumes, and a trial that was still running is run again. ``--cold`` runs the same search without the two start points into build/ring/cold.

Every trial, the start points and the runs before and after the trials (the wiring's scale and the trim benches) run in child processes, each the leader of a session of its own, so that every ``signoff sim`` and ngspice that they start belongs to it. SIGINT, SIGTERM or SIGHUP stops the search: the command sends SIGTERM to every child's session, SIGKILL to whatever is left of it after 10 s, and exits with 128 plus the signal's number after printing the trials done, the trials cut short and the command that resumes it. A trial cut short is never told to the journal, so it stays running there, runs again on resumption and is never counted as a failed trial. While trials run, a line at least every two minutes names each trial's bench and corner, and after each finished trial the line gives the trials done of the total and an estimate of the time left from this run's mean time a trial. The analytic sizes are worked out once for their inputs (the design and limits files, the tables, the range, the supply, the wiring and the sizing code): build/ring/ring_osc.toml carries a digest of them on its second line, and a search or a second run of the command with the same inputs uses the file again.

The search space holds the following. The core and buffer scales multiply the widths per finger of the design given by ``--design`` (design/ring_osc.toml), on the 5 nm grid and no narrower than the layout's smallest finger of 0.3 um (one contact and its enclosure).

.. list-table::
   :header-rows: 1

   * - parameter
     - range
     - sizes
   * - core_p, core_n
     - 0.4 to 1.2
     - mpa, mpb, mp1, mp2 and mna, mnb, mn1, mn2
   * - mirror_l_um
     - 0.2, 0.25, 0.3, 0.4 or 0.5 um
     - the mirror and the trim units
   * - finger_um
     - 4.8 to 9.0 um
     - one finger of M0 (7 fingers) and of the diode
   * - mirror_ratio
     - 1.5 to 4.5
     - M0 with bit 6 against the diode, in whole fingers
   * - keeper_p
     - 0.85 to 1.25
     - the width of mkeep at 0.13 um, against the matched width (below)
   * - keeper_n_l_um
     - 0.5 to 1.2 um
     - the length of mkeepn at 0.3 um
   * - buffer
     - 0.5 to 1.5
     - mpo, mno (and the dummies), mpq, mnq
   * - unit_w_um, unit_l_um
     - 0.3 to 0.5 um, 0.13 to 0.4 um
     - the bank unit mcap
   * - top
     - 1.0 to 1.06
     - the top of the bias range, against the schematic's bias for 1.215 GHz at ss_m25
   * - bottom
     - 0.5 to 1.1
     - the bottom of the bias range, against the model's bias for 0.88 GHz at code 7 at its fastest corner

Each trial builds its trim DAC from its own mirror. Bit 3 is one unit at the mirror's length, and bits 4 to 6 are 2, 4 and 8 units in parallel, so that bit 6 carries one finger of M0 and one LSB is 0.2% of I_y at mid code. Bits 2, 1 and 0 are stacks of two, two and four devices. A DC run at tt_27 (censize/templates/trim_units.sp.j2) picks, from candidates on the grid within -20 to +25% of the geometric widths, the unit that carries an eighth of a finger and then the stacks that carry a half, a quarter and an eighth of that unit, at V_SD = 0.3 V. For the unrefined mirror (7.4 um fingers at 0.3 um) it picks 0.84, 0.87, 0.435 and 0.445 um, against the 0.87, 0.92, 0.47 and 0.43 um that the trim study chose on the whole ring (tests/test_ring_search.py::test_matched_units_carry_their_shares).

Every trial's netlist carries the wiring of the last extraction as capacitors to ``vss``: on each of ``d0``, ``d1``, ``d2``, ``y`` and ``ibias`` the sum of every extracted capacitor that touches the net. That sum counts the couplings to ground on top of the schematic's own junctions, which the layout shares, and at the calibration's bias the unrefined schematic with it runs slow. The phase nodes therefore take the share of their sum at which the unrefined schematic runs at the calibration's f_ref at its bias: two runs of benches/ring_osc/f_at.sp with none and all of it give the share, because the period is linear in the wiring, and a third run checks it. ``y`` and ``ibias`` keep their whole sums, which is the safe side for the start-up.

A ring starts with ``y`` at the voltage that the keeper held, so its start-up error grows with the difference between the held and the running V(y). In the trials of the second search below that ran the startup bench, the period error at a corner grew by about 0.4 ps for each mV of the difference (the unrefined design: -18, -16, +2 and +25 mV at ff_m25, fs_m25, tt_27 and ss_75 against 7.13, 6.50, 0.55 and 8.74 ps). The keeper's PMOS diode therefore has a matched width in every trial. idd_run.sp gives the mean V(y) at the 1.00 GHz bias at the four start-up corners, idd_off.sp the held V(y) there, and a bisection of eight steps on the width (0.5 to 5 um at 0.13 um) sets the largest difference above equal to the largest below. For the unrefined design the matched width is 0.99 um, against its 0.95 um. The trial's keeper_p scales it.

A trial then runs, in this order:

- the power bench at tt_27, and benches/ring_osc/idd_run.sp at the model's highest-current corner (ss_m25), which finds the 1.00 GHz bias from the model's guess along the power law and reads the supply current there, because the power bench's windows only fit the bias range at tt_27;
- benches/ring_osc/idd_off.sp, an operating point with ``en`` low at each of those 1.00 GHz biases, for the current of a waiting ring;
- idd_run.sp at ss_m25 for 1.215 GHz, whose bias times the trial's ``top`` is the top of its range (the 0.2% tolerance of the search leaves 1.21 GHz met at a share of 1);
- the tune bench at ss_m25, ss_75, ff_m25 and the model's fastest corner, for f at the top with code 0, the headroom margin at ss_m25 and ss_75 (the mean V_SD of M0 at the top, less the table's Vdsat of M0 at the top bias, less 50 mV) and f at the bottom with code 7;
- the capbank bench at ss_m25, for the seven steps;
- the startup bench at tt_27, ff_m25, fs_m25 and ss_75, only once every other figure holds, because it takes about four fifths of a trial's CPU time.

The model gives sigma_f at tt_27 at the 1.00 GHz bias, scaled by 1.36 / 1.957, the ratio of the last trim_mc spread to the model's figure for the design it measured, and the trial's own half range of the trim, min(I(127) - I(64), I(64) - I(0)) / I(64) of the mirror's current. The constraints are those of the plan: f at the top at least 1.21 GHz at ss_m25, headroom margins of at least 0 at ss_m25 and ss_75, f at the bottom at most 0.88 GHz at ff_m25 and the fastest corner, every bank step at ss_m25 at least 0.7%, both start-up figures at most 80% of their rows (7.84 and 15.68 ps) at the four corners, the keeper's gate areas at least 0.1235 and 0.15 um2, sigma_f at most 2.0% and the half range at least 4 sigma_f / 0.73. A start-up figure that was not run is missing, which counts as a miss. The objective is the largest of the four currents (running at 1.00 GHz and with ``en`` low, at tt_27 and at ss_m25), and the gate area of the netlist breaks a tie. A trial whose run fails or prints no figure is a failed trial, which the sampler leaves out. The three best feasible trials run the trim bench at sf_75 and fs_m25 (the listed codes), and the best whose largest step is at most 0.25% at both is written to design/ring_osc.toml, headed by the command, the seed and the trial count.

Searches
~~~~~~~~

Three searches were run on 2026-12-20 from the unrefined design (the one that signed off before, commit 898e7eb), each with seed 1 and each beside its cold twin on the same machine (8 cores, 4 jobs each). The first two found no feasible trial, and each changed one rule of the search before the next:

.. list-table::
   :header-rows: 1

   * - search
     - rule
     - trials, from the start points / cold
     - feasible
     - what the trials missed
   * - 1
     - top of the range as a share (0.9 to 1.25) of the model's bias for 1.21 GHz at ss_m25, keeper PMOS width searched directly (0.95 to 2.5 um)
     - 24 (stopped) / 40
     - none / none
     - headroom at ss_75 in 17 of 23 and 37 of 39 completed trials, f at the top in 9 and 17
   * - 2
     - top as a share (0.97 to 1.1) of the schematic's bias for 1.215 GHz at ss_m25
     - 32 (stopped) / 40
     - none / none
     - headroom in 24 of 31 and 33 of 39, the start-up in 4 and 3 of the trials that ran it
   * - 3
     - top share 1.0 to 1.06, keeper PMOS width as a share of the matched width
     - 60 / 40
     - 14 / none
     - see below

In the first search the window between f at the top and the headroom at ss_75 was about 1% of the top bias wide, and the model's bias for 1.21 GHz is off by up to 6%, so few trials landed in it. The second took the top from the schematic, and the trials that met the other bounds then missed the start-up, at ss_75 or at ff_m25, in a way that followed the keeper's PMOS width. The unrefined design read 8.74 ps at ss_75 against 7.84 ps there, and a wider keeper that read 0.45 ps at ss_75 read 10.34 ps at ff_m25. The third matched the keeper in every trial (Refinement on ngspice). Its search from the start points ran 24 trials with 4 jobs, was stopped, and was resumed from its journal with 8 jobs up to 60 trials. The resumed sampler starts its random state afresh, so trials 24 to 59 are not those that an unbroken run would have drawn.

In the third search 30 of the 60 trials from the start points met every other bound and ran the startup bench, and 14 of those met the start-up as well. Of the other 16, most missed 7.84 ps at ss_75 or ff_m25 by less than 1.5 ps. 27 missed the headroom, and 15 had a matched keeper narrower than today's gate area. Of the 40 cold trials, 37 missed the headroom, and one ran the startup bench. The model names ss_m25 the corner of highest current and ff_m25 the fastest corner at code 7 throughout.

.. list-table::
   :header-rows: 1

   * - figure (third search, seed 1)
     - from the start points
     - cold
   * - trials up to the first feasible one
     - 15 (trial 14)
     - none in 40
   * - best objective after 40 trials
     - 82.70 uA (trial 34)
     - none feasible
   * - best objective after 60 trials
     - 82.70 uA (trial 34)
     - not run

This is the measure of what the model's start point saves: with it the search reached a feasible design after 15 trials, and without it none in 40. The cold search stopped at 40 trials for time, so the two are compared at 40. The first feasible trial of the search from the start points was not one of the start points. The analytic design (trial 0) missed the headroom at ss_75 by 5.6 mV, and the unrefined design (trial 1) the start-up at ss_75 (8.74 ps against 7.84 ps).

The three best feasible trials, 34, 53 (84.72 uA) and 23 (85.20 uA), read a largest trim step of 0.217, 0.214 and 0.212% at sf_75 and 0.234, 0.237 and 0.239% at fs_m25, all within 0.25%, so ``censize ring`` wrote trial 34 to design/ring_osc.toml. A first pass through the trim benches read no figure from any of the three, because ``signoff sim`` ends a long line with 'and 3 more' in place of its last figures. The command now reads the row's figure from the run's values.csv, and the reruns of the command resumed the journal with its 60 trials and went straight to the trim benches.

.. list-table::
   :header-rows: 1

   * - figure (schematic with the wiring allowance)
     - bound
     - unrefined design (trial 1)
     - written design (trial 34)
   * - f at the top, code 0, ss_m25 (GHz)
     - at least 1.21
     - 1.218
     - 1.218
   * - headroom margin at ss_m25 / ss_75 (mV)
     - at least 0
     - 29.2 / 5.7
     - 31.6 / 8.3
   * - f at the bottom, code 7, ff_m25 (GHz)
     - at most 0.88
     - 0.569
     - 0.618
   * - smallest bank step at ss_m25 (%)
     - at least 0.7
     - 1.16
     - 1.33
   * - period_err / advance at tt_27 (ps)
     - at most 7.84 / 15.68
     - 0.55 / 2.65
     - 0.85 / 3.39
   * - the same at ff_m25
     -
     - 7.13 / 11.98
     - 7.10 / 12.41
   * - the same at fs_m25
     -
     - 6.50 / 10.08
     - 5.02 / 8.82
   * - the same at ss_75
     -
     - 8.74 / 12.24
     - 7.76 / 11.34
   * - keeper gate areas, mkeep / mkeepn (um2)
     - at least 0.1235 / 0.15
     - 0.1235 / 0.150
     - 0.154 / 0.204
   * - sigma_f, model scaled by the trim_mc ratio (%)
     - at most 2.0
     - 1.36
     - 1.36
   * - trim half range (% of I_y)
     - at least 4 sigma_f / 0.73
     - 11.48
     - 11.52
   * - supply current at 1.00 GHz / with en low, tt_27 (uA)
     -
     - 75.33 / 64.98
     - 75.58 / 65.46
   * - the same at ss_m25 (uA)
     -
     - 82.51 / 72.76
     - 82.70 / 73.29
   * - gate area of the netlist (um2)
     -
     - 37.2
     - 39.0

The written design differs from the unrefined one in the directions the search found for the headroom and the start-up. The core's PMOS is 9.5% wider (2.74 um for mpa, mp1 and mp2), M0 has fingers of 7.985 um, the mirror runs at 1:2.215 (the diode 28.84 um in 4 fingers), the keeper's PMOS diode is 1.185 um wide (its matched width 1.22 um times 0.972) and its NMOS diode 0.68 um long, the buffer's widths are scaled by 0.905, the bank unit is 0.35/0.225 um, and the bias range is 11.7 to 32.0 uA. Its current is the unrefined design's within 0.5 uA, while it meets the plan's start-up margin and headroom at every corner that the unrefined design misses at ss_75. No feasible trial of the three searches drew less than the unrefined design, which is itself infeasible by 0.9 ps of start-up at ss_75. The searches mapped where the current goes instead: the trials that drew 5 to 10 uA less had a smaller core or a wider mirror ratio, and missed the headroom at ss_75 or the start-up at 80% of its rows (trials 28, 33 and 49 at 70.9, 68.5 and 74.7 uA at tt_27).

Group current
-------------

A 2x2 group holds four fast rings and the shared slow ring on one LDO, whose load row is 0 to 200 uA, and the plan budgets 38 uA a ring running and 38 uA waiting (plan section "Budgets"). The table gives the two cases of the group: all five rings running at 1.00 GHz (5 idd), and one running with four waiting with ``en`` low (idd + 4 idd_off), at tt_27 and at ss_m25, the corner of highest current. The figures of the unrefined design come from ``study/ring_osc/group.py table --label old`` and ``table --label old --extracted`` (2026-12-20), which run the power and startup benches of ``signoff sim`` at one corner without mismatch, on the schematic in a copy of the project and on the extracted netlist of the unrefined layout.

.. list-table::
   :header-rows: 1

   * - design, view, corner
     - idd (uA)
     - idd_off (uA)
     - five running (uA)
     - one running, four waiting (uA)
     - load row
   * - unrefined, extracted, tt_27
     - 77.35
     - 65.04
     - 386.8
     - 337.5
     - at most 200 uA
   * - unrefined, extracted, ss_m25
     - 85.23
     - 73.37
     - 426.2
     - 378.7
     -
   * - written, extracted, tt_27
     - 77.65
     - 65.49
     - 388.3
     - 339.6
     -
   * - written, extracted, ss_m25
     - 85.53
     - 74.02
     - 427.7
     - 381.6
     -
   * - unrefined, schematic, tt_27
     - 62.33
     - 52.29
     - 311.6
     - 271.5
     -
   * - unrefined, schematic, ss_m25
     - 67.34
     - 57.74
     - 336.7
     - 298.3
     -
   * - written, schematic, tt_27
     - 62.75
     - 53.12
     - 313.8
     - 275.3
     -
   * - written, schematic, ss_m25
     - 68.14
     - 58.75
     - 340.7
     - 303.1
     -

The written design's rows come from ``study/ring_osc/group.py table --label new`` and ``table --label new --extracted`` (2026-12-20) on its schematic and on the extracted netlist of its layout. Every case misses the 200 uA row, by a factor of about 1.7 to 2.1.

The terms of the written design after extraction at tt_27 are the diode's 20.26 uA, the mirror's 45.24 uA into the keeper while ``en`` is low and 12.16 uA that running adds. The best design therefore stands at 77.65 uA running and 65.49 uA waiting against 38 uA. The terms of the unrefined design on the schematic at tt_27 are the diode's 16.97 uA (``ibias``), the mirror's 35.32 uA into the keeper while ``en`` is low (idd_off less ``ibias``), and 10.04 uA that running adds to that, mostly the buffer (the model gives 9.83 uA). After extraction they are 21.47, 43.57 and 12.31 uA. A waiting ring draws nearly what a running one does, because the keeper sinks the whole mirror current to hold ``y`` near its running voltage, so the mirror's current into the keeper sets the floor of a waiting ring. Within this topology that term moves only with I_y, because the keeper must hold ``y`` where the ring runs, and the ring runs at the current that the frequency needs.

The circuit change that would move the floor was run on the schematic of the unrefined design at tt_27 and ss_m25 (``study/ring_osc/group.py keeper``, 2026-12-20). M0 and the trim switches drive a node ``ym``, which a PMOS switch (8/0.13 um, gate ``enb``) joins to ``y`` only while ``en`` is high. A pilot leg of a quarter of M0 (12.95/0.3 um) always feeds ``y``, and the keeper, sized down to hold ``y`` at its running voltage at the pilot's current (mkeep 0.15/0.16 um, mkeepn 0.3/5 um), sinks only that while ``en`` is low. In the variant ``cut`` the ring then starts far off its period, because ``ym`` rises to ``vdd`` while the ring waits and at enable M0 takes charge from the mirror gate. The variant ``cut_comp`` returns that charge with PMOS capacitors on the mirror gate (0.6 um long, 0.374 of the gate area they serve), one driven from ``en`` for M0 and one for each trim leg driven by a NOR of ``enb`` and ``tb<k>``. The keeper sizes and the factor 0.374 were set in probe runs at tt_27 that are not part of a committed study.

.. list-table::
   :header-rows: 1

   * - variant, corner
     - idd (uA)
     - idd_off (uA)
     - ibias (uA)
     - period_err / advance (ps)
     - 5 running / 1 + 4 waiting (uA)
   * - unrefined, tt_27
     - 62.33
     - 52.29
     - 16.96
     - 4.79 / 9.00
     - 311.6 / 271.5
   * - cut, tt_27
     - 59.30
     - 20.89
     - 13.92
     - 330.9 / 742.3
     - 296.5 / 142.9
   * - cut_comp, tt_27
     - 59.31
     - 20.89
     - 13.92
     - 3.98 / 12.61
     - 296.5 / 142.9
   * - cut_comp, ss_m25
     - 63.73
     - 23.68
     - 16.82
     - 80.14 / 142.83
     - 318.6 / 158.5

At tt_27 ``cut_comp`` meets both start-up rows at trim codes 0, 64 and 127 and cuts the current of a waiting ring from 52.29 to 20.89 uA, so one running ring and four waiting draw 142.9 uA, within the LDO's 200 uA. The pilot adds to the mirror, so the 1.00 GHz bias falls from 16.97 to 13.92 uA. With the change the diode sets the floor of a waiting ring (13.92 of 20.89 uA). At ss_m25 the compensation, sized at tt_27, no longer holds: the first periods run up to 53 ps long at mid code, and both start-up rows are missed. Neither variant was run under mismatch or after extraction. Five running rings stay near 300 uA with either variant, because a running ring still needs its full I_y and the buffer. A group within 200 uA with all five running needs a ring of at most 40 uA, which the current starving of this topology does not reach at 1.00 GHz with the layout's wiring.
