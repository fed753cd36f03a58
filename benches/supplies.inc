* ------------------------------------------------------------------------------
* supplies.inc    supplies, bias current and vcm, ramped from zero
* ------------------------------------------------------------------------------
* Every run starts from zero (uic) with the ladder in reset. vddd comes up
* first, so the level shifters have their inputs driven while vdd rises and
* never resolve all at once; vdd, vcm and the bias current follow, and every
* bench source ramps within tsup. A DC point of the whole circuit is not used,
* because its floating switched-capacitor nodes make it fail or settle in a
* random state.

vsupd  vddd  0     pwl(0 0 {tsup/4} {vddd})
vsup   vdd   0     pwl(0 0 {tsup/4} 0 {3*tsup/4} {vdd})
vcmsrc vcmx  0     pwl(0 0 {tsup/4} 0 {3*tsup/4} {vdd/2})
rcm    vcmx  vcm   200
ibench vdd   ibias pwl(0 0 {tsup/4} 0 {3*tsup/4} 10u)

* ------------------------------------------------------------------------------
* Time-step comb until the clock starts
* ------------------------------------------------------------------------------
* Every shifter, latch and inverter on vdd passes its threshold while vdd rises
* through 0.4 to 0.8 V, and the amplifiers' outputs then come off the rail
* before any CMFB refresh. Runs stopped there with "timestep too small", each
* a few of the solver's steps into such an event. This source drives nothing.
* Its edges put a breakpoint every 8 ns from the start of the vdd ramp until
* the clock starts; at each the solver restarts at first order with a short
* step. Every 2 ns cost a fifth of a 12 us run; 4, 8 and 16 ns all ran
* through power-up at every corner and sample (doc/failures.rst, section 3.3).
vcomb  comb  0     pulse(0 1 {tsup/4} 8n 8n 8n 32n {3*tsup/128n})
rcomb  comb  0     1meg
