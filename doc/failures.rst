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

Long runs stopped at different points with "timestep too small", always
naming vcm (or the node that feeds it), whatever source impedance or
decoupling vcm had. Three causes were found. During the supply ramp every
level shifter resolved at the same instant as vdd passed about 1.5 V; vddd
now comes up first, so the shifters follow vdd instead. The SPARSE solver
failed at points where KLU continues; the whole-circuit decks use KLU
(``.noise`` does not, because KLU breaks it there). The remaining stops fall
where clkgen's slow delay lines swing through their squaring inverters just
after a clock edge. ``method=gear`` and looser tolerances only moved the
stops. A first attempt that blamed the integration method was wrong.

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
