ring_osc
========

``ring_osc`` is the current-starved ring oscillator of the Vernier time-to-digital converter. Three inverting stages form the ring: a NAND gate whose second input is the enable, and two inverters. Every stage draws its pull-up current from one shared node ``y``, which the PMOS mirror output M0 feeds from ``vdd``, so the ring is starved from the top only. The diode of the mirror sits in the block and takes the global bias current ``ibias`` at a ratio of 1 to 2. A skewed two-stage buffer squares ``d2`` into ``out``. Its first stage pairs a weak PMOS (0.4/0.3 um) with a short NMOS, because ``d2`` only swings up to V(y). The phases ``d0`` and ``d1`` carry dummy loads equal to the buffer's input, gate on the phase node and source and drain on the rail, so that no dummy draws crowbar current.

While ``en`` is low, ``d0`` is held high and the ring is stopped. A keeper then holds ``y`` near its running voltage, so that M0 stays in saturation and the ring starts at its settled period (see Start-up after enable). The keeper is a PMOS diode (source on ``y``) and an NMOS diode (drain and gate on ``y``) in parallel, returned to ``vss`` through one NMOS switch whose gate is the inverse of ``en`` from an own inverter. The two diodes together track the ring's V(y) over the slow-fast corners. In trial runs on the schematic, which are not part of the committed study, a keeper of one type alone was off by up to about 70 mV at sf and fs corners.

Each phase node carries a 3-bit binary-weighted capacitor bank (``cap<2:0>``, see Capacitor bank). The cell holds the core, the mirror, the keeper, the bank and the buffer. The trim DAC (``trim<6:0>``) is not in it yet.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - vdd
     - supply
     - 1.2 V oscillator domain
   * - vss
     - ground
     - oscillator ground, taps of the isolated p-well
   * - vsub
     - ground
     - substrate, P+ guard ring
   * - ibias
     - input
     - global bias current, drawn out of the block by the bias DAC (11.0 to 34.0 uA)
   * - en
     - input
     - enable, active high
   * - cap<2:0>
     - input
     - capacitor bank code (dCapCtrl), bit 0 is the LSB, static while the ring runs
   * - out
     - output
     - buffered oscillator output

Sizes
-----

design/ring_osc.toml holds every size and the unit counts of the bank bits. The netlist writer (``censize netlist ring_osc``) and the layout generator (``make ring-gds``) both read it. The global bias range is 11.0 to 34.0 uA on 8 bits. The nominal codes are bank code 0 and trim code 64. The netlist names the bank nodes ``cPK`` (phase P, bit K) and draws bit K of phase P as one capacitor (``xmcPK``) and one switch (``xmsPK``) of units[K] fingers each, and one pull-up (``xmuPK``).

.. list-table::
   :header-rows: 1

   * - device
     - function
     - W / L (um)
     - fingers
   * - mdiode
     - mirror diode on ibias
     - 29.6 / 0.3
     - 4
   * - m0
     - starving mirror output
     - 59.2 / 0.3
     - 8
   * - mpa, mpb
     - NAND pull-up, gates d2 and en
     - 2.5 / 0.13, 0.5 / 0.13
     - 2, 1
   * - mna, mnb
     - NAND pull-down, gates d2 and en
     - 2.2 / 0.13 each
     - 2
   * - mp1, mp2
     - inverter pull-up
     - 2.5 / 0.13
     - 2
   * - mn1, mn2
     - inverter pull-down
     - 1.5 / 0.13
     - 2
   * - mpo, mno
     - buffer first stage, also the dummies on d0 and d1
     - 0.4 / 0.3, 0.4 / 0.13
     - 1
   * - mpq, mnq
     - buffer second stage
     - 0.6 / 0.13, 0.3 / 0.13
     - 1
   * - mkeep, mkeepn
     - keeper diodes on y, PMOS and NMOS
     - 0.7 / 0.13, 0.3 / 0.5
     - 1
   * - mswitch
     - keeper switch to vss, on while en is low
     - 1.0 / 0.13
     - 1
   * - mpinv, mninv
     - inverter of en for the keeper switch
     - 0.5 / 0.13, 0.3 / 0.13
     - 1
   * - mcap
     - bank unit capacitor, NMOS, gate on the phase node
     - 0.3 / 0.22 a unit
     - 1, 2, 4 units for bits 0, 1, 2
   * - mcapsw
     - bank unit switch from the capacitor's channel to vss, gate cap<k>
     - 0.3 / 0.13 a unit
     - 1, 2, 4 units for bits 0, 1, 2
   * - mcapup
     - pull-up of a bit's channel node to vdd, gate cap<k>
     - 0.3 / 0.13
     - 1 for each phase and bit

The mirror was chosen by the start-up study below. Its gate area is 8.9 um2 for the diode and 17.8 um2 for M0, above the plan's floors of 4 and 8 um2. The first sizing had a 1:8 mirror at L = 0.5 um (12/0.5 and 96/0.5) and no keeper, with a bias range of 3.0 to 7.6 uA.

