.. ------------------------------------------------------------------------------
.. failures.rst    design failures met and how they were fixed
.. ------------------------------------------------------------------------------

=====================
tapir-ladder failures
=====================

Each entry gives what failed, its cause and the fix.

1. Capacitance assignment
=========================

1.1 Rounded set that bent the passband
--------------------------------------

A first search nudged single unit counts freely and accepted m = 2 for
integ1 with a damping capacitor 28% below its ratio. f3db and the 1 kHz gain
were both within their bounds because the errors cancelled, but the passband
shape was no longer Butterworth. The cause was a search that let a count
leave its floor or ceiling and a gain check at one frequency only. Each count
is now the floor or the ceiling of its exact value, every combination is
tried, and the gain is checked over the whole passband. The first split that
passes is m = 7.

2. Blocks
=========

2.1 OTA and CMFB
----------------

The OTA's output common mode first sat 15 to 35 mV off vcm, from drain-source
mismatch in the current mirrors. A stacked reference diode in the bias and
6% wider sinks on cmc bring it to -3 to +6 mV. Moving current from the load
PMOS to the tail raised the unity-gain frequency by 6% but slowed settling by
30 ns, because slewing is limited by twice the load current, so the 45/12.5 uA
split was kept. In the AC bench, .op fell back to a transient solution with
1e10 ohm DC paths across the feedback capacitors and gave a 1.09 V common
mode; 1e9 ohm fixes it.

2.2 Bootstrapped switch
-----------------------

The gate drive latched in hold at about 2 V and drew 170 uA, because the
drive PMOS's gate pull-up was controlled by the switch gate; it is now
controlled by on. The body effect gave 8 to 14% of on-resistance variation
over the input range; a parallel PMOS (2 um) brings it under 4.3%. The top
plate was pushed above vdd at turn-on by charge from the drive PMOS's gate
node, which now discharges into the input. Two dummy devices cancel the
remaining clock feedthrough on the rail-held nodes, from 13 to 34 mV down to
5 to 7 mV over vdd. That excess is still there (section 4).

The turn-on loop (lift, xpass, gate, xinput, boot capacitor) regenerated
within a nanosecond at ff, 3.6 V and 125 C, and the whole-filter transients
stopped on that edge (section 3.3). xpass is now 2/1 um, which limits the
gate's steepest rise at ff_hot from 14 to 4.3 V/ns. That slower rise let the
gate lag the top plate while the bottom plate was already rising, so xcharge
drained the boost from 3.09 to 2.57 V at high input. A weak, long xcharge
(0.5/2 um) fixed it and still refills the top plate in about 40 ns. The
turn-off stopped runs as well (ff_hot, 40 ns step limit, 69.00 us, a falling
edge), so xdischarge and xcancel are now 0.3/1.2 um and the gate falls in
about 2.3 ns at ff_hot. A weaker pair (0.5/3 um) held the gate loosely in
hold and let it dip 60 mV below ground. Weakening the cascode instead put
4.3 V across it, so it stays strong. At ss and high input the slower xpass
started the turn-on 11.5 ns (ss_hot) and 29 ns (ss_cold) after the edge.

That slow start was itself a stop. lift was held at the input, so xpass
began with only the top plate's lead over the input (about 0.9 V at ss and
high input), and the gate rose slowly and then faster and faster as the
bottom plate lifted the top. The whole filter stopped there at ss_cold
(3.034 us, the gate rising 0.10 to 0.66 V over 2 ns while the solver's step
grew to 0.9 ns). lift now goes to the bottom plate through a PMOS gated by
onb, so xpass starts with about the whole boot voltage and the gate charges
like an RC. The gate rises in 2 to 5 ns and starts 2.3 to 3.6 ns after the
edge at every corner, against 31 ns and 29 ns before at ss_cold. A PMOS and
an NMOS gated by on together took lift's charge to the bottom plate after
xground had opened and lifted the top plate to 3.41 V (margin -166 mV); the
PMOS alone, a wider xground (8 um) and a 216 fF cap_cmim on the bottom plate
soak that charge up. Keeping the NMOS from lift to the input brought the slow
start back (11 to 12 ns). A larger xpass coupled the gate 25 to 30 mV below
ground, and 1/2 um rose in 6.5 to 7.8 ns at ss, so xpass is 1/1 um.

