ring_osc
========

``ring_osc`` is the current-starved ring oscillator of the Vernier time-to-digital converter. Three inverting stages form the ring: a NAND gate whose second input is the enable, and two inverters. Every stage draws its pull-up current from one shared node ``y``, which the PMOS mirror output M0 and the trim DAC beside it feed from ``vdd``, so the ring is starved from the top only. The diode of the mirror sits in the block and takes the global bias current ``ibias``. M0 and the trim DAC at its mid code carry it into ``y`` at a ratio of 1 to 2.215. A skewed two-stage buffer squares ``d2`` into ``out``. Its first stage pairs a weak PMOS (0.36/0.3 um) with a short NMOS, because ``d2`` only swings up to V(y). The phases ``d0`` and ``d1`` carry dummy loads equal to the buffer's input, gate on the phase node and source and drain on the rail, so that no dummy draws crowbar current.

While ``en`` is low, ``d0`` is held high and the ring is stopped. A keeper then holds ``y`` near its running voltage, so that M0 stays in saturation and the ring starts at its settled period (ring_osc design note, Start-up after enable). The keeper is a PMOS diode (source on ``y``) and an NMOS diode (drain and gate on ``y``) in parallel, returned to ``vss`` through one NMOS switch whose gate is the inverse of ``en`` from an own inverter. The two diodes together track the ring's V(y) over the slow-fast corners.

Each phase node carries a 3-bit binary-weighted capacitor bank (``cap<2:0>``, see Capacitor bank), and the 7-bit trim DAC (``trim<6:0>``, see Trim DAC) adds 0 to 127 LSB of 0.2% of the mid-code current to ``y``. The cell holds the core, the mirror, the trim DAC, the keeper, the bank and the buffer.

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
     - global bias current, drawn out of the block by the bias DAC (11.7 to 32.0 uA)
   * - en
     - input
     - enable, active high
   * - cap<2:0>
     - input
     - capacitor bank code (dCapCtrl), bit 0 is the LSB, static while the ring runs
   * - trim<6:0>
     - input
     - local trim DAC code, bit 0 is the LSB, mid code 64 is the nominal, static while the ring runs
   * - out
     - output
     - buffered oscillator output

Sizes
-----

design/ring_osc.toml holds every size, the unit counts of the bank bits and the construction of the trim bits. ``censize ring --f 0.9e9:1.1e9 --vdd 1.2 --trials 60 --seed 1`` wrote it (trial 34, see ring_osc design note, Refinement on ngspice), and the widths of the trim DAC's stacks were then set from the band study (ring_osc design note, Stack widths over the band). The netlist writer (``censize netlist ring_osc``) and the layout generator (``make ring-gds``) both read it. The global bias range is 11.7 to 32.0 uA on 8 bits. The nominal codes are bank code 0 and trim code 64. The netlist names the bank nodes ``cPK`` (phase P, bit K) and draws bit K of phase P as one capacitor (``xmcPK``) and one switch (``xmsPK``) of units[K] fingers each, and one pull-up (``xmuPK``).

.. list-table::
   :header-rows: 1

   * - device
     - function
     - W / L (um)
     - fingers
   * - mdiode
     - mirror diode on ibias
     - 28.84 / 0.3
     - 4
   * - m0
     - starving mirror output
     - 55.895 / 0.3
     - 7
   * - mpa, mpb
     - NAND pull-up, gates d2 and en
     - 2.74 / 0.13, 0.545 / 0.13
     - 2, 1
   * - mna, mnb
     - NAND pull-down, gates d2 and en
     - 2.2 / 0.13 each
     - 2
   * - mp1, mp2
     - inverter pull-up
     - 2.74 / 0.13
     - 2
   * - mn1, mn2
     - inverter pull-down
     - 1.5 / 0.13
     - 2
   * - mpo, mno
     - buffer first stage, also the dummies on d0 and d1
     - 0.36 / 0.3, 0.36 / 0.13
     - 1
   * - mpq, mnq
     - buffer second stage
     - 0.545 / 0.13, 0.3 / 0.13
     - 1
   * - mkeep, mkeepn
     - keeper diodes on y, PMOS and NMOS
     - 1.185 / 0.13, 0.3 / 0.68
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
     - 0.35 / 0.225 a unit
     - 1, 2, 4 units for bits 0, 1, 2
   * - mcapsw
     - bank unit switch from the capacitor's channel to vss, gate cap<k>
     - 0.3 / 0.13 a unit
     - 1, 2, 4 units for bits 0, 1, 2
   * - mcapup
     - pull-up of a bit's channel node to vdd, gate cap<k>
     - 0.3 / 0.13
     - 1 for each phase and bit
   * - mtrim
     - trim unit of bits 3 to 6, gate on ibias
     - 0.91 / 0.3 a unit
     - 1, 2, 4, 8 units for bits 3, 4, 5, 6
   * - mtrim2, mtrim1, mtrim0
     - series stacks of bits 2, 1 and 0, gate on ibias
     - 1.0 / 0.3, 0.485 / 0.3, 0.455 / 0.3 a device
     - 2, 2 and 4 devices in series
   * - mtrimsw
     - switch of bit k from t<k> to y, gate the inverse of trim<k>
     - 0.5 / 0.13 for each parallel unit (4.0 um for bit 6)
     - 1
   * - mtrimup
     - pull-up of t<k> to vdd while bit k is off, gate trim<k>
     - 0.3 / 0.13
     - 1 for each bit
   * - mtrimp, mtrimn
     - inverter of trim<k> for the switch
     - 0.3 / 0.13 each
     - 1 for each bit

