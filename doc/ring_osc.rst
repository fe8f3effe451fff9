ring_osc
========

``ring_osc`` is the current-starved ring oscillator of the Vernier time-to-digital converter. Three inverting stages form the ring: a NAND gate whose second input is the enable, and two inverters. Every stage draws its pull-up current from one shared node ``y``, which the PMOS mirror output M0 feeds from ``vdd``, so the ring is starved from the top only. The diode of the mirror sits in the block and takes the global bias current ``ibias`` at a ratio of 1 to 2. A skewed two-stage buffer squares ``d2`` into ``out``. Its first stage pairs a weak PMOS (0.4/0.3 um) with a short NMOS, because ``d2`` only swings up to V(y). The phases ``d0`` and ``d1`` carry dummy loads equal to the buffer's input, gate on the phase node and source and drain on the rail, so that no dummy draws crowbar current.

While ``en`` is low, ``d0`` is held high and the ring is stopped. A keeper then holds ``y`` near its running voltage, so that M0 stays in saturation and the ring starts at its settled period (see Start-up after enable). The keeper is a PMOS diode (source on ``y``) and an NMOS diode (drain and gate on ``y``) in parallel, returned to ``vss`` through one NMOS switch whose gate is the inverse of ``en`` from an own inverter. The two diodes together track the ring's V(y) over the slow-fast corners. In trial runs on the schematic, which are not part of the committed study, a keeper of one type alone was off by up to about 70 mV at sf and fs corners.

The cell holds the core, the mirror, the keeper and the buffer. The capacitor bank (``cap<2:0>``) and the trim DAC (``trim<6:0>``) are not in it yet.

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
     - global bias current, drawn out of the block by the bias DAC (11.0 to 30.4 uA)
   * - en
     - input
     - enable, active high
   * - out
     - output
     - buffered oscillator output

Sizes
-----

design/ring_osc.toml holds every size. The netlist writer (``censize netlist ring_osc``) and the layout generator (``make ring-gds``) both read it. The global bias range is 11.0 to 30.4 uA on 8 bits. The nominal codes are bank code 0 and trim code 64.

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

The mirror was chosen by the start-up study below. Its gate area is 8.9 um2 for the diode and 17.8 um2 for M0, above the plan's floors of 4 and 8 um2. The first sizing had a 1:8 mirror at L = 0.5 um (12/0.5 and 96/0.5) and no keeper, with a bias range of 3.0 to 7.6 uA.

Headroom
--------

The first sizing rule is the plan's headroom rule: 1.21 GHz at ss_m25 at the top of the global bias range, with V(y) at most vdd - Vdsat(M0) - 50 mV, so that M0 stays saturated (plan review finding R2). The core is made strong against its fixed load, and M0 is wide (W/L = 197) so that its Vdsat stays near 0.12 V. The table was made on the schematic by ``make headroom`` (study/ring_osc_sizing.py headroom) with the present mirror, once without wiring and once with a wiring allowance of 3 fF on each phase node. Vdsat is the PSP model's vdss of M0, averaged over the measured periods. tests/test_headroom.py compares vdss with 2 ID / gm at one point near M0's operating point (0.142 V against 0.127 V at 70 uA, tt_27). The margin is vdd - Vdsat - 50 mV - V(y).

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
     - 1.608
     - 0.865
     - 0.215
     - 0.118
     - +48
     - +102
   * - ss_m25
     - 3
     - 1.300
     - 0.866
     - 0.214
     - 0.118
     - +46
     - +61
   * - ss_75
     - 0
     - 1.743
     - 0.850
     - 0.230
     - 0.154
     - +27
     - +105
   * - ss_75
     - 3
     - 1.405
     - 0.851
     - 0.229
     - 0.154
     - +25
     - +60

The rule holds at both slow corners, at 1.21 GHz and at the top of the range. ss_75 has the smaller margin, because M0's Vdsat grows with temperature. After extraction the tune bench prints V(y) and vdd - V(y) at every corner (table below).

Measured after extraction
-------------------------

All figures below come from ``signoff run signoff/osc_domain.toml`` (2026-12-20, the run behind this datasheet) on the layout that ``make ring-gds`` built from this sizing, with Magic's capacitance extraction. The tune bench measures f_max at the top of the bias range and f_min at its bottom (bank code 0, since there is no bank yet). The limits are row (1) of the specification.

