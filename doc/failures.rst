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

2. Whole-circuit simulation
===========================

2.1 No DC operating point
-------------------------

The operating point of the whole filter did not converge (gmin and source
stepping failed), because its switched-capacitor nodes have no DC path. Every
bench now starts from zero with ``uic``, ramps the supplies over 1 us with the
ladder in reset, and gives each node a 1e12 ohm shunt (``rshunt``), which is
a time constant of seconds on the smallest capacitor.

2.2 Bench sources ahead of the supply ramp
------------------------------------------

With the supplies ramping, the input sources stood at 1.65 V, the clock and
reset at 1.2 V and the bias current at 10 uA while vdd was still 0.6 V. They
forward-biased junctions into the rising rail, and the run stopped with
"timestep too small". Every bench source now ramps with the supplies, and the
clock starts once they are up.

2.3 Runs stopping with "timestep too small"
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

2.4 Run time set by the clock generator
---------------------------------------

The first whole-circuit run took 9 to 11 s of one core for each clock
period, far over the run-time budget. ngspice's statistics show device
evaluation at 83% of the time, 5.3 Newton iterations a time point and 30% of
the points rejected. clkgen alone needed 650 time points a period: its
non-overlap delays were slow RC ramps into inverters, and the whole circuit
runs at the pace of its fastest local event.
