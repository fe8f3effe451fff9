Plan review findings
====================

The plan review (censize architecture, plan review table) raised ten findings before design work started. Each is listed here with the case that fails, its severity, the fix that the plan adopted or the reason for none, and the test or run that covers it. A finding whose part is not built yet names the part and the issue that will bring its test. No requirement was eased for any of them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - R1
     - Row (4) as first written divided f_mid by the half range. The trim is ratioed to M0, so the figure cancels the core and diode mismatch and passes a design with 3% sigma.
     - high
     - trim_mc prints (f_mid - f_ref) / h_min, with f_ref the mismatch-free mid-code frequency at the same fixed bias, taken from the calibration file.
     - tests/test_trim_offset.py checks censize.ring.trim, which computes the figure for the trim_mc bench: synthetic sample sets with a sigma_f of 1% and 2% give sigma_f / h within 5%, scaling every sample by 0.9 and 1.1 moves the figure, and a dead ring, a trim that does not rise and a missing f_ref fail. ``signoff run`` runs trim_mc in 40 samples on the extracted netlist at the calibrated bias (sigma 0.135 against 0.25), and the bench prints f_offset_pct, whose spread is sigma_f (1.36%), beside it. The ring_osc design note tables both.
   * - R2
     - M0 has no headroom at ss_m25: a trial core needed V(y) of 1.12 V for 1.21 GHz at vdd = 1.08 V, so M0 left saturation and more bias did not raise the frequency.
     - high
     - The first sizing constraint is 1.21 GHz at ss_m25 with V(y) at most vdd - Vdsat(M0) - 50 mV. The core was made stronger against its fixed load and M0 was made wide (W/L = 192) to lower its Vdsat.
     - ``make headroom`` (study/ring_osc/sizing.py headroom) runs the schematic at ss_m25 and ss_75 at the top of the bias range and prints V(y), vdd - V(y), Vdsat of M0 and the margin, before layout. The tune bench prints vy_mean_v and vsd_m0_v at every corner of ``signoff run`` on the extracted netlist. They are tabled in the ring_osc design note (Headroom) and the ring_osc datasheet (Specification).
   * - R3
     - A bank switch in series with the phase node stops passing near vdd - Vt, which halves the unit step at ss_m25 and fails row (3).
     - high
     - The switch sits between the MOS capacitor's source and drain and vss, so its VGS is vdd at every node voltage. The unit is sized at ss_m25 after extraction.
     - The capbank bench (benches/ring_osc/capbank.sp) runs at every corner in ``signoff run signoff/osc_domain.toml`` on the extracted netlist, each at the corner's own 1.00 GHz bias, with the row capbank_step. tests/test_bank_unit.py runs the one-unit bench (benches/ring_osc/bank_unit.sp) at tt_27, ss_m25 and ff_m25 and compares the switched charge with the hand value of censize.ring.bank, and ``make bank`` (study/ring_osc/bank.py unit) tables it in the ring_osc design note.
   * - R4
     - The trim budget was written in frequency, but frequency moves about 0.73 times as much as the current, so the range fell short of 4 sigma.
     - high
     - The trim LSB is worked in current (0.2% of I_y), with 7 bits, a diode of at least 4 um2 and a mismatch budget of 2.0% sigma.
     - The trim bench prints d ln f / d ln I_y at every corner from a 2% step of ``ibias`` (0.76 to 0.80 after extraction), and the half ranges (9.4 to 11.1% of f). trim_mc runs 40 samples in ``signoff run``. The diode (8.9 um2) and M0 (15.5 um2) meet the area floor, and sigma_f is 1.36% against the 2.0% budget.
   * - R5
     - The M0 and bank-weight faults were planted in code that CI does not rebuild from, so only LVS failed, for the wrong reason.
     - high
     - Every size and unit count lives in design/ring_osc.toml, which both the netlist writer and the layout generator read.
     - The faults capbank_weight_swap and starve_half_width (tests/faults/) patch design/ring_osc.toml, and their build (``make update ring-gds calibrate``) remakes the committed netlist, the bench parameters, the layout and the calibration. The faults section of ``signoff run signoff/osc_domain.toml`` runs each against its own row (spec:capbank_step and spec:tuning_high), and the ring_osc datasheet gives what it showed.
   * - R6
     - The benches as first planned needed 146 to 418 CPU-minutes against 80.
     - high
     - Codes come from a few windows of one transient, full sweeps run at tt_27 only, vernier_mc has 20 samples, and the period counts and step limits come from a timed run on the first extraction.
     - ``make timing`` (study/ring_osc/timing.py) times each bench on the extracted netlist, and ``make test`` runs the whole ``signoff run`` in CI. With the trim DAC, the trim sweep runs every code at tt_27 only, the Vernier benches search on measured windows of three codes, and vernier_mc has 20 samples. The whole signoff run took 80.5 CPU-minutes on 8 cores against the plan's 80, and the timing table, the budget and the CI run on 2 cores are in the ring_osc datasheet (Simulation time).
   * - R7
     - vernier_mc searched its own global code in every sample, which absorbs the mismatch that the trim must cover.
     - high
     - vernier_mc holds both global codes at the calibration file's values and searches only the trims.
     - vernier_mc (benches/ring_osc/vernier_mc.sp) takes both global codes from build/ring_osc/calibration.spice, which ``make calibrate`` writes from the extracted netlist at tt_27, and searches only the trims. ``signoff run`` runs it in 20 samples on the extracted netlist (19.08 to 20.21 ps against 17.6 to 21.6 ps).
   * - R8
     - A pending row over a check that has nothing to judge ends in FAIL, and a configuration whose rows are all stretch ends in ERROR.
     - high
     - One configuration, osc_domain, holds both cells. The pending list holds only rows under which something fails, and project-own keys for parts not built yet.
     - ``signoff run signoff/osc_domain.toml`` in CI (``make test``) ends OPEN with no complaint about the pending list.
   * - R9
     - LUT files named DEVICE_CORNER overwrite each other across temperatures.
     - medium
     - LUT files are named DEVICE_CORNER_TEMP.
     - pytest ``tests/test_lut.py::test_two_temperatures_give_two_tables`` builds sg13_lv_nmos at mos_tt for 27 and 75 C into two files and finds gm/ID at L = 1 um, VDS = 0.6 V, VGS = 0.3 V more than 5% apart. ``test_names_carry_the_temperature`` checks the names, m25 for -25 C included.
   * - R10
     - The LDO undershoot row needs 200 uA from the loop within 15 ns to hold 60 mV on 50 pF, which looks out of reach at 5 uA of quiescent current.
     - stretch, no fix
     - The conditions are kept as locked. The row is measured and printed with its best figure.
     - Part not built: the ldo_step bench comes with the LDO sizing (pending row ldo:schematic).

