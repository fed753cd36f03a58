tapir-ladder selftest: reference-charge step into each integrator
* ------------------------------------------------------------------------------
* selftest.sp    production test sequence driven as a tester would
* ------------------------------------------------------------------------------
* Each 12 us block resets the ladder, selects one integrator on the test
* port, waits 6 us, strobes a baseline, steps, and strobes again. The step is
* one clock wide, launched on the rising clock edge for integ1 and integ3 and
* on the falling edge for integ2 and integ4, so it covers the whole sampling
* phase of the selected integrator.

.include benches/levels.inc
.include benches/supplies.inc
.include benches/harness.inc

rinp vcm vinp 1k
rinn vcm vinn 1k

* ------------------------------------------------------------------------------
* Tester sequence
* ------------------------------------------------------------------------------
vrst  rstx 0 pwl(0 0 {tsup} {vddd} 2u {vddd} 2.002u 0 12u 0 12.002u {vddd} 14u {vddd} 14.002u 0
+ 24u 0 24.002u {vddd} 26u {vddd} 26.002u 0 36u 0 36.002u {vddd} 38u {vddd} 38.002u 0)
vten  tenx 0 pwl(0 0 {tsup/4} {vddd})
vts0  ts0x 0 pwl(0 0 12u 0 12.002u {vddd} 24u {vddd} 24.002u 0 36u 0 36.002u {vddd})
vts1  ts1x 0 pwl(0 0 24u 0 24.002u {vddd})
vtst  tstx 0 pwl(0 0 9u 0 9.002u {vddd} 10u {vddd} 10.002u 0
+ 21.5u 0 21.502u {vddd} 22.5u {vddd} 22.502u 0
+ 33u 0 33.002u {vddd} 34u {vddd} 34.002u 0
+ 45.5u 0 45.502u {vddd} 46.5u {vddd} 46.502u 0)
rrst  rstx rst 1k
rten  tenx test_en 1k
rts0  ts0x test_sel0 1k
rts1  ts1x test_sel1 1k
rtst  tstx test_step 1k

.param tstop = 48u
.tran {tmax} {tstop} uic
.control
save v(vtestp) v(vtestn)
run
wrdata selftest.txt v(vtestp)-v(vtestn) (v(vtestp)+v(vtestn))/2
.endc
.end
