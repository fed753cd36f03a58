tapir-ladder offset: differential output with the input at vcm
* ------------------------------------------------------------------------------
* offset.sp    output offset before trim
* ------------------------------------------------------------------------------
.include benches/levels.inc
.include benches/supplies.inc
.include benches/harness.inc
.include benches/normal.inc

* The output is sampled in phi2 from period 7 to 56. The post script fits the
* settling after reset release and takes its final value, because the slowest
* pole (21 periods) would need about 100 periods to settle within 1%.
.param trst  = 5u
.param tstop = 58u

rinp vcm vinp 1k
rinn vcm vinn 1k

.tran {tmax} {tstop} uic
.control
save v(voutp) v(voutn)
run
wrdata offset.txt v(voutp)-v(voutn)
rusage all
.endc
.end
