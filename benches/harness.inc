* ------------------------------------------------------------------------------
* harness.inc    surroundings of the whole filter in every bench
* ------------------------------------------------------------------------------
* The 1 MHz clock and the ADC's 2 pF a side on both output pairs. Supplies
* come from supplies.inc or the deck; control and signal sources are the
* deck's own, each through 1 kOhm with 2 ns edges.

.param tclk  = 1u
.param tedge = 2n
.param tsup  = 2u

* ------------------------------------------------------------------------------
* Solver
* ------------------------------------------------------------------------------
* Every whole-filter deck runs with this setting and .tran {tmax} {tstop} uic.
* It holds only because no transition in the circuit regenerates faster than
* the solver can follow. A step that diverges on a clock edge is never
* recovered, because the PSP devices restart it from the diverged Newton
* iterate. trtol=3 holds the truncation error tighter than the default 7,
* so the steps across a phase edge stay short; reltol 2e-3 alone stopped on
* phase edges at ss_cold and under three samples. tmax is the step limit
* (the .tran step, below tstop/50). The setting counts as robust only where
* the runs also end with it doubled (doc/runtime.rst).
.param tmax  = 20n
.option method=gear reltol=2e-3 trtol=3 rshunt=1e12 klu

* ------------------------------------------------------------------------------
* Clock: high in phi1, starting once the supplies are up
* ------------------------------------------------------------------------------
vclk   clkx  0     pulse(0 {vddd} {tsup} {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk   clkx  clk   1k

* ------------------------------------------------------------------------------
* ADC inputs
* ------------------------------------------------------------------------------
cadcp  voutp  0 2p
cadcn  voutn  0 2p
ctstp  vtestp 0 2p
ctstn  vtestn 0 2p

xdut vinp vinn voutp voutn vcm ibias clk rst test_en test_sel0 test_sel1 test_step
+ vtestp vtestn vdd vddd 0  tapir_ladder
