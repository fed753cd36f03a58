.. ------------------------------------------------------------------------------
.. crossings.rst    block benches at the supply and corner crossings
.. ------------------------------------------------------------------------------

======================
tapir-ladder crossings
======================

1. Crossings
============

The locked corners pair each process corner with one supply, one temperature
and one passive corner. The architecture (section 9, Crossings) and the design
review (section 2, R4) ask for the shortest bench of each block once, outside CI, at the
crossings that the ranges allow. The table below gives the eight crossings.
ss_cold is the locked corner itself, and the crossings configuration adds
the others. vddd is the core logic supply that drives the level shifters.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Name
     - MOS
     - vdd (V)
     - vddd (V)
     - Temperature (C)
     - Resistor and capacitor
   * - 1
     - ss_cold
     - ss
     - 2.7
     - 1.08
     - -40
     - wcs
   * - 2
     - ff_hot_low
     - ff
     - 2.7
     - 1.32
     - 125
     - bcs
   * - 3
     - ss_cold_high
     - ss
     - 3.6
     - 1.08
     - -40
     - wcs
   * - 4
     - ff_cold
     - ff
     - 3.6
     - 1.32
     - -40
     - bcs
   * - 5a
     - tt_bcs
     - tt
     - 3.3
     - 1.2
     - 27
     - bcs
   * - 5b
     - tt_wcs
     - tt
     - 3.3
     - 1.2
     - 27
     - wcs
   * - 5c
     - ss_hot_bcs
     - ss
     - 2.7
     - 1.08
     - 125
     - bcs
   * - 5d
     - ff_hot_wcs
     - ff
     - 3.6
     - 1.32
     - 125
     - wcs

Crossings 2 and 3 are the two supply pairings of R4. Crossings 5c and 5d are
ss_hot and ff_hot with their passive corners swapped.

2. Benches
==========

Every block bench of the project ran once at every crossing: lvlshift (clock
generator and level shifter timing), stress and bootsw_ron (the bootstrapped
switch), ota_ac (the OTA in the integrator) and testmux, together with the
stability bench, which takes the OTA and CMFB loops of all four integrators in
both phases. The command is ``make crossings``, which runs::

   signoff sim sweeps/tapir_ladder_crossings.toml lvlshift stress bootsw_ron
       ota_ac testmux stability --corner ss_cold,ff_hot_low,ss_cold_high,
       ff_cold,tt_bcs,tt_wcs,ss_hot_bcs,ff_hot_wcs -j 1

Every figure below comes from the schematic on transistors, from one run of
``make crossings``. No layout is drawn. The target ends with an error while
the bootstrap's margin misses, because signoff sim returns one for a missed
row. A block bench takes 20 to 40 s of one core and the stability bench
about 100 s with two ngspice processes, so the whole run takes about 30
minutes. The whole-filter benches are not part of it.

3. Block budgets
================

The table below gives the figure of every project row at every crossing
against its limit. The columns are the crossings of section 1.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - 1
     - 2
     - 3
     - 4
     - 5a
     - 5b
     - 5c
     - 5d
   * - clkgen non-overlap (ns)
     - 10 or more
     - 16.96
     - 26.42
     - 12.53
     - 11.30
     - 16.58
     - 16.58
     - 29.39
     - 19.69
   * - clkgen advance (ns)
     - 5 or more
     - 13.88
     - 21.14
     - 10.67
     - 9.37
     - 13.52
     - 13.52
     - 23.50
     - 15.87
   * - bootsw margin to vdd (mV)
     - 0 or more
     - -10.8 (missed)
     - -7.5 (missed)
     - -11.5 (missed)
     - -9.1 (missed)
     - -10.0 (missed)
     - -10.0 (missed)
     - -10.4 (missed)
     - -11.8 (missed)
   * - bootsw on-resistance (ohm)
     - 2000 or less
     - 395
     - 653
     - 333
     - 290
     - 426
     - 419
     - 778
     - 506
   * - bootsw flatness (%)
     - 5 or less
     - 3.37
     - 4.11
     - 2.17
     - 4.17
     - 3.06
     - 3.33
     - 3.12
     - 4.97
   * - OTA open-loop gain (dB)
     - 66 or more
     - 77.9
     - 77.5
     - 79.1
     - 79.0
     - 78.9
     - 78.9
     - 77.5
     - 79.2
   * - test mux leakage (nA)
     - 1 or less
     - 0.0000034
     - 0.040
     - 0.0000034
     - 0.00091
     - 0.000063
     - 0.000063
     - 0.027
     - 0.060
   * - OTA loop phase margin (deg)
     - 60 or more
     - 70.7
     - 71.7
     - 70.0
     - 69.4
     - 70.3
     - 71.3
     - 71.3
     - 72.2
   * - CMFB loop phase margin (deg)
     - 45 or more
     - 68.9
     - 69.5
     - 69.9
     - 70.2
     - 70.1
     - 69.5
     - 69.2
     - 69.6