Change review: start-up after enable
------------------------------------

The change review of the start-up (censize architecture, section "Start-up after enable", and its change review table) raised five more findings. Each is listed with its test or run in the same way.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - R11
     - In a group the slow ring has settled when a hit starts the fast ring, so nothing cancels the fast ring's start-up. Code k of the converter is T_LSB + (T_f - T_f,k) wide, and a ring with its first periods 15% and 5% short passed the first form of the row while its code 1 was 8.5 LSB wide.
     - high
     - The start-up rows are the converter's DNL and INL: the largest period error over the first 51 periods at most 9.8 ps and the largest advance at most 19.6 ps, at every corner.
     - The startup bench (benches/ring_osc/startup.sp) runs at every corner in ``signoff run signoff/osc_domain.toml`` on the extracted netlist, with the own rows startup_period_err and startup_advance. The bench runs the start-up at trim codes 64, 0 and 127, each at the bias that gives 1.00 GHz at that code, and the rows take the worst of the three.
   * - R12
     - A lone max on a signed sum failed a ring that starts slow and passed one whose period errors cancel, and a second reading from the same crossing list agreed by construction.
     - high
     - Both figures are magnitudes, the largest over k, computed in one function of the package (censize.ring.startup). The second reading takes the started ring's falling edges against a twin copy that has run for 100 periods.
     - tests/test_startup.py on synthetic edge lists (a slow start, a start that cancels in a sum, unequal errors in both orders, a case just past 9.8 ps, too few edges and garbled files). tests/test_startup_twin.py runs the twin deck on the schematic at tt_27 and compares both readings.
   * - R13
     - A mirror short enough to settle has about twice the mismatch, and the other levers raise the current with ``en`` low, which had no budget. Five rings of 51.4 uA exceed the LDO's 200 uA.
     - medium
     - The plan budgets 38 uA at 1.00 GHz and 38 uA with ``en`` low. The start-up study tables both currents, the mirror's sigma_f and the trim range each candidate needs.
     - study/ring_osc/startup.py, tabled in the ring_osc design note (Start-up after enable). The power bench and the startup bench's idd_off_ua run in ``signoff run``.
   * - R14
     - Rings that share one bias DAC output have one mirror gate, so enabling one ring moves a running neighbour's edges by 1.4 ns after 51 periods.
     - medium
     - The global bias DAC of phase 2 gives every ring its own high-impedance output. The startup bench keeps an ideal current source on ``ibias`` for it.
     - Part not built: the group's two-ring bench comes with the 2x2 group and its global bias DAC (pending rows group:tile and group:bias_dac).
   * - R15
     - The timing table already summed to 84 CPU-minutes against 80, and a start-up bench at 8 corners adds about 3 more.
     - medium
     - The chosen design settles in a few periods, so the settling counts of every bench are set again from the measured settling.
     - ``make timing`` (study/ring_osc/timing.py) on the extracted netlist, tabled in the ring_osc datasheet, and the CPU time of the whole ``signoff run`` given there.