lift still waited about one PMOS threshold above the bottom plate until
xfollow turned on, and then dropped within half a nanosecond. Runs stopped
there: response at ss_cold (6.040 us) and under tt sample 2 (4.037 us), sfdr
at ss_hot (30.066 us). A weak xfollow (0.3/2 um) let one such run through
but took a device 118 mV over vdd at tt, and 0.6/1 um still stopped. The fix
is xtie, a weak NMOS gated by on from lift to the bottom plate, which takes
lift the rest of the way while the bottom plate is still low, so xfollow
finds no gap. At 0.3/1.2 um the three runs above end, and the largest
terminal voltage is 10.0 mV over vdd at tt (9.6 mV without xtie). At 1/0.45
um xtie dumps lift's charge on the bottom plate after xground has opened,
39 mV over vdd at tt. At 0.5/1 um sfdr stopped at ss_hot (14.065 us) on a
phi1 edge, just as integ1's sonb began to fall. A slower bottom plate
(xinput 1/1 um) with xtie at 0.3/1.2 um took a device 132 mV over vdd at
ss_hot, so xinput stays at 2/0.45 um.

2.3 Clock generator and test mux
--------------------------------

The first delay line had three inversions and the latch stuck with both
phases high; a fourth was added. That design's delays were slow RC ramps
(an L = 6 um inverter charging 80 fF), which set the time step of the whole
filter (3.4 below). The second clkgen ramped a mirrored current of about
1.5 uA into a small MIM, so each ramp was linear, but each ramp took 6 to
12 ns to cross 0.4 to 0.6 vdd into a small squaring inverter, and the
whole-filter runs stopped there (section 3.3). In that design, long-channel ramp
inverters coupled the clock into the ramp node (4.8 V), positive-feedback
snaps on the ramps made the trapezoidal runs abort, and driving the outputs
from the squaring inverter gave 6.2 ns edges at ss_hot.

The present clkgen has no ramp. One line of long-channel inverters
(L = 3 um) carries both clock edges, with every node swinging rail to rail in
at most 4.5 ns (ss_hot). Its first cut, a NOR latch with L = 2 um chains,
gave only 5.2 ns of non-overlap and 2.6 ns of advance at tt, because each
stage delayed about 0.8 ns. Stages of L = 4 um with a 0.6 um PMOS rose in
7 to 8 ns at ss_hot, creeping as the old ramps did, so the PMOS is 1.2 um
and L is 3 um. With six advance and three non-overlap stages the crossing at
ss, -40 C, vdd 3.6 V gave only 8.7 ns of non-overlap and 3.9 ns of advance,
because a long-channel delay follows mobility, so the cold cases with a high
supply are the fastest, not ff_hot. Five advance and nine non-overlap stages
give 12.5 ns and 10.8 ns there, and 11.3 ns and 9.7 ns at ff, -40 C, 3.6 V,
the fastest case of all.

The taps were first squared by minimum-length inverters. A long-channel
stage's output is a nearly linear ramp, so the solver's step grew to about
0.6 ns along it, and the squaring inverter then flipped by 0.8 to 1 V within
one step. Whole-filter runs stopped there (8.013 us at ff_hot, 96.512 us at
tt under mismatch, 5.012 us at tt). Every tap is now a chain stage of the
same length, twice as wide, so no stage is much faster than the one before
it. The complements now lag their true phases by 1.4 to 4.0 ns, which the
advance covers.

The first shifter latch failed at vddd 0.9 V; doubling its pull-downs fixed
it. The shifter cell of the test mux had narrow, long pull-ups (0.3/1.5 um),
so its rising side crept into the output buffers in 1.6 to 3.6 ns. Each side
now has a pull-up assist that switches on once the other side is pulled down
and off once its own buffered output has followed, so every output edge is
started by a pull-down, and the latch edges are 0.2 to 0.4 ns. The test mux
lost its unused st1b to st4b drivers, and the select bits use bare latches
without buffers, because they are static while filtering. It went from 162
to 124 devices. When both select bits change at once, the pass-gate decode
passes through the other codes for about a nanosecond (en4 rises to 1.68 V
at tt). The production sequence changes one bit at a time, so this is not
mended.

The lvlshift bench takes its timing a second time with vdd at the other end
of its range. With the second run and no quit at the end of the control
section, ngspice in batch mode measured a third time after the section,
some of those measures found nothing, and that voided the run. The section
now ends with quit.
3. Whole-circuit simulation
===========================

