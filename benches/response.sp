tapir-ladder response: differential step after reset
* ------------------------------------------------------------------------------
* response.sp    impulse response from a step, whole filter
* ------------------------------------------------------------------------------
.include benches/levels.inc
.include benches/supplies.inc
.include benches/harness.inc
.include benches/normal.inc

* Baseline from period 10, step sampled from period 21, then 120 periods: on
* the ideal ladder that record reads within 0.01 dB, 0.1% and 0.2 dB of a
* 250-period one, because the slowest pole's time constant is 21 periods.
.param trst  = 6u
.param tstep = 20.75u
.param vstep = 0.4
.param tstop = 142u

* ------------------------------------------------------------------------------
* Input step, in phi2 away from the sampling edge
* ------------------------------------------------------------------------------
vinp inpx 0 pwl(0 0 {tsup} {vdd/2} {tstep} {vdd/2} {tstep+tedge} {vdd/2+vstep/2})
vinn innx 0 pwl(0 0 {tsup} {vdd/2} {tstep} {vdd/2} {tstep+tedge} {vdd/2-vstep/2})
rinp inpx vinp 1k
rinn innx vinn 1k

* Gear with trtol=1, KLU and a 5 ns step limit: with the trapezoidal method,
* SPARSE or larger steps, long runs stopped with "timestep too small" where
* the phases switch.
.option reltol=1e-4 rshunt=1e12 klu method=gear trtol=1
.tran 5n {tstop} uic
.control
save v(voutp) v(voutn) v(vinp) v(vinn)
run
wrdata response.txt v(voutp)-v(voutn) v(vinp)-v(vinn)
rusage all
.endc
.end