Change review: sizing by censize ring
-------------------------------------

The change review of the sizing by ``censize ring`` (censize architecture, section "Sizing by censize ring", and its change review table) also covered the start-up rows under mismatch and the trim step as a magnitude. It raised five findings. Three concern the search of ``censize ring --trials``, whose tests and runs are named here.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - R16
     - The search checked the start-up at tt_27, ff_m25 and fs_m25 only, but the keeper's PMOS width trades ss_75 against ff_m25, so a narrow keeper would pass the search and fail 9.8 ps at ss_75. The wiring allowance covered only the phase nodes, and the search runs no mismatch.
     - high
     - The search checks the start-up at tt_27, ff_m25, fs_m25 and ss_75, its wiring allowance covers ``y`` and the mirror gate, and the keeper's devices keep at least today's gate areas.
     - tests/test_ring_search.py: a figure just past each bound is a violation, the start-up among them at each of tt_27, ff_m25, fs_m25 and ss_75 and a missing corner, and a keeper below either gate area (test_each_bound_just_past_is_a_violation). The wiring allowance puts the extraction's sums on ``d0``, ``d1``, ``d2``, ``y`` and ``ibias`` inside the trial's cell (test_allowance_sums_every_capacitor_on_a_net, test_wiring_goes_inside_the_cell), and the phase-node share brings the unrefined schematic to the calibration's frequency within 0.3% (test_phase_share_brings_the_schematic_to_the_calibration). The searches of the ring_osc design note (Refinement on ngspice) ran the startup bench at the four corners in every trial that met the other bounds. The startup_mc bench runs 20 samples on the extracted netlist of the written design in ``signoff run``, with the own rows startup_period_err_mc and startup_advance_mc. ``make startup-mismatch`` (study/ring_osc/startup.py mismatch) split the spread of the unrefined design between the keeper, the mirror and the core, and found 2 of 20 samples above 9.8 ps at ff_m25 and code 127, where no row asks for mismatch (ring_osc design note, Start-up under mismatch).
   * - R17
     - The trim DAC stayed fixed while the search moved the mirror that it is ratioed to, so a trial at 1:4 would have half the trim range it needs, and the range constraint used the model's need rather than the trial's own range.
     - high
     - Every trial builds its trim DAC from its own mirror, takes the half range from its own devices, scales the model's sigma_f by the last trim_mc ratio, and the three best trials run the trim bench at sf_75 and fs_m25 before layout.
     - tests/test_ring_search.py: the trim units of a trial are matched in a DC run at the trial's mirror length (test_matched_units_carry_their_shares, which also compares them with the committed units), sit on the grid at or above the layout's 0.3 um (test_trim_units_stay_on_the_grid_and_above_the_smallest_finger), and a half range just below 4 sigma_f / 0.73 or a sigma_f just above 2.0% is a violation. The three best feasible trials of the search run the trim bench at sf_75 and fs_m25 before one is written (ring_osc design note, Refinement on ngspice). trim and trim_mc run in ``signoff run`` on the written design.
   * - R18
     - The 38 uA budget was taken at tt_27 only, but at ss_m25 the ring needs 23% more bias for 1.00 GHz, so a group of five would draw 217 to 225 uA against 200 uA.
     - medium
     - The objective takes both currents at tt_27 and at the model's highest-current corner.
     - tests/test_ring_search.py: the objective takes the largest of the four currents in both orders, needs every one of them, and the area breaks a tie in both orders (test_objective_takes_the_largest_current, test_objective_needs_every_current, test_best_in_both_orders, test_area_breaks_a_tie_in_both_orders). The current with ``en`` low comes from an own operating point, which matches the startup bench's idd_off at tt_27 within 1% (test_idd_off_matches_the_startup_bench), and the current at ss_m25 from an own transient, which matches the power bench at tt_27 (test_idd_run_matches_the_power_bench). The group current table of the ring_osc design note (Group current) gives both cases at tt_27 and ss_m25 for the unrefined and the written design (study/ring_osc/group.py).
   * - R19
     - The planted trim fault took a unit from bit 5, which also makes a forward step of 9 LSB that the signed maximum already fails, so it could not show the repair of the step figure.
     - medium
     - ``trim.step_max_pct`` is the largest magnitude of a step, computed from the bench's windows by ``python -m censize.ring.trim steps``. The fault takes one unit from bit 6, whose only defect is a backward step of 7 LSB at 63 to 64.
     - tests/test_trim_steps.py on synthetic window lists: a backward step just past 0.25%, which a signed maximum passes in the same test, a forward one, steps just inside, unequal steps in both orders, and missing, dead or extra windows and bad logs, which fail. The fault trim_weak_bit (tests/faults/trim_weak_bit.patch) in the faults section of ``signoff run``, tabled in the ring_osc datasheet (Faults).
   * - R20
     - The new fault (about 12 CPU-minutes of trim at 8 corners), startup_mc (about 5), the prediction and a two-trial search push CI past 60 minutes on two cores.
     - medium
     - The CI budget was first raised to 75 minutes on two cores. It is now 60 minutes measured on 4 of the CI machine's 8 cores (``taskset -c 0-3``), because CI must end within 60 minutes and machines are shared (finding R24). The full trim sweep at tt_27 stays, because it is the one every-code check of row (4). pytest runs its tests over the cores (pytest-xdist), since every simulation test has its own folder and one ngspice thread. Every new bench and fault enters the timing table before it lands.
     - The timing table of the ring_osc datasheet (Simulation time) has startup_mc and the fault trim_weak_bit, with the CPU time of the whole ``signoff run`` and the time of ``bash .ci/run`` on a fresh clone under ``taskset -c 0-3``, before and after pytest ran over the cores. The gm/ID tables and ``make predict`` are timed beside it (1.9 and 3.7 CPU-minutes). The search does not run in CI: pytest runs a stand-in search of a few trials on tests/cases/search_case.py in about a second, and the own decks of a trial in about a minute (ring_osc datasheet, Simulation time).