Headroom
--------

The first sizing rule is the plan's headroom rule: 1.21 GHz at ss_m25 at the top of the global bias range, with V(y) at most vdd - Vdsat(M0) - 50 mV, so that M0 stays saturated (plan review finding R2). The core is made strong against its fixed load, and M0 is wide (W/L = 197) so that its Vdsat stays near 0.12 V. The table was made on the schematic by ``make headroom`` (study/ring_osc_sizing.py headroom, 2026-12-20) with the present mirror and the bank at code 0, once without wiring and once with a wiring allowance of 3 fF on each phase node. Vdsat is the PSP model's vdss of M0, averaged over the measured periods. tests/test_headroom.py compares vdss with 2 ID / gm at one point near M0's operating point (0.142 V against 0.127 V at 70 uA, tt_27). The margin is vdd - Vdsat - 50 mV - V(y).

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

The rule holds at both slow corners, at 1.21 GHz and at the top of the range. ss_75 has the smaller margin, because M0's Vdsat grows with temperature, and it sets the top of the range: at 35.0 uA the margin at I_max was -2 mV there (``make headroom`` with that range, 2026-12-20), so the range ends at 34.0 uA. The bank makes the ring need more current at the same V(y), which is why the margins at 1.21 GHz are smaller than before the bank (+61 and +60 mV). After extraction the tune bench prints V(y) and vdd - V(y) at every corner (table below).

Capacitor bank
--------------

Bit k of each phase node is units[k] = 1, 2 or 4 units in parallel, switch and capacitor alike. A unit is an NMOS capacitor (0.3/0.22 um) with its gate on the phase node, its bulk on ``vss``, and its source and drain on the bit's node ``cPK``, which an NMOS switch (0.3/0.13 um for each unit, gate ``cap<k>``) returns to ``vss``. The switch therefore sees VGS = vdd at every node voltage, where a switch in series with the node would stop passing near vdd - Vt (plan review finding R3). With the bit on, the capacitor inverts once the phase node passes its threshold and adds its channel charge to every rising and falling edge. With the bit off, a PMOS pull-up (0.3/0.13 um, gate ``cap<k>``) holds ``cPK`` at ``vdd``, so no channel can form while the phase node stays below V(y), and the unit adds only its overlap and depletion capacitance. The switch and the pull-up are an inverter from ``cap<k>`` to ``cPK``, so the bank draws no static current.

The pull-ups are not in the plan. Without them an off unit's channel node floats on its junctions, and every period the phase node pumps charge into it through the gate. The node then drifts over some 40 periods to a level that depends on how long the ring has run, and a started ring carries a different bank load than a settled one. The start-up advance reached 82 ps against 19.6 ps allowed (candidate floating below). A signoff run without pull-ups on the first bank layout, made during the layout work and not part of a committed study, gave steps of only 0.10 to 0.24% after extraction, with the misread junction area described below on the floating nodes. With the node held at ``vdd`` the off state is fixed, and the advance is 12 ps.

Unit size
~~~~~~~~~

The unit is the smallest width that takes a contact, 0.3 um, because the overlap capacitance that loads every node at code 0 grows with the width and the switched channel charge with the area. Its length sets the step. The plan asks for every step to be at least 0.7% at ss_m25 after extraction and about 1.4% at tt_27, and for f_max at ss_m25 to stay at 1.21 GHz with bank code 0. The table was made on the schematic by ``make bank`` (study/ring_osc_bank.py candidates, 2026-12-20), each candidate being design/ring_osc.toml with its own unit and a wiring allowance of 3.5 fF on each phase node. The capbank bench runs at tt_27 and ss_m25, the tune bench at ss_m25 and the startup bench at every corner, through ``signoff sim --schematic``. The worst corner of each start-up figure is given with it.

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

The chosen length of 0.22 um gives 1.30% at tt_27 and 1.16% at ss_m25 on the schematic, and 0.98% at ss_m25 after extraction. A length of 0.18 um would leave 0.86% on the schematic, too close to 0.7% for an allowance that stands in for the extraction. The bank's off state and its wiring load every phase node at code 0. Before the bank, the signoff run gave f_max = 1.381 GHz at ss_m25 with the range's top at 30.4 uA. With the bank the top was raised to 34.0 uA, as far as the headroom rule allows at ss_75 (see Headroom), and f_max at ss_m25 is 1.214 GHz. The period error of the pulled candidates is 10.0 ps at ss_75 on the schematic with the allowance, above the 9.8 ps of the row, and 7.2 ps after extraction (see Start-up after enable).

Frequency against code
~~~~~~~~~~~~~~~~~~~~~~

