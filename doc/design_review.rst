.. ------------------------------------------------------------------------------
.. design_review.rst    review findings of the tapir-ladder plan
.. ------------------------------------------------------------------------------

==========================
tapir-ladder design review
==========================

1. Scope
========

The plan was reviewed against the specification by reviewers who had no part
in it. They worked concrete cases through it by hand and with the z-domain
equations of the ideal ladder, and reported faults with a failing case each.
A second reading of the plan and the specification added four cases (S1 to
S4). No circuit was simulated in either review. The plan was then fixed, and
each finding is covered by the test or run named below.

2. Findings
===========

The table below lists every finding with its failing case, its severity, the
fix and the test or run that covers it. The state column says whether that
test or run exists and passes now.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 20 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - R1
     - Built with integ3 and integ4 in one phase, the 3-4 loop carries two
       periods of delay and f3db moves from 20.00 to 20.9 kHz.
     - high
     - Strict alternation: integ1 and integ3 sample in phi1, integ2 and
       integ4 in phi2. integ4 transfers in phi1, so the output settles in
       phi1 and is held in phi2, where the ADC and the benches sample it.
     - ``test_phasing_known_answer`` (20.00 kHz against 20.91 kHz); the
       response bench at every corner
     - test passes; whole-filter response 20.082 to 20.088 kHz at the four
       corners (release run of 3077680)
   * - R2
     - The DTFT of raw step samples gives +50 dB at 1 kHz and f3db near
       0.9 kHz on the ideal ladder.
     - medium
     - The response post script subtracts the pre-step baseline, takes
       h[n] = y[n] - y[n-1] and divides by the sampled input step, which
       must agree with the declared step within 5%.
     - ``test_measure.py``: 0.00 dB, 20.00 kHz, 53.9 dB on the ideal
       ladder; raw samples read above 40 dB; a step off by 2 reads -6.02 dB
       and is refused against the declared step; an impulse sequence is
       refused
     - tests pass
   * - R3
     - Clearing the CMFB capacitors at reset leaves the output common mode
       0.4 V low at ss_cold one clock later, so a falling test step drives
       a cascode into triode.
     - medium
     - rst shorts the integrating capacitors only. The sequencer waits 15
       clocks after rst falls, longer than the 12.75 us start-up at the
       slowest corner, before its baseline strobe.
     - selftest prints each integrator's output common mode at the
       baseline strobe; the logic bench checks the wait count
     - run; output common mode at the baseline strobe 3.5 to 8.3 mV at
       tt, -2.4 to 14.3 mV over the corners and 7.0 to 32.4 mV in the
       three mismatch samples, against 50 mV (release run of 3077680);
       logic bench passes
   * - R4
     - The corners never pair vddd 1.08 V with vdd 3.6 V, where a shifter
       sized for the locked corners stops clk or sticks rst.
     - high
     - Supplies are independent. The lvlshift bench runs at vddd 1.08 V with
       vdd 3.6 V (ss, -40 C) and vddd 1.32 V with vdd 2.7 V (ff, 125 C).
     - lvlshift bench at every corner, run again with vdd at the other end
       of its range against the corner's vddd, so ss_cold and ff_hot hold
       both points; every block bench at the crossings by make crossings
       (the crossings record)
     - met: non-overlap 12.5 ns and advance 10.7 ns at vddd 1.08 V with
       vdd 3.6 V (ss, -40 C), 26.4 and 21.1 ns at vddd 1.32 V with vdd
       2.7 V (ff, 125 C), judged in CI
   * - R5
     - At ff_hot with full swing and the common mode raised, the bootstrap
       gate reaches 5.6 V and the discharge device sees 5 V.
     - high
     - The boot voltage is limited and the gate discharge is cascoded, so
       every Vgs, Vgd and Vds stays within vdd.
     - stress bench, margin to vdd of every bootsw device
     - missed: 10.0 mV over vdd at tt, 11.1 mV at ff_hot, from edge
       feedthrough; the row is judged at every corner, and misses by 7.5
       to 11.8 mV at the crossings (pending)
   * - R6
     - In the hold phase the feedback factor rises to 0.95 and the load falls
       to a third, so an OTA with 60 degrees in transfer has 25 in hold.
     - medium
     - Both loops of every integrator are measured in both phases and the
       worst is printed.
     - stability bench (Tian's probe, eight cases)
     - met at all four corners: 70.7 and 68.7 degrees worst
   * - R7
     - About 11,400 simulated clock periods do not fit a 2-core machine in
       120 minutes.
     - high
     - Windows cut to what the slowest pole needs; faults aim at short
       benches; a CI table of runs, periods and seconds per period is kept.
     - the run-time record
     - the CI of a7397ba took 103 minutes on 8 cores, within the 120
       allowed, with the sfdr record cut to 166 periods by a settling
       preamble; its whole-filter runs took 682 core-minutes against the
       200 that a 2-core machine allows; the 12 us slice costs 7.13 s a
       period against 5 (pending, runtime_budget)
   * - R8
     - A 64 dBc spur is 0.25 mV a side, below the error that default ngspice
       tolerances allow on the integrator nodes.
     - high
     - The sfdr deck sets its own tolerances from a numerical-floor run and a
       half-tolerance run.
     - floor and half-tolerance runs at tt
     - run: 79.8 dBc at -30 dBFS (spurs 109.8 dB below full scale), 81.93
       against 81.90 dBc at half the tolerance; the shared setting stands
       (run-time record, section 3); both runs read the tone's start-up
       ringing, so they bound the solver's floor from above (failures, 3.8)
   * - R9
     - With each stage's smallest capacitor as its unit, integ1's input ratio
       rounds from 0.179 to 0.125 and the passband loses several dB.
     - high
     - capassign splits each stage's smallest capacitor into m sub-units and
       tries every floor and ceiling rounding of the counts. It refuses a set
       that moves f3db by more than 0.5% or any passband gain by more than
       0.1 dB. The self-test charge is the stage's smallest capacitor.
     - ``test_m1_set_is_refused``, ``test_written_set_passes``
     - tests pass (m = 7 is written; m = 1 moves f3db +2.1% and the
       passband -0.78 dB)
   * - R10
     - Both capacitor sets share the spread that integ2 sets, so the optimum
       gains only a fraction of a dB over the single-unit set.
     - medium
     - None without easing the stretch row, which keeps its 3 dB and prints
       unmet.
     - ``test_noise_advantage_of_this_ladder`` (0.26 dB computed)
     - test passes; stretch row unmet
   * - S1
     - A one-clock test_step launched on the edge that ends a sampling phase
       races that phase's sampling switch, so the stored charge depends on
       which path is faster.
     - high
     - The reference branch leaves vcm only while test_step is high during
       the stage's own sampling phase. The step is one clock wide, launched
       on clk's rise for integ1 and integ3 and on its fall for integ2 and
       integ4, so it covers the whole sampling phase.
     - selftest bench, driven by the sequencer; the logic bench checks the
       launch edge of every step and strobe
     - run; every step within -0.12 to 0.003% of the model at the corners
       and within -0.42 to 0.47% in the three mismatch samples (release
       run of 3077680); logic bench passes
   * - S2
     - Without a baseline strobe before the step, an output offset of 7 mV
       reads as a +5.2% step error at 2.7 V.
     - medium
     - The self-test strobes the test port one period before the step and
       compares the difference with the prediction.
     - selftest bench; a project row with mismatch samples
     - met under the three samples: -0.42 to 0.47% (release run of
       3077680)
   * - S3
     - If the kit's deck omits or misjudges LU.b or a wide-metal spacing rule,
       a drawn integ1 with such a fault reports zero DRC errors.
     - medium
     - A short script of the project's own measures LU.b and the
       wide-metal spacings on the drawn integ1, with one violating and one
       clean layout as its tests.
     - not built: signoff's DRC runs the kit's deck, which holds both rules,
       and the project writes no copy of a check that signoff makes
     - not built (pending as kit_rule_script); the kit's deck finds no
       marker on the drawn integ1 (signoff run signoff/integ1.toml)
   * - S4
     - No configuration judges the extracted integ1, so 3 fF of routing across
       a 100 fF branch (3%) passes unseen.
     - medium
     - An integ1 configuration of kind analog measures each branch's charge
       gain and the settling on the extracted netlist at every corner.
     - signoff/integ1.toml, the charge bench on the extracted integ1 at
       every corner (branch_gain)
     - met: +0.148 to +0.198% (signoff run signoff/integ1.toml); read at
       0.70 instead of 0.99 us into the period, the tt figures move by under
       0.01%, so the branches have settled (doc/layout.rst)

3. Review of the clock generator and the test mux
=================================================

The clock generator (one long-channel inverter delay line with chain-stage
taps) and the lean test mux (shifters with a pull-up assist, bare select
latches, a pass-gate decode) changed the architecture, so they were reviewed
by a reviewer who had no part in them, given the specification, the plan and
the netlists. The cases were worked through the supply crossings, power-up
with vddd first, the test sequence and the whole-filter transients. The table
below lists the faults found, in the same form as section 2.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 20 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - C1
     - With the first shifter assist (2/0.4 um), the whole filter stopped with
       "timestep too small" at 22.5013 us at tt, where test_step falls with
       clk, in the clock shifter and the step shifter.
     - high
     - The assist devices are 0.6/0.6 um, so the assisted side rises in about
       a nanosecond instead of 0.2 ns.
     - selftest at every corner and sample in the signoff run, whose launch
       edges always coincide with clk
     - the 24.5 us slice runs through; the signoff run is in section 4
   * - C2
     - The bench's non-overlap and advance left out the complements, which
       lag their true phases by up to 3.96 ns (ss_hot), so the bench read
       12.32 ns of non-overlap where all eight lines give 11.30 ns
       (ff, -40 C, 3.6 V).
     - low
     - benches/lvlshift.sp takes both figures over all eight lines.
     - clk_nonoverlap and clk_advance
     - mended: 16.58 and 14.16 ns at tt
   * - C3
     - The fastest clock case, ff at -40 C and 3.6 V (11.30 ns of
       non-overlap), was in no run, and the failure record named ss at
       -40 C and 3.6 V the fastest.
     - low
     - The crossings take ff, -40 C, 3.6 V and vddd 1.32 V as well, and the
       record is corrected.
     - ``signoff sim signoff/tapir_ladder.toml lvlshift --corner ff_hot
       --at temp=-40``: 11.30 ns and 9.69 ns, both met
     - run once; the crossings are listed in signoff/pending
   * - C4
     - Every change of test_sel connects two channels to the test port for
       0.25 to 0.94 ns, and a change of both bits (01 to 10, which the
       self-test bench makes at 24 us) lifts a third enable to 2.87 V at ss,
       -40 C, 3.6 V. It is harmless there only because rst rises in the
       same nanosecond.
     - low
     - test_sel changes only while rst is high. The sequencer sets it one
       clock after rst rises.
     - the sequencer's logic bench, which checks test_sel at every half
       clock outside rst
     - met: logic.failures = 0 (CI)
   * - C5
     - The benches ramp rst with the supplies over 2 us, not with vddd, so the
       rst shifter's input sits mid-rail for up to 240 ns and rsth is valid
       only when vdd has reached 1.9 V (tt) to 3.4 V (ss, -40 C, 3.6 V).
       The outputs of a 7 us slice do not change.
     - low
     - rst and test_en ramp with vddd in the benches.
     - power-up slices with rsth valid before vdd reaches 1.2 V
     - not mended; no figure moves

The clean cases were the phase loads of the timing bench (the gate charge of
78, 94, 22 and 38 fF plus the 100 fF wire), every supply crossing (12.5 ns of
non-overlap and 9.7 ns of advance or more over all eight lines), power-up with
rst low, high or ramping and the clock running or not (no latch sticks), and
the reference step, which reaches exactly one sampling phase of the selected
stage and no other.

4. State of the whole-filter runs
=================================

The whole-filter benches (response, sfdr, offset, idd, startup, selftest)
run in CI at every corner and under every locked sample with the one setting
of benches/harness.inc, and every run ends. Every binding row that they
judge is met there (README, results); the figures and the cost of each run
are in the run-time record.

5. Review of the datasheet
==========================

A reading of the datasheet against the runs behind its figures found the
case below, listed in the form of section 2.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 20 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - D1
     - Common mode given at injection, start-up without its supply ramp,
       ibias as one diode.
     - low
     - Each statement names its condition: baseline strobe, 10 us ramp, two
       stacked diodes.
     - selftest and startup benches; the bias netlist
     - mended in the documents
