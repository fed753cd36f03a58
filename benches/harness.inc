* ------------------------------------------------------------------------------
* harness.inc    surroundings of the whole filter in every bench
* ------------------------------------------------------------------------------
* The 1 MHz clock and the ADC's 2 pF a side on both output pairs. Supplies
* come from supplies.inc or the deck; control and signal sources are the
* deck's own, each through 1 kOhm with 2 ns edges.

.param tclk  = 1u
.param tedge = 2n
.param tsup  = 2u

.include benches/solver.inc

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