3.1 No DC operating point
-------------------------

The operating point of the whole filter did not converge (gmin and source
stepping failed), because its switched-capacitor nodes have no DC path. Every
bench now starts from zero with ``uic``, ramps the supplies over 1 us with the
ladder in reset, and gives each node a 1e12 ohm shunt (``rshunt``), which is
a time constant of seconds on the smallest capacitor.

3.2 Bench sources ahead of the supply ramp
------------------------------------------

With the supplies ramping, the input sources stood at 1.65 V, the clock and
reset at 1.2 V and the bias current at 10 uA while vdd was still 0.6 V. They
forward-biased junctions into the rising rail, and the run stopped with
"timestep too small". Every bench source now ramps with the supplies, and the
clock starts once they are up.

3.3 Runs stopping with "timestep too small"
-------------------------------------------

Whole-filter transients stopped with "timestep too small", at a point that
is fixed for a given netlist and set of options and moves with any change to
either. The message names vcm, the first node that ngspice checks, whatever
node is at fault. The cause is a Newton divergence that ngspice never
recovers from. The PSP devices are OSDI models, which are evaluated at the
last Newton iterate and ignore the predictor with which built-in devices
restart a rejected step, so every smaller retry starts from the diverged
point. The first divergence must therefore be prevented. Each stop was
traced by running again with every node saved shortly before it and listing
the nodes that moved most in the last accepted step.

- clkgen's delay ramps crossing their squaring inverters (2.0 us, gear
  reltol 1e-3, 20 ns). Fixed with the inverter delay line of 2.3. The same
  setting with the new clkgen ran where the old one stopped at 2.51 us.
