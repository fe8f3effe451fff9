vernier
=======

``censize vernier`` works out the figures of a Vernier time-to-digital converter with two ring oscillators from their frequencies and the length of the coarse counter. The slow ring is started by the start signal and clocks the coarse counter. The fast ring is started by the stop signal, gains T_slow - T_fast on the slow ring every period, and is counted by the fine counter until an arbiter sees the two edges in phase. The command only computes. It reads no file and runs no simulation.

.. code-block:: text

   .venv/bin/censize vernier --f-slow HZ --f-fast HZ --coarse-bits BITS

.. list-table::
   :header-rows: 1

   * - option
     - unit
     - function
   * - --f-slow
     - Hz
     - frequency of the slow ring, which also clocks the coarse counter
   * - --f-fast
     - Hz
     - frequency of the fast ring, above f_slow
   * - --coarse-bits
     - bits
     - length of the coarse counter, a whole number from 1 to 32

Equations
---------

The resolution is the difference of the two periods, equation (1) of "Time of arrival measurement using ring oscillator-based Vernier time-to-digital converter in 28 nm CMOS" (section Time interval measurement circuit).

.. math::

   T_{LSB} = T_{slow} - T_{fast}

The longest conversion is the time the fast ring needs to make up one whole slow period, equation (2) of the same section.

.. math::

   t_{c} \approx \frac{T_{slow}^2}{T_{LSB}}

The remaining figures follow the columns of Table 1 of "Design of Prototype Readout Integrated Circuit for Time-of-Arrival and Time-over-Threshold Measurement for Hybrid Pixel X-ray Detectors in 28 nm CMOS" (section ToA/ToT Measurement Parameters and Simulation Results). The fine counter has ceil(log2(T_slow / T_LSB)) bits, the range is 2^B T_slow for a coarse counter of B bits, and the ToT resolution is T_slow. The ratio T_slow / T_LSB is computed as f_fast / (f_fast - f_slow), because the periods can round a ratio of exactly 2^n above it and cost a bit (0.75 and 1.00 GHz give 2 bits, not 3).

Output
------

The command prints one line with its inputs and one row for each figure. T_LSB and the conversion time are rounded to 0.1 ps and 0.1 ns, the range to 0.01 us and the ToT resolution to 1 ps, which are the digits of the paper's Table 1. The project's oscillator pair runs at 1.00 and 1.02 GHz, the first row of that table, with a T_LSB of 19.6 ps.

.. code-block:: text

   $ .venv/bin/censize vernier --f-slow 1.0e9 --f-fast 1.02e9 --coarse-bits 13
   f_slow 1.000 GHz, f_fast 1.020 GHz, 13 coarse bits
   T_LSB            19.6 ps
   conversion time  51.0 ns
   fine counter        6 bits
   range            8.19 us
   ToT resolution   1000 ps

A bad input gives one line on stderr that begins with ``censize:`` and exit code 2. This covers f_fast at or below f_slow, a frequency that is zero, negative, infinite or not a number, a coarse counter outside 1 to 32 or not a whole number, and a missing option. A pair so close that the two periods are equal in floating point is rejected as well.

Table 1 of the prototype paper
------------------------------

The six rows of Table 1 were computed with a coarse counter of 13 bits by the commands below. Every figure equals the paper's at its printed digits.

.. code-block:: text

   .venv/bin/censize vernier --f-slow 1.0e9 --f-fast 1.02e9 --coarse-bits 13
   .venv/bin/censize vernier --f-slow 1.0e9 --f-fast 1.11e9 --coarse-bits 13
   .venv/bin/censize vernier --f-slow 2.0e9 --f-fast 2.10e9 --coarse-bits 13
   .venv/bin/censize vernier --f-slow 2.0e9 --f-fast 2.50e9 --coarse-bits 13
   .venv/bin/censize vernier --f-slow 3.0e9 --f-fast 4.30e9 --coarse-bits 13
   .venv/bin/censize vernier --f-slow 4.0e9 --f-fast 4.35e9 --coarse-bits 13

.. list-table::
   :header-rows: 1

   * - f_slow (GHz)
     - f_fast (GHz)
     - T_LSB (ps)
     - paper
     - conversion time (ns)
     - paper
     - fine counter (bits)
     - paper
     - range (us)
     - paper
     - ToT resolution (ps)
     - paper
   * - 1.00
     - 1.02
     - 19.6
     - 19.6
     - 51.0
     - 51.0
     - 6
     - 6
     - 8.19
     - 8.19
     - 1000
     - 1000
   * - 1.00
     - 1.11
     - 99.1
     - 99.1
     - 10.1
     - 10.1
     - 4
     - 4
     - 8.19
     - 8.19
     - 1000
     - 1000
   * - 2.00
     - 2.10
     - 23.8
     - 23.8
     - 10.5
     - 10.5
     - 5
     - 5
     - 4.10
     - 4.10
     - 500
     - 500
   * - 2.00
     - 2.50
     - 100.0
     - 100.0
     - 2.5
     - 2.5
     - 3
     - 3
     - 4.10
     - 4.10
     - 500
     - 500
   * - 3.00
     - 4.30
     - 100.8
     - 100.8
     - 1.1
     - 1.1
     - 2
     - 2
     - 2.73
     - 2.73
     - 333
     - 333
   * - 4.00
     - 4.35
     - 20.1
     - 20.1
     - 3.1
     - 3.1
     - 4
     - 4
     - 2.05
     - 2.05
     - 250
     - 250

tests/test_vernier.py reproduces every row from tests/fixtures/prototype_table1.tsv, a copy of Table 1 that tests/fixtures/prototype_table1.command cuts out of the paper's text. The fault vernier_swap in signoff/osc_domain.toml exchanges T_slow and T_fast in censize/vernier.py and runs those table tests as its own command, which must fail. In ``bash .ci/run`` on a fresh clone of 1e6778e (2026-12-20) signoff reported it caught: the command exited with 1 and printed 'failed', because every row then gives a negative T_LSB and is refused.

The 5 ps example
----------------

"Time of arrival measurement using ring oscillator-based Vernier time-to-digital converter in 28 nm CMOS" (section Time interval measurement circuit, in its part Ring oscillator circuit) gives about 5 ps with the slow ring at 5 GHz and the fast ring at 5.13 GHz, according to equation (1). The command gives 5.1 ps (5.07 ps before rounding).

.. code-block:: text

   $ .venv/bin/censize vernier --f-slow 5.0e9 --f-fast 5.13e9 --coarse-bits 13
   f_slow 5.000 GHz, f_fast 5.130 GHz, 13 coarse bits
   T_LSB             5.1 ps
   conversion time   7.9 ns
   fine counter        6 bits
   range            1.64 us
   ToT resolution    200 ps