The search kept the topology of the unrefined design (commit 898e7eb), which the Layout section below and the ring_osc design note describe, and moved its sizes. The gate area is 8.7 um2 for the diode and 16.8 um2 for M0 (19.0 um2 with the DAC's units), above the plan's floors of 4 and 8 um2.

Capacitor bank
--------------

Bit k of each phase node is units[k] = 1, 2 or 4 units in parallel, switch and capacitor alike. A unit is an NMOS capacitor (mcap) with its gate on the phase node, its bulk on ``vss``, and its source and drain on the bit's node ``cPK``, which an NMOS switch (0.3/0.13 um for each unit, gate ``cap<k>``) returns to ``vss``. The switch therefore sees VGS = vdd at every node voltage, where a switch in series with the node would stop passing near vdd - Vt (plan review finding R3). With the bit on, the capacitor inverts once the phase node passes its threshold and adds its channel charge to every rising and falling edge. With the bit off, a PMOS pull-up (0.3/0.13 um, gate ``cap<k>``) holds ``cPK`` at ``vdd``, so no channel can form while the phase node stays below V(y), and the unit adds only its overlap and depletion capacitance. The switch and the pull-up are an inverter from ``cap<k>`` to ``cPK``, so the bank draws no static current.

Trim DAC
--------

The trim DAC is a binary-weighted PMOS current DAC in parallel with M0 on the same diode, so that one LSB is a fixed share of the current into ``y`` at every bias (plan review finding R4). Bit k feeds ``y`` from its drain node ``t<k>`` through a PMOS switch whose gate is the inverse of ``trim<k>`` from a small inverter. While the bit is off, a PMOS pull-up (gate ``trim<k>``) holds ``t<k>`` at ``vdd``, so the bit's units carry no current. At mid code 64 only bit 6 is on.

Bits 3 to 6 are fingers of one unit, and bits 0 to 2 are series stacks, whose share of the unit drifts by up to 24% between the fs and sf corners (bit 0 at the 0.90 GHz bias, 0.898 eighths of the unit at fs_m25 and 1.111 at sf_75). Their widths are therefore not binary at one corner. They balance the largest steps of trim_band at the biases for 0.90 and 1.10 GHz over the corners, where the stacks are weak at fs_m25 and bit 0 is strong at sf_75 (ring_osc design note, Stack widths over the band).

A Vernier pair is trimmed on its measured T_LSB, as the Vernier benches do: the slow copy to its code nearest 1.00 GHz, then the fast copy to the code, among measured codes, whose T_slow - T_fast lies nearest 19.6 ps. Trimming each copy alone to its own frequency fails row (5) in some mismatch samples at tt_27, because the steps at the carries are uneven under mismatch (see Open items).

Layout
------

The cell is drawn by censize.layout on its own SG13G2 templates and grids, and written to build/gds/ring_osc.gds by ``make ring-gds``. Every NMOS sits in one isolated p-well: nBuLay under it, an NWell ring tied to ``vdd`` through N+ taps on all four sides, and P+ taps on ``vss``. The PMOS rows share the NWell on ``vdd``. nBuLay is drawn under the whole NWell except its outer 0.4 um, because the kit's rules derive nBuLay under any wide NWell, and a drawn nBuLay that stopped short left a gap below the same-net spacing of NBL.b. A closed P+ guard ring on ``vsub`` surrounds the block. M0 is split into groups of three and four fingers with the diode's four fingers between them. The keeper, its switch and the inverter of ``en`` form the three leftmost core columns, the switch column without a PMOS. ``y`` reaches the NMOS keeper through a Metal3 strap from the Metal2 track above the PMOS row to the one below it.

The bank sits right of the output buffer in the same isolated p-well, one band for each phase node, stacked from the ``vss`` tie up. A band has one poly bar on its phase node, with the capacitor islands of bit 2 above it and those of bits 0 and 1 below it, contacted at its left end. The bit switches follow to the right, and beyond the p-well's edge the pull-ups sit in NWell pockets with their sources on the frame's right side. Each ``cPK`` runs only inside its own band, and ``cap<2:0>`` run vertically across the three bands on Metal2 and Metal3. Each phase takes its own route from the core to its band: ``d1`` continues on its channel track and rises in Metal2, ``d0`` drops to Metal3 at its last gate and runs under the NMOS row, and ``d2`` leaves its track in Metal3 over the PMOS row. Metal3 keeps ``d0`` and ``d2`` off the Metal2 beside ``d1``'s track, where they added about 0.5 fF of coupling. The routes are 13.40, 8.44 and 13.04 um long (``d0``, ``d1``, ``d2``, ``make ring-gds``), so the phase wires are not of equal length. What they are meant to equal is the load, and that differs by 16% (4.96, 4.27 and 4.53 fF after extraction, see Specification), against 20% for the core without the bank (3.55, 2.96 and 3.24 fF) and 25% for the core alone with its tracks not evened out. In trial runs during the layout work, which are not part of a committed study, a first bank layout that ran three equal tracks of 23.6 um through the whole bank gave 9.7, 9.7 and 8.4 fF and a top frequency of 0.73 GHz at ss_m25, so the equal length was given up for the lighter load. The same trials put the cost of a stub on a phase node at about 0.25% of f_max for each 0.1 fF, so ``d1`` was not padded by the 0.3 fF that would bring the three loads within 10%.

The trim DAC sits left of the core, on the side opposite the bank. Its units lead the mirror row at the mirror's length and orientation: the three stacks, then one activ of 15 fingers whose last 8 are bit 6, next to M0. Their gates are about 6 um above the mirror's, because the tall switch of bit 6 would otherwise have raised the cell by about 4 um. The units' gates join a Metal2 strap of ``ibias`` with a ``vdd`` track under it as a shield, which adds 5.8 fF from ``ibias`` to ``vdd`` and keeps the coupling from ``ibias`` to the drains ``t<k>`` at 0.96 fF (3.5 fF without the shield). Below the units, one column for each bit holds its switch, its pull-up and its inverter, the inverter's NMOS in the isolated p-well on the ``vss`` tie. The switches hang from one line, so bit 6's 4 um switch needs no taller row. ``trim0`` to ``trim6`` are labelled on Metal2. The DAC made the cell 47.21 um wide (843 um2, against 622.6 um2 before) and left the phase wires and their loads as they were (4.86, 4.17 and 4.43 fF). It added 5.6 fF of wiring to ``y`` (1.5 fF of it to ``vdd`` and 3.4 fF to the drains ``t<k>``) and 7.4 fF to ``ibias``. About 1.2 um between the DAC and the core are empty, because M0 keeps its place so that the phase wires do not move.

``signoff run`` passes DRC (the kit's KLayout decks) and LVS (Magic and netgen) on this cell, with ``vss`` and ``vsub`` separate. ``python -m censize.layout check build/gds/ring_osc.gds`` is the project's own check that the guard ring is closed and that every NMOS channel, the keeper's included, lies in an isolated p-well over nBuLay. tests/test_layout.py shows that it fails on a ring with a gap and on a cell without nBuLay. Each finger is one device of the extracted netlist, so the mirror is drawn with 4 and 7 fingers of 7.4 um rather than twice as many of 3.7 um, which keeps the benches' CPU time down. tests/test_layout.py also checks that every trim port is labelled, that the drawn DAC gates equal the sizing file's, that other series and parallel counts in a copy of the sizing draw their own gates, and that the DAC lies between the cell's left frame and the core.

Antenna
-------

signoff's DRC leaves the antenna rules aside, so ``make antenna`` runs the kit's antenna deck (run_drc.py with --antenna_only) on every GDS in build/gds and fails on any violation, a missing GDS, deck or report, and a report that cannot be read or does not list every rule of the antenna table (censize/layout/antenna.py). ``make test`` calls it. On build/gds/ring_osc.gds it reports no antenna violations (``make antenna``, 2026-12-20, about 5 s). The largest Metal1 ratio of the kit is 200 (Ant.b, cumulative metal area over connected gate area), and tests/test_antenna.py writes a one-gate cell whose Metal1 plate gives a ratio of 200.1 (caught) and 199.9 (passes).

Specification
-------------

All figures below come from ``signoff run signoff/osc_domain.toml`` (2026-12-21, on the design that ``censize ring`` wrote with the trim stacks of the band study) on the layout that ``make ring-gds`` built from this sizing, with Magic's capacitance extraction. The eight corners are those of signoff/osc_domain.limits.toml: tt_27 at 1.2 V, ff_m25, sf_m25 and fs_m25 at 1.32 V and -25 C, ss_m25 at 1.08 V and -25 C, and ss_75, sf_75 and fs_75 at 1.08 V and 75 C. The supply current row is taken at tt_27 only, and the Monte Carlo rows run at tt_27. The value of each row is its worst figure, with the corner where it was read.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - limit
   * - lowest f_max, bank code 0 (tuning_high, tune.f_max_ghz)
     - 1.209 GHz at ss_m25
     - at least 1.10 GHz
   * - highest f_min, bank code 7 (tuning_low, tune.f_min_ghz)
     - 0.631 GHz at ff_m25
     - at most 0.90 GHz
   * - supply current at 1.00 GHz, tt_27 (supply_current, power.idd_ua)
     - 77.65 uA, at ibias = 20.25 uA (77.35 uA at 21.42 uA for the unrefined design)
     - at most 80 uA
   * - supply current with en low at the 1.00 GHz bias, tt_27 (startup.idd_off_ua)
     - 65.49 uA (65.04 uA for the unrefined design)
     - at most 80 uA
   * - smallest bank step at the 1.00 GHz bias (capbank_step, capbank.step_min_pct)
     - 1.120% at ss_m25
     - at least 0.5%
   * - largest trim step at the 1.00 GHz bias (trim_step, trim.step_max_pct)
     - 0.224% at sf_75
     - at most 0.25%
   * - largest trim step at the 0.90 and 1.10 GHz biases, every kind of carry (trim_step_band, trim_band.step_max_pct)
     - 0.219% at fs_m25 (carry 7 to 8, 0.90 GHz bias)
     - at most 0.25%
   * - trim offset over the half range, sigma of 40 samples (trim_range, trim_mc.offset_over_halfrange)
     - 0.136
     - at most 0.25
   * - Vernier LSB, without and with mismatch (vernier_lsb, vernier_lsb_mismatch)
     - 20.26 ps (sf_75), 18.89 to 20.23 ps (tt_27, 20 samples)
     - 17.6 to 21.6 ps
   * - start-up period error and advance, worst corner (startup_period_err, startup_advance)
     - 7.72 ps (sf_m25), 14.08 ps (ff_m25)
     - at most 9.8 and 19.6 ps
   * - the same under mismatch at tt_27, 20 samples (startup_period_err_mc, startup_advance_mc)
     - 3.57 ps, 8.51 ps
     - at most 9.8 and 19.6 ps
   * - area with isolation and guard ring (area, ring_osc.area_um2)
     - 877.1 um2 (47.26 x 18.56 um)
     - at most 2500 um2
   * - rms period jitter at 1.00 GHz, stretch (jitter, jitter.period_jitter_ps)
     - no bench yet
     - at most 2 ps
   * - wiring capacitance, d0 / d1 / d2
     - 4.96 / 4.27 / 4.53 fF
     -
   * - wiring capacitance, y and ibias
     - 16.99 and 17.24 fF
     -
   * - wiring capacitance, cPK and cap0 / cap1 / cap2
     - 3.6 to 4.8 fF each, and 6.84 / 6.76 / 6.09 fF
     -

The wiring capacitances are the sums of the capacitors on each net in build/extracted/ring_osc.spice, which ``signoff extract signoff/osc_domain.toml ring_osc`` writes. f_max at ss_m25 is 1.209 GHz, 10% above row (1). The supply current has 2.35 uA left to row (2). It is 0.30 uA above the unrefined design's, and the current with ``en`` low 0.45 uA above, where the search on the schematic with the wiring allowance put the written design 0.25 and 0.47 uA above it (ring_osc design note, Refinement on ngspice). The plan's budget of 38 uA a ring is far off (see Open items and the ring_osc design note, Group current).

The tune bench measures f_max at the top of the bias range with bank code 0 and f_min at its bottom with code 7. The limits are row (1) of the specification.

.. list-table::
   :header-rows: 1

   * - corner
     - f_max (GHz), at least 1.10
     - f_min (GHz), at most 0.90
     - mean V(y) at I_max (V)
     - vdd - V(y) at I_max (V)
   * - tt_27
     - 1.423
     - 0.592
     - 0.832
     - 0.368
   * - ff_m25
     - 1.536
     - 0.631
     - 0.801
     - 0.519
   * - ss_m25
     - 1.209
     - 0.508
     - 0.879
     - 0.201
   * - ss_75
     - 1.309
     - 0.556
     - 0.866
     - 0.214
   * - sf_m25
     - 1.415
     - 0.586
     - 0.853
     - 0.467
   * - sf_75
     - 1.459
     - 0.624
     - 0.808
     - 0.272
   * - fs_m25
     - 1.384
     - 0.561
     - 0.861
     - 0.459
   * - fs_75
     - 1.431
     - 0.600
     - 0.814
     - 0.266

Benches
-------

The benches under benches/ring_osc/ read the global bias range, the nominal codes and the top codes of the bank and the trim from benches/ring_osc/params.spice, which ``censize params ring_osc`` writes from the sizing, and their code sources from benches/ring_osc/codes.spice. ``ibias`` comes from an ideal current source, the codes from ideal voltage sources, and ``out`` carries 5 fF. Every frequency is taken from interpolated rising crossings of ``out`` at vdd/2, over whole periods after settling periods counted from enable or from a step (see the table below and the ring_osc design note, Settling of the benches). A ring that does not oscillate fails its measures, so the bench prints no figure and the run fails. So does a window that runs past the next step.

.. list-table::
   :header-rows: 1

   * - bench
     - what it does
     - transients
     - windows and periods
     - step limit
   * - tune
     - f at I_max with bank code 0, then f at I_min with code 7 after a step of both at 22 ns, in one 66 ns transient; prints f_max_ghz, f_min_ghz, vy_mean_v and vsd_m0_v
     - 1
     - 5 settling and 8 measured periods, then 5 and 6 after the step
     - 19 ps
   * - capbank
     - one 15 ns transient at code 0 and 0.4 of the bias range, the bias for 1.00 GHz from it along f proportional to ibias^0.78, then codes 0 to 7 held for 11.5 ns each in one transient; prints step_min_pct, f_code0_ghz to f_code7_ghz and ibias_ua
     - 2
     - 5 settling and 6 measured periods, then 3 and 6 for each code
     - 19 ps
   * - power
     - f at 0.25 and 0.4 of the bias range in one transient, interpolation to 1.00 GHz, then up to two transients with a secant step until f is within 0.2% of 1.00 GHz; averages i(vdd) over the measured periods
     - 2 or 3
     - 10 settling and 10 measured periods a window
     - 19 ps
   * - trim
     - see Trim sweep; prints halfrange_low_pct, halfrange_high_pct, dlnf_dlni, f_mid_ghz, ibias_ua and the frequency of every measured code, and its post script (``python -m censize.ring.trim steps``) prints step_max_pct, the largest magnitude of a step, with step_max_code, the lower code of that step, and step_min_pct, the smallest signed step
     - 2
     - 5 settling and 3 measured periods for each code
     - 15 ps
   * - trim_band
     - see Trim over the band; prints ibias_low_ua, ibias_high_ua, f_mid_low_ghz, f_mid_high_ghz and the frequency of every measured code at each bias, and its post script (``python -m censize.ring.trim band``) prints step_max_pct with step_max_code and step_max_target_ghz, the bias's mid-code frequency, and step_min_pct
     - 2
     - 7 settling and 3 measured periods in each window
     - 15 ps
   * - trim_mc
     - see Trim offset; the post script ``python -m censize.ring.trim offset`` prints offset_over_halfrange and f_offset_pct
     - 1
     - 6 and 4 from enable, then 5 and 4 for each code
     - 19 ps
   * - vernier, vernier_mc
     - see Vernier benches
     - 4 to 6 at a corner, 3 to 5 in a sample
     - 6 and 4 from enable, 5 and 4 for each code step, 6 and 50 in the confirming run
     - 19 ps
   * - startup
     - a search transient with mid code at 0.45 and 0.6 of the bias range and codes 0 and 127 at the second bias, then start-up transients at trim codes 64, 0 and 127: ``en`` low for 5 ns, then 62 periods, each at the bias that gives 1.00 GHz at its code within 0.2% (secant steps on the settled frequency, edges 52 to 62); prints idd_off_ua, f_ghz and ibias_ua at mid code, and its post script (``python -m censize.ring.startup``) prints period_err_ps and advance_ps, the worst of the three codes, first_period_err_pct at mid code and each code's two figures
     - 4 to 10
     - 5 and 5 in the search windows, then 51 periods read and 10 settled ones
     - 19 ps
   * - startup_mc
     - the start-up transient of the startup bench at trim code 64 and the calibrated bias of build/ring_osc/calibration.spice, with no bias search, in every sample; prints idd_off_ua and f_ghz, and ``python -m censize.ring.startup --codes 64`` prints period_err_ps and advance_ps
     - 1
     - 51 periods read and 10 settled ones
     - 19 ps

The step limit is 19 ps, not 20 ps, because at 20 ps capbank's code edges fell on the step grid and ngspice stopped there with a timestep of 2.5e-23 s at 7 of 8 corners (first signoff run with the trim DAC). The trim bench keeps 15 ps: at 20 ps single periods scatter by about 0.25 ps at 1.1 GHz, where its 3-period windows need 0.05 ps, and 15 ps left the steps within 0.004% of a 10 ps run in a schematic trial that is not part of a committed study. For tune, power, capbank and startup a 20 ps limit moved the figures by 0.05% of f or less and the start-up figures by 0.03 ps against 10 ps (ss_75, extracted, ``signoff sim`` with a copy of the bench).

The period measurement is compared with an FFT of the same waveform over the same windows (tests/spectrum.py), in tests/test_period.py for both windows of tune, in tests/test_capbank.py for the code 7 window of capbank and in tests/test_trim_bench.py for the mid-code window of trim. tests/test_capbank.py also runs capbank on netlists whose bank weights fall once early in the sweep (units 2, 1, 4, so codes 1 to 2 and 5 to 6 rise) and once late (units 1, 2, 2, so code 3 to 4 rises) and checks that step_min_pct is negative and equals the smallest step, and that a code window too short for its periods fails.

Calibration
~~~~~~~~~~~

``make calibrate`` extracts the cell (``signoff extract``) and runs ``censize calibrate``, which writes build/ring_osc/calibration.spice from the extracted netlist at tt_27 without mismatch. benches/ring_osc/calibrate.sp finds the bias for a target frequency at the nominal codes: two biases in one transient, then secant steps of one window a transient until the frequency is within 0.02% of the target, once for 1.00 GHz and once for 1.02 GHz. f_ref is then the trim_mc deck's own mid-code reading at the 1.00 GHz bias, so that a sample without mismatch reads an offset of zero, and the trim gain is ln(f_127 / f_0) / 127 from the same run. The global codes are the nearest codes of the 8-bit grid. The command fails with one line and exit code 2 when the extracted netlist is missing or the ring does not oscillate. A target outside the global range still calibrates, at the end code, with a note, so that the build of a faulted design goes on to the row that must catch it (the half-width M0 of the starve_half_width fault needs 37.7 uA for 1.00 GHz).

tests/test_calibrate.py calibrates the schematic and checks it against a second simulation, an FFT of a plain run at each bias: the calibrated bias gives 1.00 GHz within 0.1%, and the fast copy's grid code 1.02 GHz within 0.4% (one grid step moves the frequency by about 0.35%). It also runs the command on a missing netlist and on a ring whose NAND input is tied low, which must both fail with one line.

Trim sweep
~~~~~~~~~~

The trim bench (benches/ring_osc/trim.sp) finds the corner's 1.00 GHz bias at mid code from one window, then steps the code in windows of 9.5 ns, 5 settling and 3 measured periods each, in one transient: every code at tt_27, the only corner at the nominal supply, and elsewhere codes 0 and 1, each carry into bit 4, 5 or 6 (15 to 16 up to 111 to 112) and codes 126 and 127. A last window at mid code with ``ibias`` 2% up gives d ln f / d ln I_y, because the mirror carries ``ibias`` into ``y``. The bench prints the frequency of every window, and its post script (``python -m censize.ring.trim steps``) takes the steps between adjacent measured codes in % of the lower code's frequency. Row (4) reads the largest magnitude, so a step back counts as much as a step forward (plan review finding R19). The script fails when a window of the sweep is missing or one lies outside it.

tests/test_trim_bench.py compares the mid-code window of the bench with an FFT of the same waveform on the schematic (within 0.2%), checks the codes of the listed windows from the bench's own code node, and shows that a window too short for its periods fails. tests/test_trim_steps.py checks the step figure on synthetic window lists: a step back just past 0.25%, which a signed maximum passes in the same test, a step forward just past it, steps just inside, unequal steps in both orders, only adjacent codes in the listed sweep, and a missing, dead or extra window, which must fail. The post script reads a hand case (0.999 GHz at code 63 and 0.992 GHz at code 64 give 0.7007%) and fails on a garbled log, a log without the top code and a log whose windows do not make the sweep it names.

Trim over the band
~~~~~~~~~~~~~~~~~~

The trim_band bench (benches/ring_osc/trim_band.sp) holds the own row trim_step_band, row (4)'s step over the whole band. It measures mid code at 0.25 and 0.6 of the global range in one transient and takes the biases that put mid code at 0.90 and 1.10 GHz with bank code 0 from a power law through both windows. A second transient steps the code in windows of 13.5 ns, 7 settling and 3 measured periods each, first at the 0.90 GHz bias and then, after one window at mid code across the bias step, at the 1.10 GHz bias. At each bias it measures codes 0 to 4, 7 and 8, both sides of every carry into bit 4, 5 or 6, and codes 126 and 127, so every kind of carry and both ends are read at every corner. The deck fails when a window runs past the next code or the bias step, or when a bias's mid-code window lies more than 2% from its target. With 5 settling periods, as in the trim bench, the carry 7 to 8 at the 0.90 GHz bias read 0.150% at tt_27 on the schematic against 0.163% from two runs at static codes (the comparison of tests/test_trim_bench.py below, on the committed widths), because the periods after a step of the small bits were still moving by about 0.1 ps. With 7 the same comparison holds within 0.01%. The post script takes the steps between adjacent measured codes at both biases and reports the largest magnitude with its lower code and the bias's target frequency.

tests/test_trim_bench.py runs trim_band on the schematic at tt_27. It checks the codes of all 47 windows from the bench's code node and the mid-code frequencies at both biases, and it compares the carry 7 to 8 at the 0.90 GHz bias with two runs at static codes 7 and 8 (tests/cases/trim_band/static.sp, the codes from the rails through 3 kOhm and 10 periods after 10 ns), within 0.01% of f. A code window too short for its periods, a first bias window that runs past the bias step and a bias 5% off its target must all fail. tests/test_trim_steps.py checks the post script on synthetic windows: a carry just past 0.25% and steps just inside it, the worse of unequal steps at the two biases in both orders, the smallest step of either bias, a missing bias or code and an extra code, a hand case (0.819 and 0.821 GHz at codes 7 and 8 give 0.2442%), and a garbled log, a log without the top code or without the low bias, and a missing log, which must all fail.

Trim offset
~~~~~~~~~~~

trim_mc (benches/ring_osc/trim_mc.sp) runs 40 samples of the kit's mismatch models at tt_27 at the calibrated bias of build/ring_osc/calibration.spice, the same in every sample. It measures f at mid code (6 settling and 4 measured periods after enable), then at code 0 and at code 127 (5 settling and 4 measured periods each). Its post script (``python -m censize.ring.trim offset``) prints offset_over_halfrange = (f_mid - f_ref) / h_min, with h_min the smaller half range of the sample (plan review finding R1), and f_offset_pct = (f_mid - f_ref) / f_ref.

Vernier benches
~~~~~~~~~~~~~~~

benches/ring_osc/vernier.sp and vernier_mc.sp include one body, benches/ring_osc/vernier_pair.spice, which holds two copies of the cell, each with its own ``ibias`` source and trim code, and 5 fF on each ``out``. At a corner (vernier) one window with the two copies at 0.45 and 0.6 of the global range gives a power law through both points, and from it each copy's code on the 8-bit grid for 1.00 and 1.02 GHz. vernier_mc takes both codes from the calibration file instead and searches only the trims (plan review finding R7). One window at mid code gives each copy's trim guess from the trim gain (0.156% a code at the corners, the calibrated gain in vernier_mc). Runs of three windows at and beside the guesses follow, both copies stepping together, and of the nine measured pairs the one whose T_slow - T_fast comes closest to 19.6 ps is taken, with a quarter weight on the slow copy's distance from 1.00 GHz. While the best pair misses by more than 0.8 ps, the fast copy's windows move along its slope, at most three runs. The confirming run starts with ``en`` low, enables both copies together, and measures both periods over the same 50 periods after 6 settling ones. It prints t_lsb_ps, first_period_err_ps (the larger magnitude of the two copies' first period after enable against their own settled period) and each copy's signed first-period error, the codes and trims, and t_lsb_window_ps, the T_LSB that the chosen windows predicted.

The search takes measured pairs because the trim's steps are not even under mismatch. In trial runs of vernier_mc on the schematic, which are not part of a committed study, a straight line through the mid-code window and a window at the guess missed the confirmed T_LSB by up to 2.7 ps, when a carry with a step of 2 or 3 LSB lay between them.

tests/test_vernier_bench.py runs vernier on the schematic at tt_27 and reads the confirming run again in Python: T_LSB from the falling edges agrees with the bench within 0.3 ps, so a swap of the two copies (-19.6 ps) fails it, and each first-period error read from the rising edges with an own crossing reader agrees within 0.2 ps. The first period read on falling edges is a different quantity: on the schematic it was 9.7 ps long where the rising edges read 3.5 ps, because the ring starts from ``d0`` held high and its two edges settle differently.

Start-up benches
~~~~~~~~~~~~~~~~

In a group the slow ring has run since the start signal and has settled when a hit enables a pixel's fast ring, which stops at most about 51 periods later. Every error of the fast ring's k-th period T_k against its settled period T is therefore an error of code k's width, and the sum A(k) of T - T_j over j up to k is the error of the converter's transfer at code k. The startup bench prints the largest magnitude of T_k - T over the first 51 periods (period_err_ps, the converter's DNL) and the largest magnitude of A(k) (advance_ps, its INL), at the corner's 1.00 GHz bias and bank code 0. The own rows hold them to 9.8 ps (0.5 LSB) and 19.6 ps (1 LSB) at every corner. The delay from enable to the first edge is a constant offset, which the converter's calibration removes. censize.ring.startup computes both figures from the waveform that the bench writes, and tests/test_startup.py checks it on synthetic edge lists: a start that is slow, one whose period errors cancel in the sum, unequal errors in either order, errors just above and below the limits, and too few edges or garbled files.

The startup_mc bench (benches/ring_osc/startup_mc.sp) runs the start-up transient of the startup bench at trim code 64 and bank code 0 in each of 20 samples of the kit's mismatch models at tt_27. Every sample runs at the calibrated bias of build/ring_osc/calibration.spice, with no bias search, as in vernier_mc, so each sample runs within about 2% of 1.00 GHz and its figures are taken against its own settled period. The own rows startup_period_err_mc and startup_advance_mc hold every sample to 9.8 ps and 19.6 ps.

tests/test_startup_mc.py runs the bench on the schematic at the schematic's own calibrated bias without mismatch: it must run within 0.2% of 1.00 GHz, read the same start-up as the startup bench at code 64 (within 10% plus 0.3 ps), and fail with a ring too slow to reach the settled window or without its calibration file.

Simulation time
---------------

``make timing`` (study/ring_osc/timing.py, 2026-12-20) runs each bench once at tt_27 on the extracted netlist with a single ngspice thread and reads the processor time of ngspice, the bench's own searches included. The trim bench is timed twice, with every code as at tt_27 and with the listed codes as at the other corners. Its CPU time per simulated ns of tune's transient at three step limits is 0.225 s at 10 ps, 0.157 s at 15 ps and 0.138 s at 20 ps. The trim DAC took the extracted netlist from 91 to 141 devices, and every device costs time at every step, which is why the benches moved from 10 ps to 19 ps and to shorter windows. The count of transients in a signoff run is read from the run's logs, and a bench whose searches vary is charged its mean CPU time a transient.

.. list-table::
   :header-rows: 1

   * - bench
     - transients at tt_27
     - CPU a run (s)
     - runs in a signoff run
     - CPU-minutes
   * - tune
     - 1
     - 10.4
     - 8 corners and 8 of the fault starve_half_width
     - 2.8
   * - power
     - 2
     - 15.3
     - tt_27
     - 0.3
   * - capbank
     - 2
     - 17.5
     - 8 corners and 8 of the fault capbank_weight_swap
     - 4.7
   * - trim
     - 2
     - 192.7 with every code, 38.4 with the listed codes
     - tt_27 and 7 corners
     - 7.7
   * - trim, fault trim_weak_bit
     - 2
     - as trim
     - tt_27 and 7 corners
     - 7.7
   * - trim_band
     - 2
     - 129.4 (2026-12-21, see below)
     - 8 corners
     - 17.3
   * - trim_mc
     - 1
     - 7.1
     - 40 samples
     - 4.7
   * - vernier
     - 4
     - 44.8
     - 8 corners, 32 transients
     - 6.0
   * - vernier_mc
     - 3
     - 44.7, about 14.9 a transient
     - 20 samples, 67 transients
     - 16.6
   * - startup
     - 4
     - 51.9, about 13.0 a transient
     - 8 corners, 37 transients
     - 8.0
   * - startup_mc
     - 1
     - 12.6
     - 20 samples
     - 4.2
   * - sum
     -
     -
     -
     - 79.9

trim_band was timed alone (``python study/ring_osc/timing.py --runs trim_band trim_listed``, 2026-12-21), after the rest of the table. In the same run the trim bench with the listed codes took 31.2 s against the table's 38.4 s, so the two dates' times are not exactly comparable, and trim_band's share is taken as measured. The sum leaves out the extraction, DRC and LVS, the builds of the three spec faults with their extraction and calibration, the layout faults, and signoff's own time for each run. The whole ``signoff run signoff/osc_domain.toml`` on the unrefined design took 74.0 CPU-minutes (17 min 52 s on 8 cores, with the start-up study beside it): the spec section 491 s and the faults 580 s of its wall time. With trim_band, the run of this datasheet took 91.9 CPU-minutes (19 min 9 s on 8 cores, nothing beside it): the spec section 578 s and the faults 569 s. startup_mc and the fault trim_weak_bit add 11.9 of the 62.6 CPU-minutes that the benches other than trim_band took. The per-run times are 12 to 47% below those of the timing at the trim DAC's landing (trim with every code 366.8 s then, 192.7 s now) on the same extracted netlist. The decks changed only in their .control lines since, so the difference lies in the machine's speed or load, which the table does not measure.

CI must end within 60 minutes, measured on 4 of the CI machine's 8 cores (``taskset -c 0-3``), because machines are shared (plan review findings R20 and R24). Earlier budgets were 75 minutes on two cores. ``bash .ci/run`` on fresh clones with an empty HOME took the times below. During the run of 8cfd3fb on 2026-12-21 the other four cores ran pytest and layout builds of other work, during the run of 374c5aa they were nearly idle, during the run of 10ae475 they ran a second fresh clone through ``make``, ``make calibrate`` and a two-trial search, and during the run of 2a16385 they were idle but for two minutes of pytest.

.. list-table::
   :header-rows: 1

   * - commit, date
     - pytest
     - spec section
     - faults
     - whole run
   * - 8cfd3fb, an earlier run on a more loaded machine
     - 14 min 6 s, one test after another
     - 21 min
     - 19 min
     - 61 min 34 s, 141 CPU-minutes
   * - 8cfd3fb, 2026-12-21
     - 10 min 54 s (470 passed), one test after another
     - 13 min 41 s
     - 9 min 52 s
     - 40 min 17 s
   * - 374c5aa, 2026-12-21
     - 4 min 25 s (472 passed) over 4 workers
     - 13 min 30 s
     - 9 min 45 s
     - 31 min 26 s
   * - 10ae475, 2026-12-21
     - 3 min 54 s (595 passed) over 4 workers
     - 10 min 56 s
     - 7 min 6 s
     - 25 min 36 s, 71.5 CPU-minutes
   * - 2a16385, 2026-12-21, with trim_band
     - 7 min 31 s (616 passed) over 4 workers
     - 19 min 32 s
     - 10 min 44 s
     - 42 min 35 s, 121.7 CPU-minutes

Since 374c5aa, pytest runs its tests over the cores that ``nproc`` gives (pytest-xdist), because every simulation test has its own folder and one ngspice thread, and the gm/ID tables and ``make predict`` run as many jobs. Both runs of 2026-12-21 ended with SIGNOFF PASS and exit code 0, and their report.json and spec/values.csv agree figure for figure. The 31 min 26 s leave about 28 minutes of the 60 for the LDO, the jitter bench and the group, whose share the plan sets at 25 CPU-minutes. The run of 2a16385 ran trim_band last in the spec section, for 4 min 38 s, and the rest of that section took 3 min 58 s longer than in the run of 10ae475, on decks that did not change. It leaves 17 minutes. In that run pytest could build a module's fixture once on every worker that took one of its tests. Since then the tests of each fixture of tests/test_trim_bench.py share an xdist group (``--dist loadgroup``), so its trim and trim_band transients run once each.

Outside ``signoff run``, ``make test`` builds the gm/ID tables of the ring's two devices at the 8 corners (16 tables, 1.9 CPU-minutes, 1 min 6 s with two jobs) and runs ``make predict`` (16 schematic runs of tune and power and the model at 8 corners, 3.7 CPU-minutes, 2 min 22 s with two jobs), both timed on 2026-12-20 with ``time`` around ``python -m censize.ring.predict``, then ``censize check``, which takes seconds. With 4 jobs in the CI run of 374c5aa the tables took about 40 s and ``make predict`` with ``censize check`` about 80 s, read from a trace of the run's output every 20 s.

The search of ``censize ring --trials`` does not run in CI. A trial of the third search took about 5 CPU-minutes with the startup bench and 2 to 3 without it: the model's biases at 8 corners and the trim units about one, the top and keeper runs one to two, the first-stage benches about one and a half, and the startup bench at four corners about four. That search ran its first 24 trials in 38 minutes of wall time with 4 jobs beside its cold twin (40 trials in the same 38 minutes), and its last 36 in 37 minutes with 8 jobs, on the 8-core machine of this datasheet (2026-12-20, times from the runs' start and end). In CI, pytest runs the search on tests/cases/search_case.py, whose trials take no simulation, and the own decks of a trial (idd_off.sp, idd_run.sp, f_at.sp and the trim unit run) at one point each, in about a minute together.

Faults
------

signoff/osc_domain.toml lists seven faults of the oscillator, and an eighth, vernier_swap, which plants a swap of the two periods in censize/vernier.py and is caught by the table tests of censize vernier (see the vernier reference). signoff plants each in a copy of the project, runs its build there and the check it names, and reports whether that check fails. Each patch under tests/faults/ begins with lines that say it is a deliberate test bug. The three spec faults patch design/ring_osc.toml, and their build (``make update ring-gds calibrate``) writes the committed netlist, the bench parameters, the layout and the calibration again, so LVS holds in the faulted copy and only the row can catch them (plan review finding R5). The results are from the signoff run of this datasheet (2026-12-21), in which every fault was caught, and the patches of the three spec faults were made again against the written sizing file. Their command runs the layout part of ``censize check`` alone, which passes on the design as it is, so a prediction file missing from the faulted copy can't be why it fails.

.. list-table::
   :header-rows: 1

   * - fault
     - patch
     - must fail
     - what signoff reported
   * - capbank_weight_swap
     - unit counts of bits 0 and 1 exchanged (2, 1, 4)
     - spec:capbank_step
     - caught: step_min_pct -1.23 to -1.53% at all 8 corners
   * - starve_half_width
     - M0 at 27.93 um instead of 55.895 um, trim DAC and bias range unchanged, so M0 and the DAC at mid code give 56% of the current
     - spec:tuning_high
     - caught: f_max 0.775 GHz at ss_m25, and 0.78 to 0.99 GHz at all 8 corners
   * - trim_weak_bit
     - bit 6 of the trim DAC with 7 of its 8 parallel units (6.37 um in 7 fingers, switch 3.5 um)
     - spec:trim_step
     - caught: step_max_pct 1.06 to 1.24% at all 8 corners. In the run of the unrefined design each was the step back from code 63 to 64, and the largest forward step of the same runs was 0.177 to 0.227%, which the signed figure of the earlier bench would have passed (plan review finding R19)
   * - bank_switch_short
     - the layout generator straps the source and drain of the switch ms00 in Metal1
     - lvs
     - caught: ``c00`` merged into ``vss``, 51 nets in the layout against 52
   * - cut_spacing
     - the layout generator draws two contacts 0.16 um apart in the NWell over the bank
     - drc
     - caught: Cnt.b (0.18 um), one error
   * - guard_ring_missing
     - the layout generator leaves out the P+ guard ring
     - ``censize check --layout``, its own command after ``make ring-gds``
     - caught: the command exited with 1 and printed 'no P+ guard ring around the cell'
   * - isolation_missing
     - the layout generator leaves out the nBuLay under the isolated p-well
     - ``censize check --layout``
     - caught: the command exited with 1 and printed 'not over nBuLay' (64 NMOS channels)

The M0 fault gave no figure at six corners in the first signoff run with the shortened tune bench, because its top window did not fit the slower ring before the switch at 14 ns. The switch moved to 22 ns and the transient to 66 ns, which leaves room for 0.6 and 0.28 GHz. A run of tune on the extracted netlist of the faulted sizing (``signoff sim`` on a copy, not part of a committed study) then read f_max of 0.780 GHz at ss_m25 and 0.78 to 1.00 GHz at all 8 corners, with f_min down to 0.289 GHz. The calibration of the faulted copy notes that 1.00 GHz needs 37.7 uA, above the global range, and writes the end code, so that the build goes on to the row.

Open items
----------

- The extraction gives one finger of each bank node the node's Metal1 area as source and drain diffusion (pending row ring_osc:pex_bank_sd, reason 'tool:'). ``make bank-pex`` stands in (see ring_osc design note, Extraction of the bank).
- The phase wires are not of equal length, and their loads differ by 16% (see Layout).
- The supply current is 77.65 uA at 1.00 GHz and 65.49 uA with ``en`` low after extraction at tt_27, against the plan's budget of 38 uA for each (plan section "Budgets", review findings R13 and R18) and against 77.35 and 65.04 uA of the unrefined design. The search was to lower both below the unrefined design's, and it did not: no feasible trial of three searches drew less (see ring_osc design note, Searches), and the written design draws 0.3 and 0.45 uA more. The pending row censize:ring:current holds this. Five rings of a group draw about 390 uA against the LDO's 200 uA (see ring_osc design note, Group current). The mirror's current into the keeper sets the floor of a waiting ring, and a schematic run of a keeper that cuts it meets the start-up rows at tt_27 but not at ss_m25.
- f_max at ss_m25 is 1.209 GHz after extraction, 0.1% under the plan's 1.21 GHz and 10% above row (1). The search set the top of the range at 1.218 GHz on the schematic with the wiring allowance, which reads 0.7% high here. The tune bench runs at mid trim code. A ring trimmed up to code 127 at the top of the range draws 12% more current through M0 and the DAC, which the headroom margins do not cover.
- The trim's largest step is 0.224% at sf_75 at the 1.00 GHz bias and 0.219% at fs_m25 over the band (carry 7 to 8 at the 0.90 GHz bias) after extraction, against 0.25%. The small bits are stacks whose strength against the unit drifts with the PMOS corner, and their widths balance the weak stacks at fs_m25 against the strong bit 0 at sf_75, which is what is left of the margin. Stacks of the unit itself (four and eight in series for bits 1 and 0) would track it but add 6 devices to every bench.
- The trim bench settles 5 periods after a code step. trim_band with 5 settling periods read the carry 7 to 8 0.012% of f below runs at static codes on the schematic at tt_27 (see Trim over the band), and the trim bench's own steps have not been compared with static codes.
- ``censize ring --trials`` matches the stacks to their binary shares in a DC run at tt_27 (censize.ring.search, matched_units). That rule gave the widths that missed trim_step_band at fs_m25 (0.2534%), so a new search would write stacks that miss it again, and the committed widths come from the band study instead.
- Under mismatch the step at the carry into bit 6 exceeds the 0.25% of row (4) several times over in some samples and is negative in others, so the DAC is not monotonic there. Row (4)'s step is held at the corners without mismatch, and a Vernier pair is therefore trimmed on measured pairs (see Trim DAC). No bench measures the trim's step under mismatch, and no row asks for it.
- The start-up under mismatch holds at tt_27 and mid code, where its rows ask for it (at most 3.57 and 8.51 ps for the written design, 4.02 and 8.75 ps for the unrefined one), but not at the corner rows' worst case. For the unrefined design at ff_m25 and code 127, 2 of 20 samples read a period error above 9.8 ps (at most 10.98 ps, see ring_osc design note, Start-up under mismatch). No row asks for that case, and the design is not changed here. Its sigma of 1.96 ps is 20% of the row, so a start-up margin of 80% of the rows without mismatch, as the sizing search plans, does not cover it at the worst corner.
- The bank step is measured without mismatch. A unit's threshold spread moves its charge, and a Monte Carlo run of capbank has not been made. The smallest step is 1.120% at ss_m25 at the 1.00 GHz bias after extraction against the row's 0.5% (0.97% for the unrefined design).
- The stretch row of period jitter has no bench yet (pending row ring_osc:jitter).
- The wiring resistance is not extracted (parasitics "c"). A run with "rc" has not been made.
- The schematic-against-extracted comparison and the settling table are from the runs before the trim DAC, and the studies of the headroom, the bank, the trim DAC and the start-up (with its mismatch study) from the unrefined design. None has been made again for the written design.
- The search runs no mismatch, and its keeper rule (at least today's gate areas) ruled out 15 of its 60 trials, whose matched keeper was narrower. A keeper of the matched width and a longer channel would keep the area. The cold search ran 40 of the 60 trials of the search from the start points, for time.
- The sizing model's sigma_f reads 1.44 times the trim_mc spread at the calibrated bias (1.96 against 1.36%), so sizing with it is conservative. The search of the refinement step scales it by that ratio.
- The model's headroom rule finds no mirror that keeps M0 in saturation at 1.21 GHz at ss_m25 and ss_75 with the unrefined core (see ring_osc design note, Analytic design). The search measures the margin on the schematic instead, where the written design keeps 31.6 and 8.3 mV at ss_m25 and ss_75.
- The model takes the drain capacitance of a device of several fingers from the one-finger table, with the junction scaled by the kit's drain area. For a 2 um sg13_lv_nmos of two fingers at L = 0.13 um, VDS = VGS = 0.6 V, tt_27, that gives 1.60 fF where an AC run of the device reads 1.42 fF, because the kit's model also gives the two fingers 16% less gate-drain overlap than one finger of the same width (an ngspice operating point, not part of a committed study). The drains hold 21% of the three nodes' charge at the tt_27 bias for 1.00 GHz, so an error of 13% on the two-finger drains is worth about 2% of f.
- The power bench's bias search found no bias within 0.2% of 1.00 GHz at ff_m25, sf_75 and fs_75 for the analytic design on the schematic, whose 1.00 GHz bias there lies below the global range. A search trial of that kind gives no figure and counts as failed.