.. list-table::
   :header-rows: 1

   * - corner
     - f_max (GHz), at least 1.10
     - f_min (GHz), at most 0.90
     - mean V(y) at I_max (V)
     - vdd - V(y) at I_max (V)
   * - tt_27
     - 1.612
     - 0.718
     - 0.816
     - 0.384
   * - ff_m25
     - 1.725
     - 0.768
     - 0.784
     - 0.536
   * - ss_m25
     - 1.381
     - 0.613
     - 0.864
     - 0.216
   * - ss_75
     - 1.497
     - 0.673
     - 0.850
     - 0.230
   * - sf_m25
     - 1.593
     - 0.703
     - 0.836
     - 0.484
   * - sf_75
     - 1.659
     - 0.753
     - 0.789
     - 0.291
   * - fs_m25
     - 1.563
     - 0.686
     - 0.847
     - 0.473
   * - fs_75
     - 1.633
     - 0.736
     - 0.799
     - 0.281

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - limit
   * - supply current at 1.00 GHz, tt_27 (power.idd_ua)
     - 63.4 uA, at ibias = 16.57 uA
     - at most 80 uA
   * - area with isolation and guard ring (ring_osc.area_um2)
     - 360.9 um2 (19.71 x 18.31 um)
     - at most 2500 um2
   * - wiring capacitance, d0 / d1 / d2
     - 3.55 / 2.96 / 3.24 fF
     -
   * - wiring capacitance, y and ibias
     - 10.6 and 9.7 fF
     -

The wiring capacitances are the sums of the coupling capacitors on each net in build/extracted/ring_osc.spice, which ``signoff extract signoff/osc_domain.toml ring_osc`` writes. The supply current is 12 uA above the first sizing's 51.4 uA, because the 1:2 mirror's diode takes half of I_y (16.6 uA here, against 4.2 uA at 1:8). The plan's budget of 38 uA for the group is not met (see Start-up after enable).

Schematic and extracted netlist
-------------------------------

The schematic figures come from ``signoff sim`` with ``--schematic`` on the same benches (2026-12-20), the extracted ones from the signoff run above.

.. list-table::
   :header-rows: 1

   * - figure
     - schematic
     - extracted
   * - supply current at 1.00 GHz, tt_27
     - 53.1 uA (ibias 13.84 uA)
     - 63.4 uA (ibias 16.57 uA)
   * - supply current with en low, tt_27
     - 42.9 uA
     - 50.6 uA
   * - f_max, ss_m25
     - 1.608 GHz
     - 1.381 GHz
   * - mean V(y) at I_max, ss_m25
     - 0.865 V
     - 0.864 V
   * - f_max, ss_75
     - 1.743 GHz
     - 1.497 GHz
   * - mean V(y) at I_max, ss_75
     - 0.850 V
     - 0.850 V
   * - first period, period_err_ps, advance_ps at tt_27
     - -0.03%, 0.28 ps, 2.36 ps
     - -0.04%, 0.49 ps, 3.29 ps
   * - the same at ss_75
     - -0.84%, 8.41 ps, 11.18 ps
     - -0.62%, 6.18 ps, 7.15 ps
   * - the same at fs_m25
     - +0.75%, 7.46 ps, 11.96 ps
     - +0.52%, 5.15 ps, 9.96 ps

Extraction lowers the frequency by about 14% at the slow corners, as in the first sizing. V(y) does not move, because the ring draws I_y = 3 C_n V f: with more capacitance it runs slower at the same V(y), so V(y) follows the current alone. This is also why the keeper, sized on the schematic, holds ``y`` as well on the extracted netlist.

Layout
------

The cell is drawn by censize.layout on its own SG13G2 templates and grids, and written to build/gds/ring_osc.gds by ``make ring-gds``. Every NMOS sits in one isolated p-well: nBuLay under it, an NWell ring tied to ``vdd`` through N+ taps on all four sides, and P+ taps on ``vss``. The PMOS rows share the NWell on ``vdd``. nBuLay is drawn under the whole NWell except its outer 0.4 um, because the kit's rules derive nBuLay under any wide NWell, and a drawn nBuLay that stopped short left a gap below the same-net spacing of NBL.b. A closed P+ guard ring on ``vsub`` surrounds the block. M0 is split into two halves of four fingers with the diode's four fingers between them. The keeper, its switch and the inverter of ``en`` form the three leftmost core columns, the switch column without a PMOS. ``y`` reaches the NMOS keeper through a Metal3 strap from the Metal2 track above the PMOS row to the one below it, the only Metal3 of the cell. The three phase tracks are 5.15 um long each.