benches/ring_osc/capbank.sp finds the corner's 1.00 GHz bias from one window at code 0 and a power law of exponent 0.78, then holds each code for 20 ns in one transient and measures 10 periods after 5 settling periods. The table comes from ``signoff run signoff/osc_domain.toml`` (2026-12-20) on the extracted netlist, in GHz. The bias lands within 0.25% of 1.00 GHz at code 0 at every corner.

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
     - 21.57
     - 1.0006
     - 0.9888
     - 0.9772
     - 0.9658
     - 0.9543
     - 0.9435
     - 0.9329
     - 0.9226
     - 1.107
   * - ff_m25
     - 19.71
     - 0.9996
     - 0.9865
     - 0.9736
     - 0.9610
     - 0.9485
     - 0.9366
     - 0.9249
     - 0.9135
     - 1.229
   * - ss_m25
     - 26.35
     - 1.0004
     - 0.9901
     - 0.9798
     - 0.9698
     - 0.9594
     - 0.9498
     - 0.9402
     - 0.9310
     - 0.982
   * - ss_75
     - 23.64
     - 0.9988
     - 0.9881
     - 0.9775
     - 0.9672
     - 0.9562
     - 0.9463
     - 0.9365
     - 0.9270
     - 1.013
   * - sf_m25
     - 21.92
     - 1.0016
     - 0.9905
     - 0.9796
     - 0.9690
     - 0.9583
     - 0.9481
     - 0.9380
     - 0.9282
     - 1.045
   * - sf_75
     - 20.64
     - 0.9998
     - 0.9889
     - 0.9781
     - 0.9675
     - 0.9566
     - 0.9465
     - 0.9365
     - 0.9268
     - 1.037
   * - fs_m25
     - 22.53
     - 1.0025
     - 0.9897
     - 0.9771
     - 0.9649
     - 0.9525
     - 0.9409
     - 0.9295
     - 0.9184
     - 1.190
   * - fs_75
     - 21.13
     - 0.9998
     - 0.9871
     - 0.9745
     - 0.9623
     - 0.9496
     - 0.9381
     - 0.9267
     - 0.9157
     - 1.188


The frequency falls monotonically at every corner. The steps are 0.98 to 1.32% and the whole range from code 0 to 7 is 6.9 to 8.6%. The smallest step is between codes 6 and 7 everywhere, where the node is heaviest, and the step from code 3 to 4, where the four units of bit 2 replace the three of bits 0 and 1, is the largest or close to it. Row (3) asks for at least 0.5%.

One unit against the hand value
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

benches/ring_osc/bank_unit.sp drives the gates of two copies of one unit, the switch on in one and off in the other, with the same slow ramp from 0 to v_top and integrates their source currents. The difference is the charge that switching the unit on adds to a rising edge. The hand value is C_ox W L_eff (v_top - V_T), with V_T from the model's operating point at the top of the ramp and L_eff the drawn length less the model's overlap length at each end (censize.bank). C_ox is the gate capacitance in inversion, from TGOXPW of 2.65 nm (SG13G2 Process Specification, section 2.16 Layer Thickness Values), which is measured by Cox extrapolation and holds the inversion layer and the poly depletion. The model's physical toxo of 2.24 nm gives the last column. The table was made by ``make bank`` (study/ring_osc_bank.py unit, 2026-12-20) at each corner's vdd.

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

The bench takes 0.82 to 0.85 of the hand value at the three corners. tests/test_bank_unit.py runs the same bench and fails outside 1/1.35 to 1.35, which a factor of 2 cannot pass. The first form of the hand value used the model's toxo and read 0.69 to 0.72 of the bench (last column), below the band. The change to the electrical thickness was made after that reading, so the band's margin was not chosen blind. The charge at the phase node's real swing is smaller, 0.23 fC at tt_27 (0.82 V) and 0.20 fC at ss_m25 (0.87 V) from ``study/ring_osc_bank.py unit --v-top tt_27=0.82 ss_m25=0.87 ff_m25=0.9``.

Extraction of the bank
~~~~~~~~~~~~~~~~~~~~~~

