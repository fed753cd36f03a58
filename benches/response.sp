tapir-ladder response: differential step after reset
* ------------------------------------------------------------------------------
* response.sp    impulse response from a step, whole filter
* ------------------------------------------------------------------------------
.include benches/levels.inc
.include benches/supplies.inc
.include benches/harness.inc
.include benches/normal.inc

* Reset until 5 us, the record from period 7, the step sampled from period
* 19, then 41 periods. The post script identifies the filter's difference
* equation from that record, so the slowest pole (21 periods) need not
* settle inside it. Twelve periods before the step keep the offset's own
* settling apart from the step's.
.param trst  = 5u
.param tstep = 18.75u
.param vstep = 0.4
.param tstop = 61u

* ------------------------------------------------------------------------------
* Input step, in phi2 away from the sampling edge
* ------------------------------------------------------------------------------
vinp inpx 0 pwl(0 0 {tsup} {vdd/2} {tstep} {vdd/2} {tstep+tedge} {vdd/2+vstep/2})
vinn innx 0 pwl(0 0 {tsup} {vdd/2} {tstep} {vdd/2} {tstep+tedge} {vdd/2-vstep/2})
rinp inpx vinp 1k
rinn innx vinn 1k

.tran {tmax} {tstop} uic
.control
save v(voutp) v(voutn) v(vinp) v(vinn)
run
wrdata response.txt v(voutp)-v(voutn) v(vinp)-v(vinn)
rusage all
.endc
.end
