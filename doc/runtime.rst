.. ------------------------------------------------------------------------------
.. runtime.rst    simulation cost of the whole-filter benches
.. ------------------------------------------------------------------------------

============================
tapir-ladder run-time record
============================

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
   * - whole filter, gear with trtol=1, 5 ns step limit, KLU (the decks now)
     - not counted
     - 18 (the 142-period response at tt took 43 min of one core)

The plan assumed 1.2 to 1.5 s a period. The first clock generator's slow
delay lines cost a factor of 2.7; the present one costs 512 time points a
period alone, against 700 before. The settings that keep the whole filter
running longest (section 3 of the failure record) are the most expensive.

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
     - 142
     - 6 in reset, 15 of baseline, 120 after the step (within 0.01 dB, 0.1%
       and 0.2 dB of a 250-period record on the ideal ladder)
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

At 20 to 25 s a period the benches above need about 13 core-hours at their
corners and samples (response 9 runs, sfdr 7, offset 5, selftest 7,
startup 4, idd 1), against the 200 core-minutes that a 2-core machine can
give in 120 minutes. CI therefore bounds each whole-filter run by its
bench's minutes (response 20, idd, startup and selftest 10), and a run that
reaches them counts as failed and stands in signoff/pending. sfdr, offset and
the typical corner's full response run outside CI (make sfdr, make offset,
make response), and their figures are recorded in the README. The budget row
stands in signoff/pending as unmet. The last CI run on this 8-core machine took
41 minutes in the spec check and about 45 minutes in all.
