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

2.3 Clock generator and test mux
--------------------------------

The first delay line had three inversions and the latch stuck with both
phases high; a fourth was added. That design's delays were slow RC ramps
(an L = 6 um inverter charging 80 fF), which set the time step of the whole
filter (3.4 below). The present clkgen ramps a mirrored current of about
1.5 uA into a small MIM, so each ramp is linear. In that rewrite, long-channel
ramp inverters coupled the clock into the ramp node (4.8 V), fixed with a
short switch in series with the mirror device; positive-feedback snaps on the
ramps made the trapezoidal runs abort and were removed; driving the outputs
from the squaring inverter gave 6.2 ns edges at ss_hot, fixed with one more
inverter. The first shifter latch failed at vddd 0.9 V; doubling its
pull-downs fixed it.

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

Whole-filter transients stop with "timestep too small", at a point that is
fixed for a given netlist and set of options and moves with any change to
either. Almost every stop falls 9 to 15 ns after a clock edge, where the
phases switch, and the message names vcm, the first node that ngspice
checks and one that touches every switch. What was tried, each on the
same deck:

- During the supply ramp every level shifter resolved at the same instant
  as vdd passed 1.5 V. vddd now comes up first, which removed the stops
  during the ramp in most runs.
- ``method=gear``, ``trtol=1``, looser ``abstol``/``vntol``, ``gmin``,
  removing ``rshunt``, KLU instead of SPARSE, step limits from 1 to 20 ns,
  backward Euler (``xmu=0``): each moves the stop, none removes it. The
  longest run with the real clock generator so far reached 81 us of the
  142 us response record.
- With the eight phases from ideal pulse sources (an experiment only, never
  part of the design) the whole filter ran the full 142 us and gave
  -0.05 dB at 1 kHz, 20.09 kHz and 53.8 dB at 100 kHz, as the ladder
  equations of the rounded set predict. Skewing the complements by 1.5 ns or
  slowing the ideal edges to 5 ns did not bring the stops back, so they come
  from transistor drivers switching the large distributed gate load of the
  phase lines, not from the phase timing.
- An estimated wire resistance of 100 ohm on each phase line, between the
  clock generator's drivers and the switches, moved the first stop from
  2.5 us to 7 to 9 us in short trials.

The cause inside the simulator is not found. The decks now use gear with
``trtol=1``, KLU and a 5 ns step limit, and the phase lines carry the wire
resistance. With these the typical corner's response ran its whole 142 us
(48 minutes) and gave -0.048 dB, 20.089 kHz and 53.78 dB, and in CI no
whole-filter run stopped before its bench minutes; the other corners and
the samples have not yet been run to the end.

3.4 Run time set by the clock generator
---------------------------------------

The first whole-circuit run took 9 to 11 s of one core for each clock
period, far over the run-time budget. ngspice's statistics show device
evaluation at 83% of the time, 5.3 Newton iterations a time point and 30% of
the points rejected. clkgen alone needed 650 time points a period: its
non-overlap delays were slow RC ramps into inverters, and the whole circuit
runs at the pace of its fastest local event.

4. Still open
=============

The items below failed and are not fixed yet. Each stands in signoff/pending
where a row covers it.

- bootsw: clock feedthrough at the 2 ns edges takes the largest terminal
  voltage 5 to 7 mV over vdd at every corner (the bootsw_stress row).
- OTA: with the heaviest transfer load (beta 0.5, 3 pF, 2.5 pF integrating
  capacitor) the unity-gain frequency is 5.7 to 8.6 MHz, against 8 MHz. The
  integrators' own loads are lighter (stability bench: 10 to 44 MHz in
  transfer), and settling takes at most 340 ns against 400 ns.
- clkgen: its shifter latch stops at vddd 0.8 V (ss, -40 C, 3.6 V), where the
  lvlshift cell still works; 1.08 V is the specified minimum.
