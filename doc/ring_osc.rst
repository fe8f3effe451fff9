ring_osc
========

``ring_osc`` is the current-starved ring oscillator of the Vernier time-to-digital converter. Three inverting stages form the ring: a NAND gate whose second input is the enable, and two inverters. Every stage draws its pull-up current from one shared node ``y``, which the PMOS mirror output M0 feeds from ``vdd``, so the ring is starved from the top only. The diode of the mirror sits in the block and takes the global bias current ``ibias`` at a ratio of 1 to 8. A skewed two-stage buffer squares ``d2`` into ``out``. Its first stage pairs a weak PMOS (0.4/0.3 um) with a short NMOS, because ``d2`` only swings up to V(y). The phases ``d0`` and ``d1`` carry dummy loads equal to the buffer's input, gate on the phase node and source and drain on the rail, so that no dummy draws crowbar current.

This issue's cell holds the core, the mirror and the buffer. The capacitor bank (``cap<2:0>``) and the trim DAC (``trim<6:0>``) are not in it yet.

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
     - global bias current, drawn out of the block by the bias DAC (3.0 to 7.6 uA)
   * - en
     - input
     - enable, active high
   * - out
     - output
     - buffered oscillator output

While ``en`` is low, ``d0`` is held high, the ring is stopped and only the diode current flows. Node ``y`` then charges to ``vdd``, so the first periods after enable are shorter than the steady ones (see Start-up and settling).

Sizes
-----

design/ring_osc.toml holds every size. The netlist writer (``censize netlist ring_osc``) and the layout generator (``make ring-gds``) both read it. The global bias range is 3.0 to 7.6 uA on 8 bits. The nominal codes are bank code 0 and trim code 64.

.. list-table::
   :header-rows: 1

   * - device
     - function
     - W / L (um)
     - fingers
   * - mdiode
     - mirror diode on ibias
     - 12 / 0.5
     - 2
   * - m0
     - starving mirror output
     - 96 / 0.5
     - 16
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

Headroom
--------

The first sizing rule is the plan's headroom rule: 1.21 GHz at ss_m25 at the top of the global bias range, with V(y) at most vdd - Vdsat(M0) - 50 mV, so that M0 stays saturated (plan review finding R2). The core is made strong against its fixed load, and M0 is wide (W/L = 192) so that its Vdsat stays near 0.12 V. The table was made on the schematic before the layout by ``make headroom`` (study/ring_osc_sizing.py headroom, 2026-12-19), once without wiring and once with a wiring allowance of 3 fF on each phase node. Vdsat is the PSP model's vdss of M0, averaged over the measured periods. tests/test_headroom.py compares vdss with 2 ID / gm at one point near M0's operating point (0.144 V against 0.135 V at 87 uA, tt_27). The margin is vdd - Vdsat - 50 mV - V(y).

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
     - 1.662
     - 0.870
     - 0.210
     - 0.115
     - +45
     - +105
   * - ss_m25
     - 3
     - 1.344
     - 0.872
     - 0.208
     - 0.115
     - +43
     - +65
   * - ss_75
     - 0
     - 1.779
     - 0.854
     - 0.226
     - 0.151
     - +25
     - +108
   * - ss_75
     - 3
     - 1.434
     - 0.856
     - 0.224
     - 0.151
     - +24
     - +63

The rule holds at both slow corners, at 1.21 GHz and at the top of the range. ss_75 has the smaller margin, because M0's Vdsat grows with temperature. After extraction the tune bench prints V(y) and vdd - V(y) at every corner (table below). At ss_m25 these are 0.870 V and 0.210 V, the same as on the schematic.

Measured after extraction
-------------------------

All figures below come from ``signoff run signoff/osc_domain.toml`` (``make test``, 2026-12-19) on the layout that ``make ring-gds`` built from this sizing, with Magic's capacitance extraction. The tune bench measures f_max at the top of the bias range and f_min at its bottom (bank code 0, since there is no bank yet). The limits are row (1) of the specification.