- The bootstrap's turn-on at ff_hot (117.02 us with ideal phases) and its
  turn-off (ff_hot, 40 ns limit, 69.00 us, and a slice at tt that stopped at
  3.514 us on a phi1 fall while integ1's sonb rose). Fixed with the slower
  xpass and discharge of 2.2. bootsw alone with gear reltol 1e-3 now runs
  200 us at every corner with 20 and 40 ns limits, where four of those eight
  runs stopped before.
- Phase edges with reltol 2e-3 alone. In the first CI with the decks'
  setting, five of 33 whole-filter runs stopped about 40 ns after a clock
  edge: response at ss_cold (34.039 us), sfdr at ss_cold (8.039 us) and under
  tt samples 1 to 3 (118.037, 39.504 and 47.037 us), startup at ss_cold
  (22.039 us). The two traced were a phi1 rising edge taken in steps of
  about 1 ns (phi1 up 0.72 V and integ1's sonb down 0.23 V in the last
  accepted step, so the input switches were turning on) and, at 39.504 us,
  the clock input's level-shift latch in clkgen flipping on the falling clk
  edge (its output down 0.98 V in a 0.59 ns step). trtol=3 in place of the
  default 7 keeps the steps across those edges short; with it, and with
  reltol 1e-3 as well, the three runs traced ran past their stops.
- Power-up. With the bench's 1 us vdd ramp, every shifter, latch and
  inverter on vdd flipped while vdd passed 0.4 to 0.8 V (stops at 0.689 us
  at tt with a 40 ns limit, 0.782 us at ss_cold and 1.065 us at ff_hot with
  20 ns), and after the ramp the amplifiers' outputs came off the rail before
  any CMFB refresh (1.567 us at tt, 40 ns). supplies.inc puts a breakpoint
  every few ns from the start of the vdd ramp until the clock starts; at each
  the solver restarts at first order with a short step. Every 2 ns, as first
  set, cost 4,944 more iterations over the first 4 us at tt than every 8 ns
  (10,963 against 6,019), a fifth of a 12 us run. With the present setting
  and no comb the response deck stopped at 0.694 us at tt. Every 4, 8 and
  16 ns ran 3 us of the response deck through power-up at the four corners
  and the five tt samples, each with 20 and 40 ns limits (18 runs each);
  supplies.inc now uses 8 ns. The startup deck's own comb over its 10 us
  ramp went from 2 to 8 ns as well; 14 us of that deck ran at the four
  corners with 20 and 40 ns limits.
- Phase edges in the integ1 charge bench (integ1 and integ2 with clkgen,
  the shifters and the bias). Two early versions of the deck stopped on a
  phi1 rise, each time with clkgen's ck2 up about 0.6 V in the last accepted
  step and integ1's input switches turning on. With reset rising with vddd
  it stopped at ss_hot (12.065 us, 20 ns limit, ck2 up 0.62 V in 0.9 ns).
  An added breakpoint every 8 ns over the 96 ns after each clock edge let
  that run end, but the run at tt with 40 ns then stopped (3.037 us, ck2
  up 0.59 V in 0.4 ns, sonb down 0.41 V). The present deck ramps reset as
  normal.inc does and has no such comb, and it ends at the four corners with
  20 and 40 ns limits (8 runs).
- The test-enable shifter at power-up in the selftest deck. In the first CI
  with the extracted integ1, tt sample 1 stopped at 1.094 us, with the test
  mux's lvlshift (xdut.xmux.xlsen) flipping: its x up 0.11 V and xb down
  0.10 V in the last accepted 1.6 ns step. The deck ramped test_en over the
  whole 2 us supply start, so it crossed the shifter's threshold while vdd
  was still rising, which the comb does not cover. test_en now rises with
  vddd in the first 0.5 us, as supplies.inc intends for every shifter input,
  and the deck ends at the four corners and the three samples with 20 and
  40 ns limits.

The settings tried on a 12 us slice of the response deck (the typical-corner
figures are iterations a period over 4 to 12 us) are listed below. All but
the last use gear, KLU and rshunt=1e12.

.. list-table::
   :header-rows: 1

   * - Setting
     - Result
   * - trapezoidal or gear, reltol 1e-3 or 1e-4, 2 to 20 ns, with the first
       and second clkgen
     - stops after 2 to 81 us (section 3.3 of the first record)
   * - reltol 1e-4, trtol 1, 5 ns (first release)
     - ran 142 us at every corner, 4,900 to 8,100 iterations a period
   * - reltol 1e-3, trtol 3, 20 ns, new clkgen
     - ran 12 us at tt, 2,553 iterations a period
   * - the same with 40 ns
     - stop at 0.689 us (power-up)
   * - the same with chgtol 1e-13
     - stop at 3.514 us (bootstrap turn-off)
   * - reltol 1e-3, 20 ns
     - ran 12 us at tt, 2,137 iterations a period
   * - reltol 1e-3, trtol 5, 20 ns
     - ran 12 us at tt, 2,209 iterations a period
   * - reltol 1e-3, chgtol 1e-13, 20 ns
     - stop at 1.564 us (power-up)
   * - reltol 2e-3, 20 ns
     - ran 12 us at tt, 1,431 iterations a period; stop at 0.809 us at
       ss_cold and 0.696 us with 40 ns at tt (power-up)
   * - reltol 2e-3, 20 ns, with the power-up comb and the new bootsw
     - ran 12 us at all four corners with 20 and 40 ns, 1,321 iterations a
       period at tt; in CI, with xtie, 5 of 33 whole-filter runs stopped
       on phase edges (above)
   * - reltol 1e-3, 20 ns, present circuit
     - the three traced stops of the reltol 2e-3 CI ran past, at about 35%
       more time a period
   * - reltol 2e-3, trtol 3, 20 ns, present circuit (the decks now)
     - the same three ran past at about 20% more; in CI all 33 whole-filter
       runs ended; 1,780 iterations a period at tt over 4 to 12 us
   * - ideal phases (an experiment), reltol 1e-3, trtol 3, 20 ns
     - ran 12 us at tt, 1,342 iterations a period

Whether the setting holds over every whole-filter deck, corner and sample is
shown by the signoff run itself; the run-time record lists the runs of the
last CI and the runs with the step limit doubled.

3.4 Run time set by the clock generator
---------------------------------------

The first whole-circuit run took 9 to 11 s of one core for each clock
period, far over the run-time budget. ngspice's statistics show device
evaluation at 83% of the time, 5.3 Newton iterations a time point and 30% of
the points rejected. clkgen alone needed 650 time points a period: its
non-overlap delays were slow RC ramps into inverters, and the whole circuit
runs at the pace of its fastest local event.

3.5 Short records
-----------------

The response is identified from 41 periods after the step (doc/runtime.rst).
An equation-error fit of the difference equation alone was thrown off by the
simulator's numerical noise. On the transistor record it read 0.18 dB at
1 kHz and 19.69 kHz from 30 periods, and 1 uV of noise on the ideal ladder's
samples moved it by 0.94 dB. A fixed number of Levenberg-Marquardt steps on
the poles, minimising the output error, fixed that. Six periods of baseline
before the step still left the offset's own settling and the step nearly
alike, so that 0.2 uV of noise moved the gain by 0.08 dB. Twelve periods
bring that to 0.004 dB.

The offset was first read as the final value of the same output-error fit
with its four poles free. Under tt sample 3 the fit returned an unstable pole
and no value, and on the other samples moving the order from 4 to 3 or 5
moved the figure by up to 6 mV, because over 50 samples the slow pole pair
and the final value are nearly alike. The offset record settles through the
filter's own poles, so they are now taken from the rounded ladder and the
final value comes from a linear least-squares fit: the five samples read
within 0.06 mV of the free fits that converged, with residuals of 0.4 to
1.7 uV.

Fitting the start-up modes out of a short SFDR record was tried and dropped.
With every harmonic and the four modes fitted from 140 samples, 1 uV of noise
on the ideal ladder's samples read harmonic 2 at -54 dBc against -75 dBc,
because the slowest modes and the low harmonics are nearly alike over that
record. The sfdr deck kept one tone period after 140 periods, and now
removes most of the ringing with a preamble instead (section 3.8).

3.6 Generated set that differed between machines
-------------------------------------------------

CI regenerates the capacitor set and compares it with the committed copy.
On a new machine the comparison failed in the last two or three digits of
the solved assignment, because numpy's BLAS picks its kernel by CPU and the
kernels round differently (the same machine with OPENBLAS_CORETYPE=Haswell
wrote the committed digits). capassign now writes every float to ten
significant digits; the integer unit counts and the netlists never differed.

3.7 Attenuation spread under mismatch
-------------------------------------

With the first release the five locked samples at ff_hot read the
attenuation at 100 kHz as 51.56 to 54.25 dB against 53.76 dB without
mismatch, and f3db as 19.77 to 20.17 kHz, though capacitor mismatch of a few
tenths of a percent moves a ladder's attenuation far less. Those figures
came from the differenced step over a long record. In the response deck the
step follows reset release by 14 periods, while the output offset, which
mismatch sets anywhere up to 20 mV, is still settling through the slowest
pole (21 periods). The differenced record takes that settling for part of
the impulse response, and at 100 kHz, where the true response is 54 dB
down, the error can exceed it. The first release was not run again, but the
present circuit at ff_hot, read three ways under the same samples, shows
the effect (doc/runtime.rst, section 3): the differenced step reads 48.42
and 51.85 dB under samples 1 and 2, the identified response of the CI deck
53.97 and 53.99 dB, and a settled 100 kHz tone 54.01 and 54.02 dB. The
spread comes from the method, not the circuit. The identified response fits a
constant and a free initial state with the difference equation, so the
offset's settling stays out of it; it has been the CI method since the
short records came in. The differenced step is kept only for the long
record at tt without mismatch, where there is no offset to settle.

3.8 SFDR read on the start-up ringing
-------------------------------------

The sfdr deck started its tone plainly at reset release and read one tone
period from 140 periods later. The release run read 81.3 to 83.0 dBc, and
that was taken for the filter's distortion. On the rounded ladder alone, the
ringing that the tone's start leaves in that record is about 85 dB below the
tone, within a few dB of those figures.

A preamble was tried: the smallest correction, under 9% of the amplitude,
added to the tone's first 60 input samples so that the rounded ladder's
state reaches the settled tone's. On the ladder's equations it removes the
ringing; on the transistors at tt, one tone period read anywhere from period
85 to period 205 of a 306 us run gave 97.1 to 97.7 dBc, with the third
harmonic the largest spur. The plain start's figures are therefore the
ringing, not the distortion, and understate the SFDR by about 15 dB; they
pass the 64 dBc limit all the same. The design review's numerical-floor run
at -30 dBFS read the same ringing, scaled with the tone, so it bounds the
solver's floor from above.

The preamble was first withdrawn. Held as steps between samples, it made
each period of its first 60 at ff_hot cost about three times the Newton
iterations (148,973 against 46,185 for the first 30 us), and in CI the
ff_hot run passed its 75 minutes and was stopped. Placing the steps on the
clock's rising edge, where the solver already restarts, did not help: that
run of the first 30 us had not ended after twice the plain run's time.

The cause is the PWL source's corners, not the preamble's values. With each
sample held across its sampling instant and ramped over 400 ns while the
input switches are open, and the preamble scaled to a thousandth, the first
30 us at ff_hot still took 149,527 iterations. At full scale, a 206 us run
with the same ramps at ff_hot had not ended after 70 minutes, where tt took
39 and cost no more than its plain start (326,587 iterations for 206 us
against 388,674 for the plain 246). Each corner is a breakpoint, at which
ngspice cuts its step and restarts at first order; why that converges badly
at ff_hot alone was not traced. The fix is a source without corners: each
step between samples is a tanh edge 40 ns wide in a behavioural source,
centred 0.2 periods before the next sampling phase, so every sample holds
within 1e-6 of a step at its instant. The first 30 us at ff_hot then took
46,263 iterations against the plain start's 46,185. The deck now carries
this preamble over 50 periods and reads its record from period 65
(doc/runtime.rst, section 3).

4. Still open
=============

The items below failed and are not fixed yet. Each stands in signoff/pending
where a row covers it.

- bootsw: clock feedthrough in the first few hundred picoseconds of each
  edge, before the on-driven dummies switch, takes the largest terminal
  voltage 10.0 mV over vdd at tt and 11.1 mV at ff_hot (the bootsw_stress
  row). Attempts, each at tt: a slower turn-on alone, -5.6 mV; slower
  discharge pairs of 0.5/3, 0.5/2 and 0.3/1.2 um, -61, -21 and -8 mV; an
  on-gated dummy on the bottom plate, -3.7 mV, rejected because that dummy
  itself sees 3.46 V; smaller xrelease and xbalance, -5.3 mV; lift on the
  bottom plate, -9.6 mV, and with xtie added (the present circuit),
  -10.0 mV, with lift now also overshooting vdd by about 6 mV at the falling
  edge. Driven from a copy of
  integ1's own gating pair instead of the bench's 1 kOhm sources, the excess
  was 27.9 mV with the earlier circuit, because onb leads on by one inverter
  and xdischarge's kick lands before xcancel answers it. The stress bench
  still uses the sources.
- OTA: with the heaviest transfer load (beta 0.5, 3 pF, 2.5 pF integrating
  capacitor) the unity-gain frequency is 5.7 to 8.6 MHz, against 8 MHz. The
  integrators' own loads are lighter (stability bench: 10 to 44 MHz in
  transfer), and settling takes at most 340 ns against 400 ns.
