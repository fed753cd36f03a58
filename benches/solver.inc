* ------------------------------------------------------------------------------
* solver.inc    transient solver setting of every whole-circuit deck
* ------------------------------------------------------------------------------
* Every deck that runs the clock generator into the integrators takes this
* setting and .tran {tmax} {tstop} uic. It holds only because no transition in
* the circuit regenerates faster than the solver can follow. A step that
* diverges on a clock edge is never recovered, because the PSP devices restart
* it from the diverged Newton iterate. trtol=3 holds the truncation error
* tighter than the default 7, so the steps across a phase edge stay short;
* reltol 2e-3 alone stopped on phase edges at ss_cold and under three samples.
* tmax is the step limit (the .tran step, below tstop/50). The setting counts
* as robust only where the runs also end with it doubled (doc/runtime.rst).
.param tmax  = 20n
.option method=gear reltol=2e-3 trtol=3 rshunt=1e12 klu

* ngspice lowers trtol to 1 in any deck that holds an XSPICE device (the
* selftest deck's sequencer and bridges) unless xtrtol is set; this keeps the
* same trtol there. It changes nothing in a deck without XSPICE devices.
.control
set xtrtol=3
.endc