Every bench ran to its end at every crossing, and no block stopped working.
The bootstrap's margin to vdd misses at every crossing, by 7.5 to 11.8 mV.
This is the clock feedthrough that already misses by 10.0 mV at tt. It is
largest at crossing 5d (ff, 125 C, 3.6 V, wcs) and smallest at crossing 2.
Every other row is met. The closest is the on-resistance flatness at crossing
5d, 4.97 % against 5 %. The least non-overlap and advance, 11.30 and 9.37 ns,
are at crossing 4 (ff, -40 C, 3.6 V).

4. Clock timing
===============

The table below gives the lvlshift bench's timing at every crossing. The
delays run from the middle of the vddd input to the middle of vdd at the
shifter's output, and the widths, non-overlap and advance are taken over all
eight phase lines in the third period.

.. list-table::
   :header-rows: 1

   * - Figure
     - 1
     - 2
     - 3
     - 4
     - 5a
     - 5b
     - 5c
     - 5d
   * - shifter rising delay (ns)
     - 2.603
     - 2.332
     - 2.269
     - 1.407
     - 2.058
     - 2.058
     - 3.296
     - 1.895
   * - shifter falling delay (ns)
     - 2.626
     - 1.727
     - 2.539
     - 1.402
     - 1.921
     - 1.921
     - 2.808
     - 1.543
   * - phi1 width (ns)
     - 488.07
     - 475.62
     - 492.19
     - 490.40
     - 485.87
     - 485.87
     - 474.35
     - 482.05
   * - phi2 width (ns)
     - 473.19
     - 465.04
     - 479.32
     - 484.37
     - 476.75
     - 476.75
     - 459.16
     - 473.71
   * - non-overlap (ns)
     - 16.96
     - 26.42
     - 12.53
     - 11.30
     - 16.58
     - 16.58
     - 29.39
     - 19.69
   * - advance (ns)
     - 13.88
     - 21.14
     - 10.67
     - 9.37
     - 13.52
     - 13.52
     - 23.50
     - 15.87
   * - complement skew (ns)
     - 2.51
     - 3.36
     - 1.80
     - 1.41
     - 2.21
     - 2.21
     - 3.95
     - 2.48
   * - phi1 edge, 10 to 90 % (ns)
     - 3.30
     - 3.74
     - 2.70
     - 1.84
     - 2.77
     - 2.77
     - 4.81
     - 2.92

At crossing 2 (vddd 1.32 V with vdd 2.7 V, ff, 125 C) the shifter delays are
2.332 ns rising and 1.727 ns falling, phi1 is 475.63 ns and phi2 465.04 ns
wide, the non-overlap is 26.42 ns and the advance 21.14 ns. At crossing 3
(vddd 1.08 V with vdd 3.6 V, ss, -40 C) the delays are 2.269 ns rising and
2.539 ns falling, phi1 is 492.19 ns and phi2 479.32 ns wide, the non-overlap
is 12.53 ns and the advance 10.67 ns. The shifter switches at both points.

The clock generator, the shifters and the test mux hold no resistor or
capacitor of the kit, so crossings 5a and 5b give the same timing.

The lvlshift bench runs every corner a second time with vdd at the other end
of its range against the same vddd. That is how CI holds crossing 3 at
ss_cold and crossing 2 at ff_hot. The table above gives each crossing's own
supply.

5. Further figures
==================

The benches print more figures than the rows judge. The table below gives
those that bear on the crossings.

.. list-table::
   :header-rows: 1

   * - Figure
     - 1
     - 2
     - 3
     - 4
     - 5a
     - 5b
     - 5c
     - 5d
   * - test mux settling (ns)
     - 32.2
     - 25.1
     - 19.8
     - 11.7
     - 19.1
     - 19.1
     - 38.4
     - 16.8
   * - test mux decode errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - test mux shifter delay (ns)
     - 2.53
     - 1.81
     - 2.35
     - 1.31
     - 1.85
     - 1.85
     - 2.83
     - 1.53
   * - OTA gain-bandwidth, transfer (MHz)
     - 8.61
     - 5.80
     - 8.65
     - 8.92
     - 7.37
     - 7.31
     - 5.71
     - 5.77
   * - OTA loop phase margin, ota_ac (deg)
     - 77.8
     - 78.2
     - 77.2
     - 76.7
     - 77.3
     - 78.1
     - 78.1
     - 78.7
   * - CMFB loop phase margin, ota_ac (deg)
     - 80.7
     - 81.0
     - 81.3
     - 81.3
     - 81.4
     - 81.1
     - 80.9
     - 81.1
   * - bootsw least on-resistance (ohm)
     - 382
     - 627
     - 326
     - 278
     - 413
     - 406
     - 754
     - 482


The test mux decodes every selection correctly at every crossing. With the
heaviest transfer load the OTA's unity-gain frequency lies between 5.71 MHz
(crossing 5c) and 8.92 MHz (crossing 4).
