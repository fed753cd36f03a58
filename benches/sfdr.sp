tapir-ladder sfdr: coherent 10 kHz tone at 1.6 Vppd
* ------------------------------------------------------------------------------
* sfdr.sp    spurious-free range of one settled tone period
* ------------------------------------------------------------------------------
* The tone starts at reset release. The record is the 100 phi2 samples of
* periods 146 to 245: on the ideal ladder the start-up transient is then
* below -80 dBc, because the slowest pole's time constant is 21 periods.

.include benches/levels.inc
.include benches/supplies.inc
.include benches/harness.inc
.include benches/normal.inc

.param trst = 6u
.param vpk  = 0.4

vcmi cmi  0 pwl(0 0 {tsup} {vdd/2})
vinp inpx cmi sin(0 {vpk} 10k {trst})
vinn innx cmi sin(0 {-vpk} 10k {trst})
rinp inpx vinp 1k
rinn innx vinn 1k

* Gear with trtol=1, KLU and a 5 ns step limit: with the trapezoidal method,
* SPARSE or larger steps, long runs stopped with "timestep too small" where
* the phases switch.
.option reltol=1e-4 rshunt=1e12 klu method=gear trtol=1
.tran 5n 247u uic
.control
save v(voutp) v(voutn)
run
wrdata sfdr.txt v(voutp)-v(voutn)
.endc
.end