.. list-table::
   :header-rows: 1

   * - corner
     - f_max (GHz), at least 1.10
     - f_min (GHz), at most 0.90
     - mean V(y) at I_max (V)
     - vdd - V(y) at I_max (V)
   * - tt_27
     - 1.618
     - 0.765
     - 0.817
     - 0.383
   * - ff_m25
     - 1.710
     - 0.808
     - 0.783
     - 0.537
   * - ss_m25
     - 1.424
     - 0.670
     - 0.870
     - 0.210
   * - ss_75
     - 1.525
     - 0.726
     - 0.854
     - 0.226
   * - sf_m25
     - 1.590
     - 0.745
     - 0.836
     - 0.484
   * - sf_75
     - 1.671
     - 0.804
     - 0.791
     - 0.289
   * - fs_m25
     - 1.565
     - 0.729
     - 0.848
     - 0.472
   * - fs_75
     - 1.651
     - 0.788
     - 0.801
     - 0.279

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - limit
   * - supply current at 1.00 GHz, tt_27 (power.idd_ua)
     - 51.4 uA, at ibias = 4.16 uA
     - at most 80 uA
   * - area with isolation and guard ring (ring_osc.area_um2)
     - 347.7 um2 (20.56 x 16.91 um)
     - at most 2500 um2
   * - wiring capacitance, d0 / d1 / d2
     - 3.20 / 3.28 / 3.25 fF
     - plan: C_n at most 18 fF
   * - wiring capacitance, y and ibias
     - 13.7 and 14.8 fF
     -

