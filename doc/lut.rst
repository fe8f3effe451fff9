lut
===

``censize lut`` writes the gm/ID table of one kit device at one corner and temperature. The sizing commands read these tables instead of running ngspice for every trial size. Each table is a set of DC sweeps of a single device of W = 1 um and one finger, with source and bulk tied, run by ngspice through spicelib in its own run folder with one thread. The sweeps run at a relative tolerance of 1e-6, because at ngspice's default of 1e-3 a swept current lay 0.1% below the operating point's, which moved the drain of the common-source cross-check by 4 mV.

.. code-block:: text

   .venv/bin/censize lut --device sg13_lv_nmos --corner mos_tt [--temp 27] [--out build/lut] [--keep-runs]
   .venv/bin/censize lut --device sg13_lv_nmos --corner mos_tt [--temp 27] --gm-id 15 --length 0.5 --vds 0.6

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
   * - --keep-runs
     - keeps the run folder of the sweeps after the table is written
   * - --gm-id, --length, --vds
     - reads the built table at one point instead of building it (see Queries): gm/ID in 1/V, L in um and VDS in V

The table is written to ``build/lut/DEVICE_CORNER_TEMP.npz``, with a negative temperature written as m25 for -25 C, so that tables of one corner at two temperatures never overwrite each other. The command prints a line for every length it has swept and the table's path at the end. Before it overwrites a table it names the table's file with the command and date stored in it. An unknown device, corner or kit (``--kit nokit``), a temperature outside the range or one that does not parse, a failed ngspice run and a sweep file that does not parse each give one line beginning with ``censize:`` and exit code 2. The line of an unknown device lists the four devices. Tables are built in CI and never committed.

Each length is swept in the run folder ``build/lut/run/DEVICE_CORNER_TEMP/``, which holds the deck, the ngspice output and the sweep file of every length, about 28 MB for an lv table. The folder is removed once the table is written, unless ``--keep-runs`` is given. A run that fails keeps its folder, so that its logs can be read.

``make luts`` runs ``python -m censize.ring.predict --tables --jobs N`` and builds those of the 16 tables of sg13_lv_nmos and sg13_lv_pmos at the specification's eight corners that are missing. It prints how many tables it builds and with how many jobs, or that all 16 are there, and then a line such as ``table 3 of 16: build/lut/sg13_lv_pmos_mos_ff_m25.npz`` as each table is written. A table that runs longer than 60 s also prints its lengths as they finish. On two cores the 16 tables take 83 s with two jobs.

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

Each file also holds the device, corner, temperature (temp, C), kit and width (w_um) of the sweeps, and three fields of metadata.

.. list-table::
   :header-rows: 1

   * - key
     - contents
   * - units
     - pairs of key and unit for every stored quantity and axis, as in the table above (l_um, w_um in um, vds, vgs in V, temp in C)
   * - command
     - the command that made the table, for example ``censize lut --device sg13_lv_nmos --corner mos_tt --temp 27`` or ``python -m censize.ring.predict --tables --jobs 8``
   * - made
     - the date and time the table was written, UTC in ISO 8601 (``2026-12-21T05:16:49Z``)

``censize.lut.Table`` reads a file and exposes these as ``table.units`` (a dict), ``table.command`` and ``table.made``. A table written before the metadata was stored loads with all three set to None, because its quantities are in the units above. A file that holds only part of the metadata, metadata that is not text, a date that is not ISO 8601 or a unit other than the one above is refused with one line. ``censize.lut.made_by(path)`` gives the command and date of a table file, and None where there is no file, no table or no command in it.

Queries
-------

``Table.at(name, l_um, vds, vgs)`` interpolates linearly between the table's points in L, VDS and VGS. It returns a float for a single point and an array where any of the three is an array. ``Table.by_gm_id(gm_id, l_um, vds)`` gives VGS, ID/W, fT and gm/gds at a gm/ID on the falling branch above the last peak of gm/ID against VGS, because the model's weak-inversion plateau has small steps that would otherwise give two answers. A length or VDS outside the table, a gm/ID the branch does not reach and a missing table are errors. The missing table's error names the ``censize lut`` command that makes it.

