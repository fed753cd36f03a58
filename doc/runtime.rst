.. ------------------------------------------------------------------------------
.. runtime.rst    simulation cost of the whole-filter benches
.. ------------------------------------------------------------------------------

============================
tapir-ladder run-time record
============================

1. Cost of one clock period
===========================

The whole filter holds 551 sg13_hv transistors and about 900 cap_cmim units.
ngspice evaluates every transistor at every Newton iteration, whether it
switches or not, so the cost of a clock period is its Newton iterations.
Almost all of them fall in the 40 ns after each clock edge, where the clock
generator's delay line and the phase edges switch; the rest of a period runs
at the 20 ns step limit.

The table below gives iterations a period over 4 to 12 us of the response
deck at tt, from ngspice's own statistics. The first five rows were measured
in an earlier session on a machine with every core busy (3.7 to 5 ms an
iteration), the last on a faster machine with it otherwise idle (2.3 ms an
iteration), called the earlier machine below; iterations compare across
rows and seconds do not.

.. list-table::
   :header-rows: 1

   * - Circuit and setting
     - Iterations a period
     - Seconds a period
   * - first release: gear, trtol 1, reltol 1e-4, 5 ns
     - 4,900
     - 19.6
   * - new clkgen, gear, trtol 3, reltol 1e-3, 20 ns
     - 2,553
     - 10.8
   * - new clkgen, gear, reltol 1e-3, 20 ns
     - 2,137
     - 10.0
   * - new clkgen, gear, reltol 2e-3, 20 ns
     - 1,321 to 1,431
     - 5.3 to 6.4
   * - ideal phases (an experiment), gear, trtol 3, reltol 1e-3, 20 ns
     - 1,342
     - 6.5
   * - present circuit, gear, trtol 3, reltol 2e-3, 20 ns (the decks now)
     - 1,780
     - 4.06

The clock generator alone, with its phase loads, needs about 1,000
iterations a period, so it sets more than half the cost of the whole filter.

The specification's budget is 5 s of one core a period at tt, measured on
the response deck cut to 12 us (``signoff sim signoff/tapir_ladder.toml
response --corner tt --samples 0 --at tstop=12u``, the machine otherwise
idle). The table below gives that run with the two power-up combs of
supplies.inc (doc/failures.rst, section 3.3). The first row was measured on
the machine of the earlier rows above; the other two were measured on this
record's machine, one after the other, which is markedly slower for the same
iterations.

.. list-table::
   :header-rows: 1

   * - Power-up comb and machine
     - Iterations
     - Seconds
     - Seconds a period
   * - every 2 ns, earlier machine
     - 25,205
     - 60.5
     - 5.04
   * - every 2 ns, this machine
     - 25,205
     - 97.8
     - 8.15
   * - every 8 ns (the decks now), this machine
     - 20,270
     - 85.6
     - 7.13

On the earlier machine the first 4 us, with the supply ramp, its comb and
the reset, took 28.0 s, and 4 to 12 us took 32.5 s, 4.06 s a period. The
8 ns comb takes 4,935 iterations out of the run, a fifth; at the earlier
machine's 2.40 ms an iteration that would be 48.7 s, 4.06 s a period, but
this is an estimate, not a measurement. Measured on one machine, the budget
is missed: by 1% on the earlier machine with the old comb, and by 43% on
this one with the new comb. runtime_budget stays pending with these figures.
trtol 3 costs about 40% over reltol 2e-3 alone (3.3 to 4.7 s a period in the
CI before it, 5.0 to 6.9 s in the CI after it, both with every core busy),
and it is what made every run end (doc/failures.rst, section 3.3).

2. Records
==========

The slowest pole's time constant is 21 periods. The records below are what
each bench needs. Each record that is shorter than that pole needs is read by
a method shown against a long record at tt (section 3).

