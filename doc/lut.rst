lut
===

``censize lut`` writes the gm/ID table of one kit device at one corner and temperature. The sizing commands read these tables instead of running ngspice for every trial size. Each table is a set of DC sweeps of a single device of W = 1 um and one finger, with source and bulk tied, run by ngspice through spicelib in its own run folder with one thread. The sweeps run at a relative tolerance of 1e-6, because at ngspice's default of 1e-3 a swept current lay 0.1% below the operating point's, which moved the drain of the common-source cross-check by 4 mV.

.. code-block:: text

   .venv/bin/censize lut --device sg13_lv_nmos --corner mos_tt [--temp 27] [--out build/lut]

.. list-table::
   :header-rows: 1

   * - option
     - function
   * - --device
     - sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos or sg13_hv_pmos
   * - --corner
     - the kit's process corner: mos_tt, mos_ff, mos_ss, mos_sf or mos_fs
   * - --temp
     - temperature in C, -40 to 125, default 27
   * - --kit
     - ihp-sg13g2, the only kit censize knows
   * - --out
     - folder of the tables, default build/lut

The table is written to ``build/lut/DEVICE_CORNER_TEMP.npz``, with a negative temperature written as m25 for -25 C, so that tables of one corner at two temperatures never overwrite each other. The command prints a line for every length it has swept and the table's path at the end. An unknown device, corner or kit (``--kit nokit``), a temperature outside the range or one that does not parse, a failed ngspice run and a sweep file that does not parse each give one line beginning with ``censize:`` and exit code 2. Tables are built in CI and never committed.

Grids
-----

.. list-table::
   :header-rows: 1

   * - devices
     - L (um)
     - VGS (V)
     - VDS (V)
   * - sg13_lv_nmos, sg13_lv_pmos
     - 0.13, 0.15, 0.18, 0.2, 0.25, 0.3, 0.4, 0.5, 0.75, 1, 1.5, 2, 3, 5
     - 0 to 1.4 in 10 mV
     - 0.025 to 1.4 in 25 mV
   * - sg13_hv_nmos, sg13_hv_pmos
     - 0.45, 0.5, 0.6, 0.75, 1, 1.5, 2, 3, 5, 10
     - 0 to 3.3 in 25 mV
     - 0.05 to 3.3 in 50 mV

PMOS voltages and currents are stored as magnitudes. An sg13_hv_pmos sweep starts at 0.45 um like the NMOS, above the kit's smallest length of 0.4 um.

Contents
--------

Every quantity is an array over L, VDS and VGS, in that order.

