.. ------------------------------------------------------------------------------
.. runtime.rst    simulation cost of the whole-filter benches
.. ------------------------------------------------------------------------------

=========================
tapir-ladder run-time record
=========================

1. Cost of one clock period
===========================

The whole filter holds about 600 sg13_hv transistors and 920 cap_cmim units.
ngspice evaluates every transistor at every Newton iteration, whether it
switches or not, and device evaluation takes over 80% of the run time. The
cost of a clock period is therefore set by the number of time points a
period and the iterations at each point. The table below gives the measured
cost on one core of this machine (8 cores), each from ngspice's own
statistics (``rusage all``) over a slice after the supply ramp.

.. list-table::
   :header-rows: 1

   * - Run
     - Time points a period
     - Seconds a period
   * - clkgen alone, 0.4 pF on each output
     - 650
     - 1.3
   * - whole filter, trapezoidal, 5 ns step limit, SPARSE
     - 650 (30% more rejected)
     - 9 to 13
   * - whole filter, trapezoidal, 20 ns step limit, KLU
     - 500 (40% more rejected)
     - 10
   * - whole filter with clkgen replaced by ideal phases (experiment only)
     - 350
     - 6.5

The plan assumed 1.2 to 1.5 s a period. The clock generator's slow delay lines
cost a factor of 2.7, and the remaining switching events at each phase edge
still leave about 350 points a period.

2. Windows
==========

The slowest pole's time constant is 21 periods. The windows below are what
each bench needs.

.. list-table::
   :header-rows: 1

   * - Bench
     - Periods a run
     - Reason
   * - response
     - 182
     - 6 in reset, 15 of baseline, 160 after the step (within 0.01 dB and
       0.01% of a 250-period record on the ideal ladder)
   * - sfdr
     - 247
     - 6 in reset, 140 to settle (start-up transient under -80 dBc on the
       ideal ladder), 100 recorded
   * - offset
     - 115
     - 100 to settle after reset (under 1% of the final offset left)
   * - selftest
     - 48
     - four 12-period blocks
   * - startup
     - 60
     - 10 us supply ramp and 50 us limit
   * - idd
     - 20
     - 10 periods averaged after 10 of reset and settling

3. CI total
===========

RUNTIME_TOTAL