``signoff run`` passes DRC (the kit's KLayout decks) and LVS (Magic and netgen) on this cell, with ``vss`` and ``vsub`` separate. ``python -m censize.layout check build/gds/ring_osc.gds`` is the project's own check that the guard ring is closed and that every NMOS channel, the keeper's included, lies in an isolated p-well over nBuLay. tests/test_layout.py shows that it fails on a ring with a gap and on a cell without nBuLay. Each finger is one device of the extracted netlist, so the mirror is drawn with 4 and 8 fingers of 7.4 um rather than 8 and 16 of 3.7 um, which keeps the benches' CPU time down.

Antenna
-------

signoff's DRC leaves the antenna rules aside, so ``make antenna`` runs the kit's antenna deck (run_drc.py with --antenna_only) on every GDS in build/gds and fails on any violation, a missing GDS, deck or report, and a report that cannot be read or does not list every rule of the antenna table (censize/layout/antenna.py). ``make test`` calls it. On build/gds/ring_osc.gds it reports no antenna violations (``make antenna``, 2026-12-20, about 5 s). The largest Metal1 ratio of the kit is 200 (Ant.b, cumulative metal area over connected gate area), and tests/test_antenna.py writes a one-gate cell whose Metal1 plate gives a ratio of 200.1 (caught) and 199.9 (passes).

Benches
-------

benches/ring_osc/tune.sp, power.sp and startup.sp read the global bias range and the nominal codes from benches/ring_osc/params.spice, which ``censize params ring_osc`` writes from the sizing. ``ibias`` comes from an ideal current source and ``out`` carries 5 fF. Every frequency is taken from interpolated rising crossings of ``out`` at vdd/2, over 10 whole periods after 10 settling periods (the settling table below gives the reason). A ring that does not oscillate fails its measures, so the bench prints no figure and the run fails. The same happens when the first window of tune runs past the bias switch at 18 ns.

.. list-table::
   :header-rows: 1

   * - bench
     - what it does
     - transients
     - windows and periods
     - step limit
   * - tune
     - f at I_max, then f at I_min after a bias step at 18 ns, in one 55 ns transient; prints f_max_ghz, f_min_ghz, vy_mean_v and vsd_m0_v
     - 1
     - 2 windows of 10 settling and 10 measured periods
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

The period measurement is compared in tests/test_period.py with an FFT of the same waveform over the same windows (censize.measure). The test allows 0.5%.

Start-up after enable
---------------------

In a group the slow ring has run since the start signal and has settled when a hit enables a pixel's fast ring, which stops at most about 51 periods later. Every error of the fast ring's k-th period T_k against its settled period T is therefore an error of code k's width, and the sum A(k) of T - T_j over j up to k is the error of the converter's transfer at code k. The startup bench prints the largest magnitude of T_k - T over the first 51 periods (period_err_ps, the converter's DNL) and the largest magnitude of A(k) (advance_ps, its INL), at the corner's 1.00 GHz bias and bank code 0. The own rows hold them to 9.8 ps (0.5 LSB) and 19.6 ps (1 LSB) at every corner. The delay from enable to the first edge is a constant offset, which the converter's calibration removes. censize.startup computes both figures from the waveform that the bench writes, and tests/test_startup.py checks it on synthetic edge lists: a start that is slow, one whose period errors cancel in the sum, unequal errors in either order, errors just above and below the limits, and too few edges or garbled files.

The first sizing missed both rows by a factor of 40 to 350. With ``en`` low no current left ``y``, so M0 fell into triode with ``y`` at ``vdd``. At enable the charge on ``y`` ran the first periods fast, and M0's return to saturation kicked the large mirror gate through its gate-drain capacitance. The gate then recovered through the diode's small transconductance over some 30 periods. The fix has two parts. The keeper holds ``y`` near its running voltage while the ring is stopped, which removes the charge and most of the kick. What is left of the kick scales with C_gd(M0) x dV(y) / I_diode, where dV(y) is the keeper's error against the running ring, so the mirror ratio was lowered to 1:2, which gives the diode four times the current of the first sizing. The length of 0.3 um keeps the mirror's mismatch within the 7-bit trim range: at L = 0.13 um the mirror settles even faster, but the per-instance length spread of 2 nm and the short-channel threshold roll-off give a sigma_f of 4.0% at 1:4 and 6.1% at 1:8.

Candidates
~~~~~~~~~~

The table was made on the schematic by ``make startup`` (study/ring_osc_startup.py candidates, 2026-12-20). Each candidate is design/ring_osc.toml with its own mirror, with or without the keeper, and a bias range that brackets its 1.00 GHz bias. The startup and power benches run through ``signoff sim --schematic`` at every corner, with 50 settling periods in their search windows, because the first sizing's mirror needs them. The worst corner is the one with the largest sum of both figures over their limits. sigma_f comes from 40 samples of the kit's mismatch models (seeds 1000 to 1039) at the candidate's 1.00 GHz bias at tt_27, once with mismatch on the mirror alone and once on every device. The trim half range needed is 4 sigma_f over the sensitivity of 0.73 (plan review finding R4), in % of I_y, against the 7-bit trim's plan of 12.8%. The headroom margin is the R2 rule at 1.21 GHz with the 3 fF wiring allowance, and the area is that of the layout the generator draws for the candidate.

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

From the signoff run above, at every corner. The first period is T_1 against T, negative when short. idd_off_ua is the mean supply current with ``en`` low, the keeper's current and the diode's.

.. list-table::
   :header-rows: 1

   * - corner
     - period_err_ps, at most 9.8
     - advance_ps, at most 19.6
     - first period (%)
     - idd_off_ua
     - ibias for 1.00 GHz (uA)
   * - tt_27
     - 0.49
     - 3.29
     - -0.04
     - 50.6
     - 16.57
   * - ff_m25
     - 4.36
     - 9.43
     - +0.44
     - 53.6
     - 15.19
   * - ss_m25
     - 0.66
     - 2.61
     - -0.07
     - 56.5
     - 20.05
   * - ss_75
     - 6.18
     - 7.15
     - -0.62
     - 52.3
     - 18.01
   * - sf_m25
     - 1.57
     - 5.66
     - +0.16
     - 54.6
     - 16.92
   * - sf_75
     - 3.38
     - 3.71
     - -0.34
     - 47.5
     - 15.71
   * - fs_m25
     - 5.15
     - 9.96
     - +0.52
     - 54.3
     - 17.40
   * - fs_75
     - 3.24
     - 3.49
     - -0.32
     - 47.9
     - 16.11

Both rows hold at every corner, the period error with 3.6 ps to spare at ss_75 and the advance with 9.6 ps at fs_m25. The first period is short at the 75 C corners and long at ff_m25, sf_m25 and fs_m25, where the keeper's voltage leaves the running ring's in one sense or the other. The period errors of the first 20 periods, T_k - T in ps, from the same runs:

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
     - -0.37
     - +0.46
     - +0.49
     - +0.40
     - +0.32
     - +0.26
     - +0.18
     - +0.12
     - +0.06
     - +0.07
   * - ss_75
     - -6.18
     - -0.97
     - +0.19
     - +0.37
     - +0.35
     - +0.30
     - +0.21
     - +0.16
     - +0.10
     - +0.06
   * - fs_m25
     - +5.15
     - +1.51
     - +0.65
     - +0.39
     - +0.29
     - +0.23
     - +0.16
     - +0.10
     - +0.07
     - +0.05

After the first few periods a tail of 0.05 to 0.1 ps a period remains, which is the mirror gate settling from the last of the kick. It makes most of the advance at tt_27.

The second reading of the start-up (tests/test_startup_twin.py, on the schematic at tt_27) places a twin copy that has run at the same bias for 100 periods in the same deck as the started ring, and reads A(k) from the started ring's falling edges against the twin's. The two readings agree within 10% plus 1 ps, with the same sense. On the chosen design both are small: A(49), the largest, reads -2.10 ps in the bench and -2.81 ps against the twin, and the largest period error 0.34 and 0.26 ps. The falling edge lies half a period after the rising one, so the two readings differ by a fraction of a picosecond, which is below the 1 ps floor of the test. The test therefore also runs the first sizing (tests/cases/ring_osc_first_sizing.toml), where A(51) reads 5458 ps in the bench and 5357 ps against the twin, and the largest period error 526.6 and 522.8 ps, so that a factor of 2 or a swapped sense in either reading fails it.

Settling of the benches
~~~~~~~~~~~~~~~~~~~~~~~

The settling counts of every bench were set again from the chosen design. The table gives the error of single periods against the settled period, in %, after enable and after a step of ``ibias`` across the whole global range, on the extracted netlist at tt_27 (study/ring_osc_startup.py settling, 2026-12-20).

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
   * - enable at 30.4 uA
     - 1.6118
     - -0.875
     - -0.210
     - -0.024
     - +0.027
     - +0.015
     - +0.009
     - +0.007
     - +0.004
     - +0.002
   * - step 30.4 to 11 uA
     - 0.7179
     - -18.463
     - -5.024
     - -1.133
     - -0.054
     - +0.002
     - -0.003
     - +0.002
     - +0.002
     - +0.001
   * - enable at 11 uA
     - 0.7179
     - +0.370
     - +0.140
     - +0.075
     - +0.039
     - +0.015
     - +0.011
     - +0.007
     - +0.005
     - +0.003
   * - step 11 to 30.4 uA
     - 1.6118
     - +8.368
     - +2.171
     - +0.608
     - +0.058
     - +0.006
     - +0.005
     - +0.004
     - +0.003
     - +0.002

After enable every period from the fifth is within 0.04% and after a full-range bias step every period from the tenth is within 0.01%. The benches therefore settle 10 periods and measure the next 10, which leaves an error of 0.02% or less in a window, against 0.02% for the first sizing's 50 settling periods. The start-up bench's settled window begins at edge 52, where the error is about 0.003%.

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
     - 55
     - 10 ps
     - 7.0
     - 0.127
   * - power
     - 2
     - 90
     - 10 ps
     - 8.7
     - 0.097
   * - startup
     - 2
     - 140
     - 10 ps
     - 12.8
     - 0.092

A 10 ps step limit moved f_max by 0.025% against 5 ps on the first sizing, and a 20 ps limit by 0.14%, so the benches keep 10 ps. For the start-up figures, a run with a 0.5 ps limit on an earlier keeper candidate (M0 25.6/0.13 um) moved the period errors by 0.4 ps or less.

The whole ``signoff run signoff/osc_domain.toml`` of this datasheet took 4.4 CPU-minutes (41 s on 8 cores), extraction, DRC and LVS included. The same command on the first sizing with its own benches (50 settling and 20 measured periods, no startup bench) took 5.9 CPU-minutes when run on the same machine on the same day, so the new rows cost no CPU time in total (plan review finding R15). The plan allows 80 CPU-minutes for a signoff run with its faults. The table below sums the benches over corners and samples. Rows of benches that are not built yet are estimates: windows of 20 periods at about 1 GHz, 0.11 s per simulated ns for one copy of the ring and twice that for the two copies of the Vernier pair. The bank and the trim DAC will add devices, so these estimates are low.

.. list-table::
   :header-rows: 1

   * - bench
     - simulated per run (ns)
     - runs
     - CPU-minutes
     - status
   * - tune
     - 55
     - 8 corners
     - 0.9
     - measured
   * - power
     - 90
     - tt_27
     - 0.15
     - measured
   * - startup
     - 140 (up to 225 where a third transient is needed)
     - 8 corners
     - 1.7
     - measured at tt_27
   * - capbank
     - 220 (search and 1 + 8 windows)
     - 8 corners
     - 3.2
     - estimate
   * - trim
     - 2600 at tt_27 (128 windows), 280 elsewhere
     - 8 corners
     - 8.4
     - estimate
   * - trim_mc
     - 70 (3 windows)
     - 40 samples
     - 5.1
     - estimate
   * - vernier
     - 200, two copies
     - 8 corners
     - 5.9
     - estimate
   * - vernier_mc
     - 150, two copies
     - 20 samples
     - 11
     - estimate
   * - jitter (stretch)
     - 250 with noise sources
     - 8 corners
     - 3.7
     - estimate
   * - faults starve_half_width and capbank_weight_swap
     - tune and capbank again
     - 8 corners each
     - 4.1
     - estimate
   * - sum
     - 
     - 
     - 44
     - 

Open items
----------

- The capacitor bank, the trim DAC, their benches and the Vernier benches are not built, so rows (3), (4) and (5) stand on signoff/pending.
- f_min is measured at bank code 0 until the bank exists. Row (1) names code 7, which will lower f_min further.
- The supply current is 63.4 uA at 1.00 GHz and 50.6 uA with ``en`` low after extraction at tt_27, against the plan's group budget of 38 uA for each (plan section 2.3, review finding R13). Row (2) (80 uA) is met. Five rings of a group would draw about 300 uA against the LDO's 200 uA. The diode takes 16.6 uA at the 1:2 ratio and the buffer about 14 uA, which is the part to cut next, and the keeper draws I_y while the ring is stopped. No candidate of the study met the budget at 1.00 GHz.
- The start-up rows are measured without mismatch. The keeper's devices are small (0.7/0.13 and 0.3/0.5 um), so their threshold spread of several mV moves the held V(y). The corner runs of the study show about 0.5 ps of advance per mV of keeper error. A Monte Carlo run of the startup bench has not been made.
- The start-up rows must also hold with the trim at both ends once the trim DAC is built, because its units sit on ``y``. A trim LSB of 0.2% of I_y is a W/L of 0.39 at the mirror's length of 0.3 um, below one minimum-width device, so the trim issue has to draw its small units as series stacks or in another way that keeps the ratio.
- The stretch row of period jitter has no bench yet (pending row ring_osc:jitter).
- The wiring resistance is not extracted (parasitics "c"). A run with "rc" has not been made.