- clkgen: its shifter and the lvlshift cell flip with vddd down to 0.9 V at
  ss, -40 C and 3.6 V; at 0.8 V the lvlshift bench's operating point fails,
  and which cell causes that was not found. 1.08 V is the specified minimum.

5. Layout of integ1
===================

5.1 Guard rings and small pads
------------------------------

The first pass through the kit's DRC deck had over 4,500 markers. The
generators' guard rings sit at the thin-oxide spacing, so the ring's implant
came within 0.4 um of every thick-oxide gate (pSD.i1 and pSD.j1, 144 and 94
markers). The rings now sit 0.85 um out. Vias drawn at the
0.26 um minimum left Metal2 to Metal4 short of their 0.05 um end enclosure
(M2.c1 to V3.c1), and the lone metal of each via stack was under the
Metal3 and Metal4 minimum area. Vias are now 0.34 um and stacks 0.40 um.
A bulk pad 0.26 um tall under a 0.34 um via left a 0.1 um Metal1 notch
against the guard ring (M1.b), and the 0.3 um wide devices' drain and source
strips were under the Metal1 minimum area (M1.d). The pad is 0.4 um tall and
each strip gets a Metal1 patch.

5.2 Fingers that the generator does not label
---------------------------------------------

The first LVS found 4 NMOS and 5 PMOS devices too many. The generator labels
the drain and source strips D0, S1, D2 and so on, but leaves the last strip
of a device with an even finger count unlabelled, so those strips had no
strap and their fingers were not in parallel. The script now takes the
strips from the diffusion contacts and counts them from the left.