.. list-table::
   :header-rows: 1

   * - key
     - unit
     - quantity
   * - id
     - A
     - drain terminal current (the source current of the drain's supply, so junction and gate leakage are included)
   * - gm, gds
     - S
     - transconductance and output conductance, the model's operating-point values
   * - cgg
     - F
     - gate capacitance, the model's intrinsic cgg plus the gate-source and gate-drain overlap capacitances
   * - cdd
     - F
     - drain capacitance, the model's intrinsic cdd plus the gate-drain overlap and the drain junction of one finger
   * - cjd
     - F
     - the drain junction alone, so that a user can scale it to a device of more fingers, whose shared drains are smaller
   * - vdsat, vth
     - V
     - the model's saturation voltage and threshold
   * - gm_id
     - 1/V
     - gm / ID
   * - ft
     - Hz
     - gm / (2 pi cgg)
   * - gain
     -
     - gm / gds
   * - id_w
     - A/um
     - ID / W

``censize.lut.Table`` reads a file and interpolates linearly between its points. ``Table.by_gm_id(gm_id, l_um, vds)`` gives VGS, ID/W, fT and gm/gds at a gm/ID on the falling branch above the last peak of gm/ID against VGS, because the model's weak-inversion plateau has small steps that would otherwise give two answers. A length or VDS outside the table, a gm/ID the branch does not reach and a missing table are errors. The missing table's error names the ``censize lut`` command that makes it.

Cross-checks
------------

Each quantity is compared at one point with a second run of the same device. The table below was printed by ``.venv/bin/python study/lut_checks.py`` on tables built at mos_tt and 27 C, with VDS = 0.6 V. The same comparisons run in pytest (tests/test_lut.py) with the tolerance given.

.. list-table::
   :header-rows: 1

   * - device
     - figure
     - L (um)
     - VGS (V)
     - table
     - second run
     - ratio
     - second run, tolerance
   * - sg13_lv_nmos
     - gm/ID (1/V)
     - 1
     - 0.051
     - 31.47
     - 31.45
     - 1.000
     - 1/(n U_T) with n = 1.229 from the ID sweep's slope over the decade around 1 nA/um, 5%
   * - sg13_lv_nmos
     - gm (uS)
     - 0.13
     - 0.600
     - 190.4
     - 190.5
     - 1.000
     - central difference of the ID sweep over 20 mV, 2%
   * - sg13_lv_nmos
     - fT (GHz)
     - 0.13
     - 0.700
     - 31.93
     - 35.92
     - 1.125
     - AC run, frequency where the current gain falls through 1, 15%
   * - sg13_lv_nmos
     - gm/gds
     - 0.5
     - 0.600
     - 23.86
     - 23.86
     - 1.000
     - AC run of a common-source stage on an ideal current load equal to the table's ID (VDS settles at 0.6000 V), 3%
   * - sg13_lv_nmos
     - cdd (fF)
     - 0.13
     - 0.600
     - 0.9497
     - 0.9614
     - 1.012
     - AC run, drain current at 1 MHz with gate, source and bulk held, 5%
   * - sg13_lv_nmos
     - vth (V)
     - 1
     - 0.590
     - 0.2548
     - 0.2912
     - 1.143
     - VGS - ID / gm - VDS / 2 at the largest gm of the sweep at VDS = 0.05 V, 20%
   * - sg13_lv_nmos
     - vdsat (V)
     - 0.13
     - 0.700
     - 0.2372
     - 0.2649
     - 1.117
     - 2 ID / gm, 15%
   * - sg13_lv_pmos
     - gm/ID (1/V)
     - 1
     - 0.195
     - 31.54
     - 31.51
     - 0.999
     - 1/(n U_T) with n = 1.227, 5%
   * - sg13_lv_pmos
     - gm (uS)
     - 0.13
     - 0.600
     - 117.7
     - 117.7
     - 1.000
     - central difference, 2%
   * - sg13_lv_pmos
     - fT (GHz)
     - 0.13
     - 0.700
     - 20.44
     - 22.81
     - 1.116
     - AC current gain, 15%
   * - sg13_lv_pmos
     - gm/gds
     - 0.5
     - 0.600
     - 73.66
     - 73.66
     - 1.000
     - AC common-source stage (VDS 0.6000 V), 3%
   * - sg13_lv_pmos
     - cdd (fF)
     - 0.13
     - 0.600
     - 0.7918
     - 0.7921
     - 1.000
     - AC drain current, 5%
   * - sg13_lv_pmos
     - vth (V)
     - 1
     - 0.620
     - 0.3517
     - 0.3636
     - 1.034
     - extrapolated threshold, 20%
   * - sg13_lv_pmos
     - vdsat (V)
     - 0.13
     - 0.700
     - 0.2719
     - 0.3040
     - 1.118
     - 2 ID / gm, 15%

The AC current gain falls through 1 about 12% above gm / (2 pi cgg), because the drain current also carries the current of the gate-drain capacitance, which at fT is about 40% of gm at L = 0.13 um. Leaving the overlap capacitances out of cgg would raise the table's fT by a factor of about 4 at this length, and that is what the 15% tolerance is there to catch. The extrapolated threshold reads above the model's, by 14% for the NMOS, because mobility degradation bends the ID curve below the largest gm. 2 ID / gm is the square-law value of Vdsat, which velocity saturation at 0.13 um lowers in the model by about 11%.

pytest also builds sg13_lv_nmos at mos_tt for 27 and 75 C and finds gm/ID at L = 1 um, VDS = 0.6 V and VGS = 0.3 V more than 5% higher at 27 C, and it builds sg13_hv_nmos at mos_ss and -25 C to run the high-voltage grid.