The sizing model behind the search (censize.ring.model) is compared with second methods at one point each, and with schematic ngspice at every corner. The ring_osc design note tables the results (Sizing model).

.. list-table::
   :header-rows: 1

   * - figure
     - second method
     - test or run
   * - f = I_y / (3 C_n V_sw)
     - a hand calculation with known I_y, C_n and V_sw
     - tests/test_ring.py::test_charge_equation_against_a_hand_calculation
   * - mirror current into ``y``
     - a DC ngspice run of the mirror alone at three codes
     - tests/test_ring.py::test_mirror_current_against_a_dc_run
   * - sigma_f
     - the trim_mc spread of the last signoff run (1.36%), within a factor of 1.5 either way
     - tests/test_ring.py::test_sigma_f_against_the_last_trim_mc_run
   * - f at both ends of the bias range, the 1.00 GHz bias and the supply current there
     - ``signoff sim --schematic`` of tune and power at the 8 corners, within 15%
     - ``make predict`` and ``censize check`` in CI; misses stand on signoff/pending as ``censize:predict:FIGURE:CORNER``
   * - drain capacitance, threshold and Vdsat of the tables, which the model added
     - an AC run of the device, the extrapolation from the largest gm, and 2 ID / gm
     - tests/test_lut.py::test_ac_run_against_the_table and ::test_table_against_its_sweep
   * - supply current with ``en`` low (benches/ring_osc/idd_off.sp)
     - the startup bench's idd_off_ua on the unrefined schematic at tt_27 (52.29 uA), within 1%
     - tests/test_ring_search.py::test_idd_off_matches_the_startup_bench
   * - 1.00 GHz bias and supply current of a trial (benches/ring_osc/idd_run.sp)
     - the power bench on the unrefined schematic at tt_27 (16.958 and 62.328 uA), within 1%
     - tests/test_ring_search.py::test_idd_run_matches_the_power_bench
   * - running V(y) of a trial (idd_run.sp)
     - the tune bench's vy_mean_v on the unrefined schematic at ss_m25 at the top of the range (0.881 V at 34 uA), within 3 mV
     - tests/test_ring_search.py::test_idd_run_v_y_matches_the_tune_bench
   * - share of the summed wiring on the phase nodes
     - a third run with the share, against the calibration's f_ref, within 0.3%
     - tests/test_ring_search.py::test_phase_share_brings_the_schematic_to_the_calibration
   * - wiring sums and gate area
     - hand sums of a short netlist
     - tests/test_ring_search.py::test_allowance_sums_every_capacitor_on_a_net and ::test_gate_area