5.3 Branch lines under the top-plate strip
------------------------------------------

The first common-centroid array mixed the four branches of each side within
a column and took every unit's bottom plate to a Metal4 line of its branch
under the column. It was clean and matched, but the charge bench read the
damping branch 2.8% and branch b 2.1% high at tt. Each line crossed every
gap between plates under the column's TopMetal1 strip, so the branches
gained 0.9 to 1.4 fF a unit from their top plate against 0.7 fF for the
integrating capacitor. Each branch now fills half a column, its plates are
joined on Metal5, and it leaves through one short line under the end row
(0.63 to 0.70 fF a unit for every group).

5.4 Summing nodes loaded unequally
----------------------------------

With the array mended the damping branch still read 0.9% high and the
charge fit left 180 uV, against 2 uV on the schematic. Taking the
couplings between the summing nodes and the quiet nets out of the
extracted netlist one group at a time brought the damping error to 0.02%.
The row packing had put the rp switches in two rows and the rn switches in
one, and the gp and gn reset switches in different rows, so rp had 142 fF to
the quiet nets against 90 fF for rn, and gp 223 fF against 181 fF. The
difference takes charge from the offset between the amplifier's input
common mode and vcm at every transfer. The summing-node switches and the
input pair now keep their p and n halves in one row, and the two halves'
tracks share one span: 98.6 and 95.6 fF, 192.4 and 192.1 fF. The charge bench
then read 0.15 to 0.20% at the four corners.