signoff's LVS compares the bank capacitors as devices. In a copy of the project with the first bank layout (unit length 0.18 um), each of these one-line changes of the schematic made LVS fail with the layout unchanged: a capacitor's gate moved from ``d1`` to ``d2``, a width changed by 10%, a length changed from 0.18 to 0.2 um, and a capacitor's source moved to ``vss``. The extracted netlist, however, gives one finger of each bank node the node's Metal1 area and perimeter as its source and drain diffusion (for ``c22`` as = 2.2472 um2 and ps = 30 um, where the node's drawn NMOS diffusion is at most 1.37 um2), because the capacitor's source and drain are one net. This stands as the pending row ring_osc:pex_bank_sd, whose reason starts with 'tool:'. ``make bank-pex`` (censize.pex) is the check that stands in. It finds every bank capacitor whose extracted diffusion exceeds the largest that its node can have as drawn, writes the netlist again with the drawn diffusion of one side for each, and runs capbank at ss_m25 on both. The misread moved step_min_pct from 0.9813 to 0.9822% (0.09%, ``make bank-pex``, 2026-12-20), because the switch or the pull-up holds ``cPK`` at a rail and the extra junction capacitance hardly moves. The check fails when the two differ by more than 5% of the step, and tests/test_pex.py tests it on a small netlist.

Measured after extraction
-------------------------

All figures below come from ``signoff run signoff/osc_domain.toml`` (2026-12-20, the run behind this datasheet) on the layout that ``make ring-gds`` built from this sizing, with Magic's capacitance extraction. The tune bench measures f_max at the top of the bias range with bank code 0 and f_min at its bottom with code 7. The limits are row (1) of the specification.

.. list-table::
   :header-rows: 1

   * - corner
     - f_max (GHz), at least 1.10
     - f_min (GHz), at most 0.90
     - mean V(y) at I_max (V)
     - vdd - V(y) at I_max (V)
   * - tt_27
     - 1.423
     - 0.541
     - 0.834
     - 0.366
   * - ff_m25
     - 1.529
     - 0.574
     - 0.802
     - 0.518
   * - ss_m25
     - 1.214
     - 0.467
     - 0.881
     - 0.199
   * - ss_75
     - 1.311
     - 0.510
     - 0.868
     - 0.212
   * - sf_m25
     - 1.413
     - 0.533
     - 0.854
     - 0.466
   * - sf_75
     - 1.456
     - 0.569
     - 0.808
     - 0.272
   * - fs_m25
     - 1.387
     - 0.514
     - 0.865
     - 0.455
   * - fs_75
     - 1.433
     - 0.550
     - 0.817
     - 0.263


.. list-table::
   :header-rows: 1

   * - figure
     - value
     - limit
   * - supply current at 1.00 GHz, tt_27 (power.idd_ua)
     - 77.5 uA, at ibias = 21.50 uA
     - at most 80 uA
   * - smallest bank step (capbank.step_min_pct)
     - 0.982% at ss_m25
     - at least 0.5%
   * - area with isolation and guard ring (ring_osc.area_um2)
     - 622.6 um2 (34.86 x 17.86 um)
     - at most 2500 um2
   * - wiring capacitance, d0 / d1 / d2
     - 4.86 / 4.16 / 4.41 fF
     -
   * - wiring capacitance, y
     - 10.55 fF
     -
   * - wiring capacitance, cPK and cap0 / cap1 / cap2
     - 3.6 to 4.8 fF each, and 6.84 / 6.75 / 6.08 fF
     -

The wiring capacitances are the sums of the capacitors on each net in build/extracted/ring_osc.spice, which ``signoff extract signoff/osc_domain.toml ring_osc`` writes. f_max at ss_m25 is 1.214 GHz, just above the plan's 1.21 GHz, so row (1) keeps 10% of margin there. The supply current has 2.5 uA left to row (2). It rose from 63.4 uA before the bank, because the heavier phase nodes need 21.5 uA of ``ibias`` for 1.00 GHz instead of 16.6 uA, and the 1:2 diode and M0 carry it three times. The plan's budget of 38 uA for the group is further away than before (see Open items).

Schematic and extracted netlist
-------------------------------

The schematic figures come from ``signoff sim signoff/osc_domain.toml BENCH --schematic`` on the same benches (2026-12-20), the extracted ones from the signoff run above.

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

Layout
------

The cell is drawn by censize.layout on its own SG13G2 templates and grids, and written to build/gds/ring_osc.gds by ``make ring-gds``. Every NMOS sits in one isolated p-well: nBuLay under it, an NWell ring tied to ``vdd`` through N+ taps on all four sides, and P+ taps on ``vss``. The PMOS rows share the NWell on ``vdd``. nBuLay is drawn under the whole NWell except its outer 0.4 um, because the kit's rules derive nBuLay under any wide NWell, and a drawn nBuLay that stopped short left a gap below the same-net spacing of NBL.b. A closed P+ guard ring on ``vsub`` surrounds the block. M0 is split into two halves of four fingers with the diode's four fingers between them. The keeper, its switch and the inverter of ``en`` form the three leftmost core columns, the switch column without a PMOS. ``y`` reaches the NMOS keeper through a Metal3 strap from the Metal2 track above the PMOS row to the one below it.

The bank sits right of the output buffer in the same isolated p-well, one band for each phase node, stacked from the ``vss`` tie up. A band has one poly bar on its phase node, with the capacitor islands of bit 2 above it and those of bits 0 and 1 below it, contacted at its left end. The bit switches follow to the right, and beyond the p-well's edge the pull-ups sit in NWell pockets with their sources on the frame's right side. Each ``cPK`` runs only inside its own band, and ``cap<2:0>`` run vertically across the three bands on Metal2 and Metal3. Each phase takes its own route from the core to its band: ``d1`` continues on its channel track and rises in Metal2, ``d0`` drops to Metal3 at its last gate and runs under the NMOS row, and ``d2`` leaves its track in Metal3 over the PMOS row. Metal3 keeps ``d0`` and ``d2`` off the Metal2 beside ``d1``'s track, where they added about 0.5 fF of coupling. The routes are 13.40, 8.39 and 12.94 um long (``d0``, ``d1``, ``d2``, ``make ring-gds``), so the phase wires are not of equal length. What they are meant to equal is the load, and that differs by 17% (4.86, 4.16 and 4.41 fF after extraction, see below), against 20% for the core without the bank (3.55, 2.96 and 3.24 fF) and 25% for the core alone with its tracks not evened out. In trial runs during the layout work, which are not part of a committed study, a first bank layout that ran three equal tracks of 23.6 um through the whole bank gave 9.7, 9.7 and 8.4 fF and a top frequency of 0.73 GHz at ss_m25, so the equal length was given up for the lighter load. The same trials put the cost of a stub on a phase node at about 0.25% of f_max for each 0.1 fF, so ``d1`` was not padded by the 0.3 fF that would bring the three loads within 10%.

``signoff run`` passes DRC (the kit's KLayout decks) and LVS (Magic and netgen) on this cell, with ``vss`` and ``vsub`` separate. ``python -m censize.layout check build/gds/ring_osc.gds`` is the project's own check that the guard ring is closed and that every NMOS channel, the keeper's included, lies in an isolated p-well over nBuLay. tests/test_layout.py shows that it fails on a ring with a gap and on a cell without nBuLay. Each finger is one device of the extracted netlist, so the mirror is drawn with 4 and 8 fingers of 7.4 um rather than 8 and 16 of 3.7 um, which keeps the benches' CPU time down.

Antenna
-------

signoff's DRC leaves the antenna rules aside, so ``make antenna`` runs the kit's antenna deck (run_drc.py with --antenna_only) on every GDS in build/gds and fails on any violation, a missing GDS, deck or report, and a report that cannot be read or does not list every rule of the antenna table (censize/layout/antenna.py). ``make test`` calls it. On build/gds/ring_osc.gds it reports no antenna violations (``make antenna``, 2026-12-20, about 5 s). The largest Metal1 ratio of the kit is 200 (Ant.b, cumulative metal area over connected gate area), and tests/test_antenna.py writes a one-gate cell whose Metal1 plate gives a ratio of 200.1 (caught) and 199.9 (passes).

Benches
-------

benches/ring_osc/tune.sp, power.sp, capbank.sp and startup.sp read the global bias range, the nominal codes and the bank's top code from benches/ring_osc/params.spice, which ``censize params ring_osc`` writes from the sizing. ``ibias`` comes from an ideal current source, ``cap<2:0>`` from ideal voltage sources, and ``out`` carries 5 fF. Every frequency is taken from interpolated rising crossings of ``out`` at vdd/2, over 10 whole periods after 10 settling periods from enable and 5 after a step of the bias or the bank code (the settling table below gives the reason). A ring that does not oscillate fails its measures, so the bench prints no figure and the run fails. The same happens when the first window of tune runs past the switch at 30 ns, or a code window of capbank past the next code.

.. list-table::
   :header-rows: 1

   * - bench
     - what it does
     - transients
     - windows and periods
     - step limit
   * - tune
     - f at I_max with bank code 0, then f at I_min with code 7 after a step of both at 30 ns, in one 100 ns transient; prints f_max_ghz, f_min_ghz, vy_mean_v and vsd_m0_v
     - 1
     - 10 settling and 10 measured periods, then 5 and 10 after the step
     - 10 ps
   * - capbank
     - one 30 ns transient at code 0 and 0.4 of the bias range, the bias for 1.00 GHz from it along f proportional to ibias^0.78, then codes 0 to 7 held for 20 ns each in one 160 ns transient; prints step_min_pct (the smallest of (f_k - f_k+1) / f_k, negative where f rises with the code), f_code0_ghz to f_code7_ghz and ibias_ua
     - 2
     - 1 window of 5 settling and 10 measured periods, then 8 such windows
     - 10 ps
   * - power
     - f at 0.25 and 0.4 of the bias range in one transient, interpolation to 1.00 GHz, then up to two transients with a secant step until f is within 0.2% of 1.00 GHz; averages i(vdd) over the measured periods
     - 2 or 3
     - 10 settling and 10 measured periods a window
     - 10 ps
   * - startup
     - the same bias search, then start-up transients: ``en`` low for 5 ns, then 62 periods; the settled frequency over edges 52 to 62 after enable must be within 0.2% of 1.00 GHz, else a secant step; prints idd_off_ua, f_ghz and ibias_ua, and its post script (``python -m censize.startup``) prints period_err_ps, advance_ps and first_period_err_pct from the last transient's waveform
     - 2 to 4
     - search windows as power, then 51 periods read and 10 settled ones
     - 10 ps

The period measurement is compared with an FFT of the same waveform over the same windows (censize.measure), in tests/test_period.py for both windows of tune and in tests/test_capbank.py for the code 7 window of capbank. The tests allow 0.5%. tests/test_capbank.py also runs capbank on netlists whose bank weights fall once early in the sweep (units 2, 1, 4, so codes 1 to 2 and 5 to 6 rise) and once late (units 1, 2, 2, so code 3 to 4 rises) and checks that step_min_pct is negative and equals the smallest step, and that a code window too short for its periods fails.

Start-up after enable
---------------------

In a group the slow ring has run since the start signal and has settled when a hit enables a pixel's fast ring, which stops at most about 51 periods later. Every error of the fast ring's k-th period T_k against its settled period T is therefore an error of code k's width, and the sum A(k) of T - T_j over j up to k is the error of the converter's transfer at code k. The startup bench prints the largest magnitude of T_k - T over the first 51 periods (period_err_ps, the converter's DNL) and the largest magnitude of A(k) (advance_ps, its INL), at the corner's 1.00 GHz bias and bank code 0. The own rows hold them to 9.8 ps (0.5 LSB) and 19.6 ps (1 LSB) at every corner. The delay from enable to the first edge is a constant offset, which the converter's calibration removes. censize.startup computes both figures from the waveform that the bench writes, and tests/test_startup.py checks it on synthetic edge lists: a start that is slow, one whose period errors cancel in the sum, unequal errors in either order, errors just above and below the limits, and too few edges or garbled files.

The first sizing missed both rows by a factor of 40 to 350. With ``en`` low no current left ``y``, so M0 fell into triode with ``y`` at ``vdd``. At enable the charge on ``y`` ran the first periods fast, and M0's return to saturation kicked the large mirror gate through its gate-drain capacitance. The gate then recovered through the diode's small transconductance over some 30 periods. The fix has two parts. The keeper holds ``y`` near its running voltage while the ring is stopped, which removes the charge and most of the kick. What is left of the kick scales with C_gd(M0) x dV(y) / I_diode, where dV(y) is the keeper's error against the running ring, so the mirror ratio was lowered to 1:2, which gives the diode four times the current of the first sizing. The length of 0.3 um keeps the mirror's mismatch within the 7-bit trim range: at L = 0.13 um the mirror settles even faster, but the per-instance length spread of 2 nm and the short-channel threshold roll-off give a sigma_f of 4.0% at 1:4 and 6.1% at 1:8.

Candidates
~~~~~~~~~~

The table was made on the schematic by ``make startup`` (study/ring_osc_startup.py candidates, 2026-12-20) before the bank was added, so the candidates carry no bank and their bias ranges are those of that time. Each candidate is design/ring_osc.toml with its own mirror, with or without the keeper, and a bias range that brackets its 1.00 GHz bias. The startup and power benches run through ``signoff sim --schematic`` at every corner, with 50 settling periods in their search windows, because the first sizing's mirror needs them. The worst corner is the one with the largest sum of both figures over their limits. sigma_f comes from 40 samples of the kit's mismatch models (seeds 1000 to 1039) at the candidate's 1.00 GHz bias at tt_27, once with mismatch on the mirror alone and once on every device. The trim half range needed is 4 sigma_f over the sensitivity of 0.73 (plan review finding R4), in % of I_y, against the 7-bit trim's plan of 12.8%. The headroom margin is the R2 rule at 1.21 GHz with the 3 fF wiring allowance, and the area is that of the layout the generator draws for the candidate.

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

From the signoff run above, at every corner, with the bank at code 0. The first period is T_1 against T, negative when short. idd_off_ua is the mean supply current with ``en`` low, the keeper's current and the diode's.

.. list-table::
   :header-rows: 1

   * - corner
     - period_err_ps, at most 9.8
     - advance_ps, at most 19.6
     - first period (%)
     - idd_off_ua
     - ibias for 1.00 GHz (uA)
   * - tt_27
     - 2.75
     - 2.84
     - -0.28
     - 64.5
     - 21.50
   * - ff_m25
     - 1.33
     - 4.21
     - +0.13
     - 65.7
     - 19.72
   * - ss_m25
     - 2.05
     - 2.05
     - -0.20
     - 72.6
     - 26.31
   * - ss_75
     - 7.20
     - 8.17
     - -0.72
     - 67.4
     - 23.66
   * - sf_m25
     - 0.33
     - 2.20
     - -0.03
     - 68.3
     - 21.87
   * - sf_75
     - 5.40
     - 6.17
     - -0.54
     - 61.4
     - 20.63
   * - fs_m25
     - 1.43
     - 4.37
     - +0.14
     - 68.4
     - 22.45
   * - fs_75
     - 6.02
     - 6.80
     - -0.60
     - 61.8
     - 21.10


Both rows hold at every corner, the period error with 2.6 ps to spare at ss_75 and the advance with 11.4 ps there. The first period is short at every corner but ff_m25 and fs_m25, where it is long, as the keeper's voltage leaves the running ring's in one sense or the other. The period errors of the first 20 periods, T_k - T in ps, from the same runs:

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

The second reading of the start-up (tests/test_startup_twin.py, on the schematic at tt_27) places a twin copy that has run at the same bias for 100 periods in the same deck as the started ring, and reads A(k) from the started ring's falling edges against the twin's. The two readings must agree within 10% plus 1 ps, with the same sense. On the chosen design with the bank both are small, and they no longer agree within that floor: A(51) reads 1.62 ps in the bench and 0.27 ps against the twin. A longer run of the same deck (240 periods, not part of the tests) shows why. The started ring's period is still 0.013 ps above its final value over edges 52 to 62, the bench's settled window, and 0.004 ps above it over edges 100 to 150, so the bench's reference and the twin's differ by about 0.01 ps. Over 51 periods that is some 0.7 ps, the order of the 1.35 ps between the two readings. The case stays in the test as a listed miss (xfail). The test also runs the first sizing (tests/cases/ring_osc_first_sizing.toml), where A(51) reads 5458 ps in the bench and 5357 ps against the twin, and the largest period error 526.6 and 522.8 ps, so that a factor of 2 or a swapped sense in either reading fails it.

Settling of the benches
~~~~~~~~~~~~~~~~~~~~~~~

The settling counts of every bench come from the table, which gives the error of single periods against the settled period, in %, after enable, after a step of ``ibias`` across the whole global range with and without a step of the bank from code 0 to 7, and after that bank step alone at the middle of the range, on the extracted netlist with the bank at tt_27 (study/ring_osc_startup.py settling, 2026-12-20).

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

After enable every period from the fifth is within 0.03%. After a full-range bias step every period from the fifth is within 0.035%, and from the tenth within 0.01%. A step of the bank code alone is within 0.012% from the third period. The benches therefore settle 10 periods after enable and 5 after a step of the bias or the code, and measure the next 10. The error left in a window is 0.01% or less after enable and about 0.01% in tune's bottom window, whose limit (0.90 GHz) is 35% away. The start-up bench's settled window begins at edge 52, where the error is about 0.004%.

Simulation time
---------------

``make timing`` (study/bench_timing.py) runs each bench once at tt_27 on the extracted netlist with a single ngspice thread and reads the processor time of ngspice, the bench's own operating points and search transients included (2026-12-20).

.. list-table::
   :header-rows: 1

   * - bench
     - transients
     - simulated (ns)
     - step limit
     - CPU (s)
     - CPU per simulated ns (s)
   * - tune
     - 1
     - 100
     - 10 ps
     - 23.1
     - 0.231
   * - power
     - 2
     - 90
     - 10 ps
     - 20.6
     - 0.229
   * - capbank
     - 2
     - 190
     - 10 ps
     - 50.7
     - 0.267
   * - startup
     - 2
     - 140
     - 10 ps
     - 26.9
     - 0.192

The bank doubled the CPU time per simulated ns (0.127 s for tune before it), because every finger of the layout is one device of the extracted netlist and the bank adds 51 devices to the core's 40. A 10 ps step limit moved f_max by 0.025% against 5 ps on the first sizing, and a 20 ps limit by 0.14%, so the benches keep 10 ps. For the start-up figures, a run with a 0.5 ps limit on an earlier keeper candidate (M0 25.6/0.13 um) moved the period errors by 0.4 ps or less.

The whole ``signoff run signoff/osc_domain.toml`` of this datasheet took 36.6 CPU-minutes (9 min 13 s on 8 cores, with two studies running beside it), extraction, DRC, LVS and the four faults included. The spec section took 282 s and the faults 269 s of the wall time. The plan allows 80 CPU-minutes for a signoff run with its faults. The table below sums the benches over corners and samples. Rows of benches that are not built yet are estimates: windows of 20 periods at about 1 GHz, 0.23 s per simulated ns for one copy of the ring and twice that for the two copies of the Vernier pair, before the trim DAC adds its own devices.

.. list-table::
   :header-rows: 1

   * - bench
     - simulated per run (ns)
     - runs
     - CPU-minutes
     - status
   * - tune
     - 100
     - 8 corners
     - 3.1
     - measured at tt_27
   * - power
     - 90
     - tt_27
     - 0.35
     - measured
   * - capbank
     - 190
     - 8 corners
     - 6.8
     - measured at tt_27
   * - startup
     - 140 (up to 225 where a third transient is needed)
     - 8 corners
     - 3.6
     - measured at tt_27
   * - faults starve_half_width and capbank_weight_swap
     - tune and capbank again
     - 8 corners each
     - 9.9
     - from the rows above
   * - trim
     - 2600 at tt_27 (128 windows), 280 elsewhere
     - 8 corners
     - 17.6
     - estimate
   * - trim_mc
     - 70 (3 windows)
     - 40 samples
     - 10.7
     - estimate
   * - vernier
     - 200, two copies
     - 8 corners
     - 12.4
     - estimate
   * - vernier_mc
     - 150, two copies
     - 20 samples
     - 23
     - estimate
   * - jitter (stretch)
     - 250 with noise sources
     - 8 corners
     - 7.8
     - estimate
   * - sum
     - 
     - 
     - 95
     - 

The sum is 95 CPU-minutes against 80, so the trim issue has to cut simulation time before its benches go in, for example with fewer measured periods in the trim sweep, or a merged netlist for the bank's fingers if the extraction can give one.

Faults
------

signoff/osc_domain.toml lists four faults. signoff plants each in a copy of the project, runs its build there and the check it names, and reports whether that check fails. Each patch under tests/faults/ begins with lines that say it is a deliberate test bug. The two spec faults patch design/ring_osc.toml, and their build (``make update ring-gds``) writes the committed netlist, the bench parameters and the layout again, so LVS holds in the faulted copy and only the row can catch them (plan review finding R5). The results are from the signoff run of this datasheet.

.. list-table::
   :header-rows: 1

   * - fault
     - patch
     - must fail
     - what signoff reported
   * - capbank_weight_swap
     - unit counts of bits 0 and 1 exchanged (2, 1, 4)
     - spec:capbank_step
     - caught: step_min_pct -1.06 to -1.33% at all 8 corners
   * - starve_half_width
     - M0 at 29.6 um instead of 59.2 um, bias range unchanged
     - spec:tuning_high
     - caught: f_max 0.713 GHz at ss_m25, and 0.71 to 0.90 GHz at all 8 corners
   * - bank_switch_short
     - the layout generator straps the source and drain of the switch ms00 in Metal1
     - lvs
     - caught: ``c00`` merged into ``vss``, 25 nets in the layout against 26
   * - cut_spacing
     - the layout generator draws two contacts 0.16 um apart in the NWell over the bank
     - drc
     - caught: Cnt.b (0.18 um), one error

The M0 fault first gave no figure at six corners, because the tune bench's bottom window did not fit the slower ring. The bottom window was then shortened to 5 settling periods and the transient lengthened to 100 ns, so that the fault is caught by the frequency itself.

Open items
----------

- The trim DAC, its benches and the Vernier benches are not built, so rows (4) and (5) stand on signoff/pending.
- The extraction gives one finger of each bank node the node's Metal1 area as source and drain diffusion (pending row ring_osc:pex_bank_sd, reason 'tool:'). ``make bank-pex`` stands in (see Extraction of the bank).
- The phase wires are not of equal length, and their loads differ by 17% (see Layout).
- The supply current is 77.5 uA at 1.00 GHz and 64.5 uA with ``en`` low after extraction at tt_27, against the plan's group budget of 38 uA for each (plan section 2.3, review finding R13). Row (2) (80 uA) is met with 2.5 uA to spare, which the trim DAC's own current must fit in. Five rings of a group would draw about 390 uA against the LDO's 200 uA. The 1:2 diode, M0 and the keeper all scale with the bias for 1.00 GHz, which the bank raised from 16.6 to 21.5 uA, and the buffer takes about 14 uA. No candidate of the start-up study met the budget at 1.00 GHz.
- f_max at ss_m25 is 1.214 GHz, at the plan's 1.21 GHz, and the top of the bias range is set by the headroom rule at ss_75. A trim DAC at its top code adds current to ``y`` and will need that headroom too.
- The start-up rows are measured without mismatch. The keeper's devices are small (0.7/0.13 and 0.3/0.5 um), so their threshold spread of several mV moves the held V(y). The corner runs of the start-up study show about 0.5 ps of advance per mV of keeper error. A Monte Carlo run of the startup bench has not been made. The period error at ss_75 is 7.2 ps after extraction against 9.8 ps, and 9.6 ps on the schematic.
- The start-up rows must also hold with the trim at both ends once the trim DAC is built, because its units sit on ``y``. A trim LSB of 0.2% of I_y is a W/L of 0.39 at the mirror's length of 0.3 um, below one minimum-width device, so the trim issue has to draw its small units as series stacks or in another way that keeps the ratio.
- The bank step is measured without mismatch. A unit's threshold spread moves its charge, and a Monte Carlo run of capbank has not been made. The smallest step is 0.98% against the row's 0.5%.
- The sum of the bench time over corners, samples and faults is estimated at 95 CPU-minutes against 80 (see Simulation time).
- The second reading of the start-up no longer agrees with the bench within its 1 ps floor on the chosen design (listed miss in tests/test_startup_twin.py, see Chosen design after extraction).
- The stretch row of period jitter has no bench yet (pending row ring_osc:jitter).
- The wiring resistance is not extracted (parasitics "c"). A run with "rc" has not been made.