Change review: the LDO, the package by block and the group
----------------------------------------------------------

The change review of the LDO, the package with one subpackage per block and the 2x2 group (censize architecture, sections "LDO", "censize", "Repository" and "Phase 2", and its change review table) raised five findings. Four concern parts that are not built yet, and each names the part and its pending row.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - R21
     - The group's budget of 38 uA a ring was taken at tt_27, but the group's current rows hold at every corner. At ss_m25 five rings and the DAC draw about 218 uA against 200 uA, and the 50 pF of MOS decoupling leaks about 1.35 uA at ff_75, which no budget held.
     - high
     - A running ring's budget is 37 uA at ss_m25 with the fast rings at 1.02 GHz, the decoupling's leakage is in the budget, and the ring's next sizing takes the current at ss_m25 as a constraint.
     - Part not built: group_power at every corner comes with the group tile, and the constraint with the ring's load-neutral version (pending rows group:tile, group:decap and group:load_neutral_ring).
   * - R22
     - Three fast rings that enable together step the domain's load by three times a ring's running less waiting current (12.16 uA today), 17 mV on 50 pF before the LDO answers. In the plan's schematic run at tt_27 such a dip moved a running ring's edges by 43 ps after 10 periods and 118 ps after 51, against 9.8 ps.
     - high
     - The group is load-neutral: a waiting ring draws its running current within 0.5 uA at every corner (own row group_power.idd_step_ua).
     - Part not built: group_power.idd_step_ua and group_burst at tt_27, ss_m25 and ff_m25 come with the ring's load-neutral version and the tile (pending rows group:load_neutral_ring and group:tile).
   * - R23
     - With today's keeper two rings on one joined ``ibias`` node moved a running ring's edges by only 1.4 ps over 51 periods, so group_burst would not catch a joined DAC output on its own merit.
     - medium
     - The join is planted in the layout generator only, with separate outputs in the schematic, so LVS must fail.
     - Part not built: the fault dac_outputs_joined (lvs) comes with the bias DAC (pending rows group:bias_dac and fault:dac_outputs_joined).
   * - R24
     - The group's benches as first planned cost about 100 CPU-minutes against the 27 left, and the budget of 75 minutes on two cores exceeded the requirement that CI ends within 60 minutes.
     - high
     - CI must end within 60 minutes, measured on 4 of the CI machine's 8 cores. The group's transient rows run at tt_27, ss_m25 and ff_m25 from the LDO's operating point, and the group's share is at most 25 CPU-minutes.
     - ``bash .ci/run`` on a fresh clone under ``taskset -c 0-3``, timed in each closing note and in the ring_osc datasheet (Simulation time), with the timing table there. The group's benches enter that table before the tile lands.
   * - R25
     - trim_mc holds ``ibias`` ideal, so each fast ring's own DAC copy never enters the 4 sigma check, and a Vernier Monte Carlo of 20 samples passes even at 3.0 sigma.
     - medium
     - group_trim_mc replaces the group's Vernier Monte Carlo: trim_mc with ``ibias`` from ``bias_dac``, rings and DAC in mismatch, 40 fixed seeds, the limit of row (4).
     - Part not built: group_trim_mc comes with the bias DAC and the tile (pending rows group:bias_dac and group:tile).

Faults found after landing
--------------------------

A fault found in a landed block is listed with its test or run in the same way.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - L1
     - The trim's carry 7 to 8 read 0.2534% at fs_m25, 0.90 GHz bias, unmeasured by the trim bench.
     - low
     - Stack widths balanced over the corners.
     - Own row trim_step_band (trim_band bench), 0.2194% at fs_m25.