6. Model and sequencer
======================

6.1 A bench that shadowed the model's driver
--------------------------------------------

The model bench was first written as benches/model.py. The bench scripts
and the tests put benches/ on the import path ahead of tools/, so ``import
model`` loaded the bench itself in place of tools/model.py. The bench is now
benches/model_agreement.py, and no file in benches/ may take the name of a
module in tools/.

6.2 Test port read 50 ns before the next reset
----------------------------------------------

The first sequencer started the next integrator's block on the clock after
the step strobe. integ2 and integ4 take their step and strobes half a clock
late, so the tester's read of their step, 450 ns after the strobe rose,
came only 50 ns before rst rose for the next block. Each block now ends
with one idle clock, so the port holds for a whole clock after every read.

6.3 Self-test deck without the level shifter
--------------------------------------------

The first run of the sequencer-driven self-test stopped at "unknown subckt"
for lvlshift, because a command bench receives only the cells named in its
``cell`` list. The model and selftest benches now name every leaf block of
the whole filter.

6.4 Stimulus that raced the clock under Verilator
-------------------------------------------------

Verilator 5.046 runs a nonblocking assignment in an initial block as a
blocking one, so a testbench input set on a clock edge raced the design's
flops. The model's harness changes its inputs in the middle of phi1, and
the sequencer's testbench 100 ns after a clock edge, away from both edges.

6.5 Output buffers that stalled the typical corner
--------------------------------------------------

The sequencer's outputs were first taken through the kit's sg13g2_buf_1 on
vddd, so that rst would rise with vddd at power-up. At tt alone the run then
took steps of about half a nanosecond from the end of the vdd ramp on and
reached 6 us in 30 minutes, while the other corners ran at their usual
pace. The cause was not found. The buffers were taken out, and the
sequencer's outputs leave through the bridges' 2 ns edges and 1 kOhm, as the
tester's sources did before.

6.6 Command benches that took two cores
---------------------------------------

The selftest and model benches first ran their block runs beside the
whole-filter run, two processes in one of signoff's jobs. With every core
busy, the machine held over twenty runs at once, and three corners of the
self-test passed their 50 minutes and were stopped. Each bench now makes its
runs one after the other, and their limits are 120 and 90 minutes. The
self-test at tt had taken 20 minutes with every core busy.

6.7 Command benches on ngspice's default threads
------------------------------------------------

The command benches (selftest, model and noise) copied the kit's .spiceinit
into their run folders. It leaves ngspice its default threads and prints a
progress line for every step, where signoff's own runs set one thread. The
model bench at tt took 23.6 minutes of processor time in 15.4 minutes, so
each of its runs held about one and a half cores where signoff counted one,
and with every core busy the machine held more threads than cores. The
benches now write the kit's .spiceinit with ``set num_threads=1`` and ``set
norefvalue`` ahead of it.

6.8 Self-test deck on a tighter step control
--------------------------------------------

ngspice lowers trtol to 1 for the whole deck once it holds an XSPICE device,
so the self-test deck, with its sequencer under d_cosim and its bridges, ran
on a tighter step control than benches/solver.inc gives every other
whole-filter deck. Run side by side at tt on a busy machine, the deck's
whole-filter run took 22 minutes with trtol 1 and 17 with trtol 3, and the
four step errors moved by at most 0.006% and integ4's common mode by
0.06 mV. solver.inc now sets the control variable xtrtol to 3, which ngspice
applies to such decks in place of 1.