``censize lut`` with ``--gm-id``, ``--length`` and ``--vds`` reads a built table through ``censize.lut.query(table, gm_id, l_um, vds)`` and prints the four figures that ``censize.lut.query_lines`` formats. On the tt_27 table of sg13_lv_nmos built by ``make luts``, ``censize lut --device sg13_lv_nmos --corner mos_tt --gm-id 15 --length 0.5 --vds 0.6`` printed:

.. code-block:: text

   build/lut/sg13_lv_nmos_mos_tt_27.npz: sg13_lv_nmos at gm/ID 15 /V, L 0.5 um, VDS 0.6 V
   VGS     0.360 V
   ID/W    3.095 uA/um
   fT      2.04 GHz
   gm/gds  27.14 V/V

A gm/ID, length or VDS that is not a positive number or lies outside the table, and a gm/ID that the table reaches only below the current floor, each give one line beginning with ``censize:`` and exit code 2.

Current floor
-------------

At the smallest currents the model's operating-point gm turns negative or strays far from the slope of its own ID sweep. gm, gds, gm/ID, fT and gm/gds are therefore refused at every table point whose ID/W lies below 1e-11 A/um (10 pA/um). A query of one of them is refused where any table point that the interpolation gives weight to lies below the floor, with one line that names the quantity, the point and the floor. ``Table.curve`` gives NaN at such points, and ``Table.by_gm_id`` searches only the part of the sweep above them. ID, ID/W, the capacitances, Vdsat and Vth are answered at every point, because the ring's sizing model reads the off current and the gate charge at VGS = 0, down to 4e-15 A/um at ss_m25. The model reads gm/ID only at the mirror's bias, 1.6e-7 A/um or more, so its figures are the same as before the floor.

The floor was chosen on the 16 lv tables of ``make luts`` and on 16 hv tables of sg13_hv_nmos and sg13_hv_pmos built at the same eight corners with ``censize lut --out HV``, where HV is a folder outside build/lut. At every inner VGS of every sweep, gm was compared with the central difference of ID over the two neighbouring points. The table below was printed by ``.venv/bin/python study/lut_floor.py build/lut/*.npz HV/*.npz`` on 2026-12-21.

.. list-table::
   :header-rows: 1

   * - devices
     - points of negative gm/ID
     - largest ID/W where gm is negative or off the slope by more than 30% (A/um)
     - largest gap of gm from the slope at or above 1e-11 A/um
   * - sg13_lv_nmos, sg13_lv_pmos
     - 906
     - 3.96e-12 (sg13_lv_pmos, mos_ff, -25 C)
     - 10.2% (sg13_lv_pmos, mos_fs, 75 C)
   * - sg13_hv_nmos, sg13_hv_pmos
     - 3819
     - 2.26e-12 (sg13_hv_pmos, mos_sf, 75 C)
     - 16.0% (sg13_hv_nmos, mos_ff, -25 C)

Every wrong point lies below 4e-12 A/um, so the floor stands a factor of 2.5 above the highest of them. Above the floor the hv gap is of the size that the central difference itself makes on an exponential current over the grid's 25 mV step. With the slope factor of sg13_hv_nmos at 1 nA/um, L = 1 um and VDS = 0.6 V (n = 1.34 at mos_tt and 27 C and 1.30 at mos_ff and -25 C, from ``censize.lut.weak_inversion``) that is 9% and 14%, and the hv gap stays at 12.6% or less from 1e-10 A/um upwards. The lv gap stays below 2.6% from 1e-10 A/um upwards and reaches 10.2% only in the decade above the floor, at 1.1e-11 A/um and VGS = 0.01 V (L = 5 um, VDS = 1.4 V). The sg13_hv_pmos table at mos_tt and 27 C holds 160 points of negative gm/ID, all at VGS of 0.1 V or less and below 2e-13 A/um, and the floor removes 7994 of its 87780 points.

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