.. list-table::
   :header-rows: 1

   * - Bench
     - Periods a run
     - Record
   * - response
     - 61
     - reset until 5 us, 12 periods before the step, 41 after it; the
       difference equation is identified by an output-error fit
   * - sfdr
     - 166
     - the tone from reset release with a 50-period preamble that starts it
       on the rounded ladder's settled orbit (tools/preamble.py), one tone
       period (100 samples) from period 65, read by a plain DFT
   * - offset
     - 58
     - reset until 5 us, 50 periods sampled in phi2; the final value of a
       least-squares fit through the poles of the rounded ladder
   * - selftest
     - 92
     - the sequencer's four 22-period blocks after its start at 4 us, and
       the block runs of the model (four single integrators of 21 periods
       with bench phases, and one .ac)
   * - model
     - 61
     - the response bench's record, and the same block runs
   * - modelfit
     - none
     - the same block runs alone
   * - startup
     - 30
     - 10 us supply ramp; a record that ends unsettled fails the run
   * - idd
     - 20
     - 10 periods averaged after 10 of reset and settling

3. Records shown against long ones
==================================

Each short record was run again at tt with the present circuit and setting,
long enough for the long method, through sweeps/tapir_ladder_long.toml
(``make response-long`` and ``make offset-long``), and both figures are
printed from the same run. The table below compares them; all figures are
from the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Short record, CI method
     - Long record, long method
   * - gain at 1 kHz
     - -0.0478 dB (41 periods, identified)
     - -0.0486 dB (128 periods, differenced step)
   * - f3db
     - 20.0825 kHz
     - 20.0920 kHz
   * - attenuation at 100 kHz
     - 53.98 dB
     - 54.19 dB
   * - offset, tt sample 1
     - -4.352 mV (50 periods, fit through the ladder's poles)
     - -4.381 mV (mean of periods 105 to 114)
   * - offset, tt sample 2
     - -0.118 mV
     - -0.109 mV

The short figures agree with the long ones within 0.001 dB, 0.05% and
0.21 dB for the response, and within 0.03 mV for the offset. The largest
difference, 0.21 dB at 100 kHz, where the output is 54 dB down, is small
against the 9 dB by which that figure clears its limit.

The differenced step holds only where the offset has settled before the
step. Under mismatch it has not, and the long method reads the attenuation
at 100 kHz several dB low (doc/failures.rst, section 3.7). The table below
gives the worst of the five ff_hot samples (53.97 to 54.00 dB by the CI
method) and the next, each read three ways: the CI method and the long
method from one 142 us response run (``signoff sim
sweeps/tapir_ladder_long.toml response --corner ff_hot --samples 2 --at
tstop=142u``), and a 100 kHz tone at 1.6 Vppd read from one settled period
of 100 samples after 145 periods (``make tone-100k``, the gain against the
input rather than the DC gain, which differs by 0.04 dB). All figures are
from the schematic.

.. list-table::
   :header-rows: 1

   * - ff_hot run
     - Identified step (CI method)
     - Differenced step, 142 us
     - 100 kHz tone
   * - no mismatch
     - 53.98 dB
     - 54.19 dB
     - not run
   * - sample 1
     - 53.97 dB
     - 48.42 dB
     - 54.01 dB
   * - sample 2
     - 53.99 dB
     - 51.85 dB
     - 54.02 dB

The identified response agrees with the tone within 0.04 dB under both
samples, so the CI method stands under mismatch and the long method is used
without it only.

Fitting the start-up modes out of a short SFDR record failed on the ideal
ladder with 1 uV of noise (doc/failures.rst, section 3.5). The sfdr deck
shortens its record in another way: it removes most of the ringing before
the record starts. A tone switched on at reset release leaves the filter's
modes ringing with about its own amplitude; on the rounded ladder, the
ringing left in one tone period from 60 periods after the start is 45 dB
below the tone. The deck adds to the tone's first 50 input samples the
smallest correction, under 12% of the amplitude, that takes the rounded
ladder's state to the settled tone's (tools/preamble.py, which writes
benches/sfdr_preamble.inc; ``make caps`` checks that the committed file is
its output). On the ladder's equations the ringing from period 65 is then
180 dB below the tone; with every charge ratio 1% off it is 72 dB below, and
10 mV of output offset settling from reset leaves a spur 80 dB below (the
preamble's tests hold these figures).

The plain start's record, from period 145, was not settled either. One tone
period was read at several starts from runs of 206 us with the preamble
(``signoff sim signoff/tapir_ladder.toml sfdr --corner tt --at
tstop=206u``, the same at ss_hot and ss_cold, integ1 extracted). Those runs
held each sample with PWL ramps in place of the deck's tanh steps, which
give the same samples within 1e-6 of a step (doc/failures.rst, section
3.8). The table below gives the SFDR and its largest spur for each start.

.. list-table::
   :header-rows: 1

   * - Run
     - From period 65 (dBc)
     - From period 85 (dBc)
     - From period 105 (dBc)
   * - tt
     - 94.7, harmonic 3
     - 97.2, harmonic 3
     - 97.3, harmonic 3
   * - ss_hot
     - 104.4, harmonic 4
     - 101.5, harmonic 3
     - 101.4, harmonic 3
   * - ss_cold
     - 88.6, harmonic 3
     - 88.7, harmonic 3
     - 88.3, harmonic 3
   * - tt sample 1
     - 81.4, harmonic 2
     - 90.6, harmonic 2
     - 103.0, harmonic 2
   * - tt sample 2
     - 80.8, harmonic 2
     - 91.2, harmonic 2
     - 97.0, harmonic 3
   * - tt sample 3
     - 80.5, harmonic 2
     - 91.1, harmonic 2
     - 97.7, harmonic 3

Without mismatch the record from period 65 reads within 2.6 dB of the
settled figure, and ss_cold's third harmonic, 88 dBc, is the filter's own.
Under mismatch the record from period 65 reads 80 to 81 dBc at the second
harmonic bin and rises by about 10 dB every 20 periods: it is what is left of
the settling from reset, where the mismatch moves the filter off the rounded
ladder and adds an output offset, and not the distortion, which reads 97 to
103 dBc from period 105. The deck reads from period 65, so its figures are
lower bounds of the SFDR that clear the 64 dBc limit by more than 16 dB; the
plain start's record read 81.3 to 83.0 dBc from period 145, and the preamble
takes 80 periods off each of the seven runs.

The sfdr deck's tolerances were checked by the two runs of the design
review's R8, both at tt on the schematic with the present circuit and the
8 ns power-up comb, and compared with the last CI's run at the same corner
(section 4) in the table below.

.. list-table::
   :header-rows: 1

   * - Run
     - Setting
     - SFDR
   * - CI, tone at 1.6 Vppd
     - reltol 2e-3, trtol 3 (the decks)
     - 81.90 dBc
   * - numerical floor, tone at -30 dBFS (``--at vpk=0.012649``)
     - reltol 2e-3, trtol 3
     - 79.76 dBc
   * - half tolerance, tone at 1.6 Vppd
     - reltol 1e-3, trtol 3 (a copy of the harness)
     - 81.93 dBc

At -30 dBFS the largest spur is 109.8 dB below the full-scale tone, so the
solver's own error floor lies 46 dB under the 64 dBc that the limit allows
at full scale. Halving the tolerance moves the figure by 0.03 dB. The deck
therefore keeps the setting that every whole-filter deck shares. The same
runs with the 2 ns comb gave 80.61 dBc and 82.11 against 81.98 dBc.

4. CI table
===========

The last CI (commit cd46fee) ran every whole-filter deck at its corners and
locked samples with the setting of benches/solver.inc and with integ1
extracted from its layout, on 8 cores of this record's machine. Every run
ended except the selftest deck under tt sample 1, which stopped at 1.094 us
as the test-enable shifter flipped during power-up (doc/failures.rst,
section 3.3). After the deck's fix that deck ran at the four corners and
the three samples with 20 and 40 ns limits. The table below lists each CI
run, the clock periods it simulated and its seconds of one core (ngspice's
elapsed time; for selftest and startup, whose decks print no statistics,
the time between the deck's and the log's last writes). Every core was
busy, so a period costs more here than in section 1.

.. list-table::
   :header-rows: 1

   * - Bench
     - Run
     - Periods
     - Seconds
     - Seconds a period
   * - response
     - ff_hot
     - 61
     - 435
     - 7.13
   * - response
     - ss_cold
     - 61
     - 443
     - 7.26
   * - response
     - ss_hot
     - 61
     - 423
     - 6.93
   * - response
     - tt
     - 61
     - 437
     - 7.16
   * - response
     - tt_sample_1
     - 61
     - 441
     - 7.23
   * - response
     - tt_sample_2
     - 61
     - 449
     - 7.35
   * - response
     - tt_sample_3
     - 61
     - 443
     - 7.25
   * - response
     - tt_sample_4
     - 61
     - 453
     - 7.43
   * - response
     - tt_sample_5
     - 61
     - 395
     - 6.47
   * - sfdr
     - ff_hot
     - 246
     - 1,632
     - 6.63
   * - sfdr
     - ss_cold
     - 246
     - 1,702
     - 6.92
   * - sfdr
     - ss_hot
     - 246
     - 1,581
     - 6.43
   * - sfdr
     - tt
     - 246
     - 1,696
     - 6.90
   * - sfdr
     - tt_sample_1
     - 246
     - 1,661
     - 6.75
   * - sfdr
     - tt_sample_2
     - 246
     - 1,714
     - 6.97
   * - sfdr
     - tt_sample_3
     - 246
     - 1,710
     - 6.95
   * - offset
     - tt_sample_1
     - 58
     - 403
     - 6.94
   * - offset
     - tt_sample_2
     - 58
     - 385
     - 6.64
   * - offset
     - tt_sample_3
     - 58
     - 377
     - 6.50
   * - offset
     - tt_sample_4
     - 58
     - 380
     - 6.55
   * - offset
     - tt_sample_5
     - 58
     - 323
     - 5.57
   * - selftest
     - ff_hot
     - 48
     - 349
     - 7.26
   * - selftest
     - ss_cold
     - 48
     - 329
     - 6.85
   * - selftest
     - ss_hot
     - 48
     - 271
     - 5.64
   * - selftest
     - tt
     - 48
     - 277
     - 5.77
   * - selftest
     - tt_sample_1
     - 48
     - stopped at 1.094 us
     -
   * - selftest
     - tt_sample_2
     - 48
     - 251
     - 5.23
   * - selftest
     - tt_sample_3
     - 48
     - 249
     - 5.19
   * - startup
     - ff_hot
     - 60
     - 423
     - 7.05
   * - startup
     - ss_cold
     - 60
     - 447
     - 7.45
   * - startup
     - ss_hot
     - 60
     - 419
     - 6.98
   * - startup
     - tt
     - 60
     - 442
     - 7.37
   * - idd
     - tt
     - 20
     - 155
     - 7.74

The whole-filter runs took 21,108 s, 352 core-minutes, against the 200
aimed at, with the stopped run at 14 s; sfdr alone is 195 of them. The CI
before, with integ1 as a schematic, took 353 core-minutes for the same runs,
so the extracted integ1 costs no measurable time. The whole CI took 51
minutes on 8 cores, within the 90 allowed. runtime_budget stays in
signoff/pending with these figures.

The sequencer-driven self-test (92 periods and its block runs, in place of
48 periods) and the model bench (the response deck's 61 periods and the same
block runs at each corner, and again under the integ3 fault) came in after
that CI. In the release run of commit 3077680 their runs without the fault
took 237 core-minutes, read from the times of the files in their run
folders: 116 for the self-test at the four corners, 34 for its three
mismatch samples and 87 for the model bench. The whole release run of
signoff/tapir_ladder.toml took 90 minutes on 8 cores, as long as the 90
minutes allowed for the whole CI before the CI's tests and integ1's run are
added. Their runs are not yet in the table above.

The CI of commit b0fc8dc took 95 minutes on 8 cores on a clean clone, and
84 minutes (5,052 s) as it landed. The CI of commit ceb8d5a, which changed
documents only, took 158 minutes on a clean clone with an empty HOME, on 8
cores of a later machine: 135 minutes for the spec check of
signoff/tapir_ladder.toml and 19 for its faults. That is over the 120
minutes in which a landing's CI must end. Its whole-filter runs took 967
core-minutes: ngspice's elapsed time, and for the selftest, startup and
model runs, which hold more than one ngspice run or print no statistics, the
time from the creation of the run folder to its last write. The table below
splits them by bench.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Core-minutes
     - Seconds a period
   * - response
     - 9
     - 114
     - 11.2 to 13.3
   * - sfdr
     - 7
     - 405
     - 13.7 to 14.5
   * - offset
     - 5
     - 60
     - 10.9 to 13.2
   * - idd
     - 1
     - 5
     - 13.6
   * - startup
     - 4
     - 62
     - 14.4 to 18.0
   * - selftest, four corners
     - 4
     - 157
     -
   * - selftest, three samples
     - 3
     - 55
     -
   * - model
     - 4
     - 111
     -

The runs of the earlier table took 645 core-minutes here against 352, 1.8
times as long. On the same machine otherwise idle, the 12 us slice of
section 1 took 93.7 s for 18,455 iterations, 5.07 ms an iteration against
the 4.22 ms of section 1: idle, it is 10% slower a period than the machine
of the earlier table, so most of the 1.8 comes from all eight cores being
busy, where that machine lost almost nothing. runtime_budget stays in
signoff/pending.

The CI of commit ceb8d5a did not end within the 120 minutes allowed when it
was to land. Four changes then cut what a CI costs:

- the startup deck's record ends at 30 us in place of 60;
- the model's f3db row and its planted fault moved to a bench of the block
  runs and the model alone (modelfit), so the fault reruns no whole filter;
- the command benches (selftest, model, modelfit, noise) run ngspice on one
  thread, as signoff's own runs do (doc/failures.rst, section 6.7);
- the self-test deck runs with trtol 3, like every other whole-filter deck,
  where ngspice had lowered it to 1 (doc/failures.rst, section 6.8).

A fifth, a preamble on the sfdr deck's tone that let its record end at
206 us, was withdrawn (doc/failures.rst, section 3.8). The CI of commit
65a76a2, which held all five, ran on a clean clone on 8 cores of this
machine, with one other run beside it for its first 45 minutes and two for
its last 15, and was stopped after 111 minutes, once its sfdr run at ff_hot
had passed its 75 minutes. Its runs that ended took, from the creation of the run folder to
its last write: response 14 minutes each, the self-test 18 to 22 minutes a
corner with its block runs (39 in the CI of ceb8d5a), and the model bench
15 to 19 (28).

The CI of commit d543cfb, with the four changes and the plain sfdr deck,
ran on a clean clone with an empty HOME on 8 cores of this machine, alone,
and took 121 minutes (7,274 s): 111 for the spec check of
signoff/tapir_ladder.toml and 7 for its faults, against 135 and 19 in the CI
of ceb8d5a. Its whole-filter runs took 773 core-minutes against 967, split
by bench in the table below; the minutes of a run are from the creation of
its folder to its last write.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Core-minutes
     - Minutes a run
   * - response
     - 9
     - 106
     - 11.2 to 12.5
   * - sfdr
     - 7
     - 354
     - 49.2 to 53.6
   * - offset
     - 5
     - 62
     - 11.0 to 13.7
   * - idd
     - 1
     - 4
     - 3.7
   * - startup
     - 4
     - 28
     - 6.3 to 7.6
   * - selftest, four corners
     - 4
     - 85
     - 19.0 to 23.6
   * - selftest, three samples
     - 3
     - 62
     - 19.8 to 21.0
   * - model
     - 4
     - 73
     - 17.3 to 19.4
   * - modelfit
     - 4
     - 17
     - 4.0 to 4.6

The sfdr deck's seven runs, 246 periods each, are over half of the
whole-filter cost. The CI is therefore still over the 120 minutes allowed on
this machine, and further over them when the machine is as slow as it was for
the CI of ceb8d5a; runtime_budget stays in signoff/pending.

The CI of commit a7397ba cut the sfdr deck's record to 166 periods with the
preamble of section 3, and moved the self-test's mismatch samples and the
model's f3db row to the head of the project's rows, so that their runs start
before the short block benches rather than after them (runs start in the
order of the rows that first need them). It ran on a clean clone with an
empty HOME on 8 cores of this machine, alone, and took 103 minutes (6,158 s):
93 for the spec check of signoff/tapir_ladder.toml (5,568 s) and 6 (339 s) for
its faults. The machine was slower than for the CI of d543cfb: each response
run took 12.0 to 14.7 minutes against 11.2 to 12.5. Its whole-filter runs took 682
core-minutes, split by bench in the table below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Core-minutes
     - Minutes a run
   * - response
     - 9
     - 117
     - 12.0 to 14.7
   * - sfdr
     - 7
     - 252
     - 34.2 to 37.7
   * - offset
     - 5
     - 56
     - 10.9 to 11.4
   * - idd
     - 1
     - 5
     - 4.6
   * - startup
     - 4
     - 27
     - 6.3 to 6.9
   * - selftest, four corners
     - 4
     - 87
     - 20.7 to 22.5
   * - selftest, three samples
     - 3
     - 54
     - 17.5 to 18.2
   * - model
     - 4
     - 72
     - 17.1 to 18.7
   * - modelfit
     - 4
     - 14
     - 3.2 to 3.6

The self-test samples started at minute 74 to 75 and the last ended at
minute 93, when the spec check ended. The sfdr deck's seven runs are still
the largest part, 37% of the whole-filter cost. The 682 core-minutes are over
three times the 200 that let a 2-core machine end in 120 minutes, so
runtime_budget stays in signoff/pending.

5. Step limit doubled
=====================

The solver setting counts as robust only where every whole-filter run also
ends with the step limit doubled. After the last CI, the same 33 runs were
made with a 40 ns limit on the same tree (``signoff sim
signoff/tapir_ladder.toml response sfdr offset idd startup selftest --at
tmax=40n -j 8``), and every one ended, with no "timestep too small". They
took 414 core-minutes and 53 minutes on 8 cores; a longer limit saves no
time, because the cost lies in the steps across the clock edges. The table
below compares their figures with the CI's (20 ns), all from the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Runs
     - CI, 20 ns
     - 40 ns
     - Largest change in one run
   * - gain at 1 kHz (dB)
     - 9
     - -0.043 to -0.028
     - -0.054 to -0.013
     - 0.029
   * - f3db (kHz)
     - 9
     - 20.065 to 20.086
     - 20.070 to 20.081
     - 0.013
   * - attenuation at 100 kHz (dB)
     - 9
     - 53.98 to 54.01
     - 53.98 to 54.03
     - 0.04
   * - SFDR (dBc)
     - 7
     - 81.52 to 82.20
     - 81.49 to 82.25
     - 0.37
   * - offset (mV)
     - 5
     - -20.288 to 1.577
     - -20.289 to 1.582
     - 0.006
   * - start-up (us)
     - 4
     - 11.2502
     - 11.2504
     - 0.0002
   * - self-test step error (%)
     - 28
     - -0.469 to 0.742
     - -0.469 to 0.742
     - 0.002

Every change is far inside the margin of its row. The gain at 1 kHz moves
most against its size: 0.03 dB, against the 0.5 dB allowed. The self-test
deck driven by the sequencer, and the model bench's runs, came after these
runs and have not been made with the doubled limit.