The wiring capacitances are the sums of the coupling capacitors on each net in build/extracted/ring_osc.spice, which ``signoff extract signoff/osc_domain.toml ring_osc`` writes. From the charge equation, I_y = 8 x 4.16 uA = 33 uA at 1.00 GHz and V(y) of about 0.75 V give an effective switched capacitance of about 15 fF per phase node. This is a derived estimate, not a measurement of C_n. The buffer then takes about 14 uA of the 51.4 uA (the plan's budget is 12 uA), because the output stage drives the 5 fF bench load at full swing.

Schematic and extracted netlist
-------------------------------

The schematic figures come from ``signoff sim`` with ``--schematic`` on the same benches (2026-12-19), the extracted ones from the signoff run above.

.. list-table::
   :header-rows: 1

   * - figure
     - schematic
     - extracted
   * - supply current at 1.00 GHz, tt_27
     - 42.9 uA (ibias 3.49 uA)
     - 51.4 uA (ibias 4.16 uA)
   * - f_max, ss_m25
     - 1.662 GHz
     - 1.424 GHz
   * - mean V(y) at I_max, ss_m25
     - 0.870 V
     - 0.870 V
   * - f_max, ss_75
     - 1.780 GHz
     - 1.525 GHz
   * - mean V(y) at I_max, ss_75
     - 0.854 V
     - 0.854 V

Extraction lowers the frequency by 14% at the slow corners. V(y) does not move, because the ring draws I_y = 3 C_n V f: with more capacitance it runs slower at the same V(y), so V(y) follows the current alone. f_max at ss_m25 keeps 29% above the row's 1.10 GHz, which leaves room for the bank's off-state capacitance in the next issue.

Layout
------

The cell is drawn by censize.layout on its own SG13G2 templates and grids, and written to build/gds/ring_osc.gds by ``make ring-gds``. Every NMOS sits in one isolated p-well: nBuLay under it, an NWell ring tied to ``vdd`` through N+ taps on all four sides, and P+ taps on ``vss``. The PMOS rows share the NWell on ``vdd``. nBuLay is drawn under the whole NWell except its outer 0.4 um, because the kit's rules derive nBuLay under any wide NWell, and a drawn nBuLay that stopped short left a gap below the same-net spacing of NBL.b. A closed P+ guard ring on ``vsub`` surrounds the block. M0 is split into two halves with the diode between them. The three phase tracks are 5.15 um long each. About 5 um of free p-well is left for the capacitor bank, and the mirror row can extend for the trim DAC.

``signoff run`` passes DRC (the kit's KLayout decks) and LVS (Magic and netgen, W and L within 1%) on this cell, with ``vss`` and ``vsub`` separate. During the layout work, a copy of the sizing with device.m0.w_um halved was built and passed ``signoff run --only drc,lvs`` against its own netlist, as did three other size sets. ``python -m censize.layout check build/gds/ring_osc.gds`` is the project's own check that the guard ring is closed and that every NMOS channel lies in an isolated p-well over nBuLay. tests/test_layout.py shows that it fails on a ring with a gap and on a cell without nBuLay.

Benches
-------

benches/ring_osc/tune.sp and power.sp read the global bias range and the nominal codes from benches/ring_osc/params.spice, which ``censize params ring_osc`` writes from the sizing. ``ibias`` comes from an ideal current source and ``out`` carries 5 fF. Every frequency is taken from interpolated rising crossings of ``out`` at vdd/2, over 20 whole periods after 50 settling periods. A ring that does not oscillate fails its measures, so the bench prints no figure and the run fails. The same happens when the first window of tune runs past the bias switch at 75 ns.

.. list-table::
   :header-rows: 1

   * - bench
     - what it does
     - transients
     - windows and periods
     - step limit
   * - tune
     - f at I_max, then f at I_min after a bias step at 75 ns, in one 235 ns transient; prints f_max_ghz, f_min_ghz, vy_mean_v and vsd_m0_v
     - 1
     - 2 windows of 50 settling and 20 measured periods
     - 10 ps
   * - power
     - f at 0.4 and 0.6 of the bias range in one transient, interpolation to 1.00 GHz, then up to two transients with a secant step until f is within 0.2% of 1.00 GHz; averages i(vdd) over the 20 measured periods
     - 2 or 3
     - 50 settling and 20 measured periods a window
     - 10 ps

The period measurement is compared in tests/test_period.py with an FFT of the same waveform over the same windows (censize.measure). On the schematic at tt_27 the two agreed within 0.006% at f_max and 0.002% at f_min, where the test allows 0.5%.

Start-up and settling
---------------------

After enable and after a step of ``ibias``, the frequency settles with a time constant of a few nanoseconds. The node ``y`` starts at ``vdd``, and M0's change from triode to saturation couples into the mirror gate, whose large capacitance (diode and M0, 54 um2 of gate) recovers through the diode's small transconductance. The table gives the error of single periods against the settled frequency on the extracted netlist at tt_27, from ``study/ring_osc_startup.py`` (2026-12-19).

.. list-table::
   :header-rows: 1

   * - case
     - settled (GHz)
     - period 1
     - period 5
     - period 10
     - period 20
     - period 30
     - period 40
     - period 50
   * - enable at 7.6 uA
     - 1.6175
     - +57.6%
     - +34.9%
     - +16.6%
     - +3.26%
     - +0.60%
     - +0.11%
     - +0.02%
   * - step 7.6 to 3 uA
     - 0.7651
     - +91.9%
     - +46.9%
     - +18.1%
     - +2.27%
     - +0.27%
     - +0.03%
     - +0.00%
   * - enable at 3 uA
     - 0.7651
     - +117%
     - +64.7%
     - +26.0%
     - +3.36%
     - +0.40%
     - +0.04%
     - +0.01%
   * - step 3 to 7.6 uA
     - 1.6175
     - -41.2%
     - -18.2%
     - -7.33%
     - -1.30%
     - -0.24%
     - -0.04%
     - -0.01%

50 settling periods leave an error of 0.02% or less in every case, which sets the benches' count. The first period after enable is 58% to 117% short. This is the start-up error that the Vernier pair's own figure (first_period_err_ps) will measure, and it is large enough to matter for a converter that counts from the first edge.

Simulation time
---------------

``make timing`` (study/bench_timing.py) runs each bench once at tt_27 on the extracted netlist with a single ngspice thread and reads the processor time of ngspice. The rows below were made on 2026-12-19 with its option --step set to 5p, 10p and 20p.

.. list-table::
   :header-rows: 1

   * - bench
     - step limit
     - simulated (ns)
     - CPU (s)
     - CPU per simulated ns (s)
   * - tune
     - 5 ps
     - 235
     - 36.3
     - 0.155
   * - tune
     - 10 ps
     - 235
     - 18.1
     - 0.077
   * - tune
     - 20 ps
     - 235
     - 10.4
     - 0.044
   * - power
     - 5 ps
     - 300
     - 54.4
     - 0.181
   * - power
     - 10 ps
     - 300
     - 24.9
     - 0.083
   * - power
     - 20 ps
     - 300
     - 15.4
     - 0.051

Against 5 ps, a 10 ps step limit moved f_max by 0.025%, f_min by 0.004% and the supply current by 0.02%, and a 20 ps limit moved f_max by 0.14%. The benches use 10 ps. A copy of the tune deck with reltol = 1e-4, timed the same way, gave the same figures at 10 ps and took 20% longer, so ngspice's default stays.

The plan allows 80 CPU-minutes for one signoff run with its faults. The table sums the benches over corners and samples. Rows of benches that are not built yet are estimates: they take the planned windows of 70 periods at about 1 GHz, 0.08 s per simulated ns for one copy of the ring and twice that for the two copies of the Vernier pair. The bank and the trim DAC will add devices, so these estimates are low.

.. list-table::
   :header-rows: 1

   * - bench
     - simulated per run (ns)
     - runs
     - CPU-minutes
     - status
   * - tune
     - 235
     - 8 corners
     - 2.4
     - measured
   * - power
     - 300
     - tt_27
     - 0.4
     - measured
   * - capbank
     - 630 (1 + 8 windows)
     - 8 corners
     - 6.7
     - estimate
   * - trim
     - 8960 at tt_27 (128 windows), 630 elsewhere
     - 8 corners
     - 18
     - estimate
   * - trim_mc
     - 210 (3 windows)
     - 40 samples
     - 11
     - estimate
   * - vernier
     - 520, two copies
     - 8 corners
     - 11
     - estimate
   * - vernier_mc
     - 380, two copies
     - 20 samples
     - 20
     - estimate
   * - jitter (stretch)
     - 250 with noise sources
     - 8 corners
     - 5
     - estimate
   * - faults starve_half_width and capbank_weight_swap
     - tune and capbank again
     - 8 corners each
     - 9.1
     - estimate
   * - sum
     -
     -
     - 84
     -

The sum is 5% over the budget already, and the full trim sweep at tt_27 is its largest part. The trim and bank issues must therefore settle a code window in fewer periods than a bias step needs (a code step disturbs the mirror gate less), or cut the sweep's measured periods, and renew this table from a timed run. The whole signoff run of this issue took 3.5 CPU-minutes (49 s on 8 cores), extraction, DRC and LVS included.

Open items
----------

- The capacitor bank, the trim DAC, their benches and the Vernier benches are not built, so rows (3), (4) and (5) stand on signoff/pending.
- f_min is measured at bank code 0 until the bank exists. Row (1) names code 7, which will lower f_min further.
- The buffer takes about 14 uA at 1.00 GHz against the plan's 12 uA. The row's limit of 80 uA is met with 29 uA to spare.
- The start-up error of the first periods after enable is large (above). It is measured with the Vernier pair in the trim DAC issue.
- The faults of the plan are not planted yet. They come with the capacitor bank issue.
- The stretch row of period jitter has no bench yet, so signoff prints it as not measured. The locked pending list has no key for it, and the project may add only 'tool:' rows, so it is named here.
- The wiring resistance is not extracted (parasitics "c"). A run with "rc" has not been made.
