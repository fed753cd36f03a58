tapir-ladder sfdr: coherent 10 kHz tone at 1.6 Vppd
* ------------------------------------------------------------------------------
* sfdr.sp    spurious-free range of one settled tone period
* ------------------------------------------------------------------------------
* The tone starts at reset release. The record is the 100 phi2 samples of
* periods 145 to 244: on the ideal ladder the start-up transient is then
* below -80 dBc, because the slowest pole's time constant is 21 periods.

.include benches/levels.inc
.include benches/supplies.inc
.include benches/harness.inc
.include benches/normal.inc

.param trst = 5u
.param vpk  = 0.4
.param fin  = 10k

vcmi cmi  0 pwl(0 0 {tsup} {vdd/2})
vinp inpx cmi sin(0 {vpk} {fin} {trst})
vinn innx cmi sin(0 {-vpk} {fin} {trst})
rinp inpx vinp 1k
rinn innx vinn 1k

.param tstop = 246u
.tran {tmax} {tstop} uic
.control
save v(voutp) v(voutn)
run
wrdata sfdr.txt v(voutp)-v(voutn)
rusage all
.endc
.end
