tapir-ladder idd: supply current while filtering a full-scale tone
* ------------------------------------------------------------------------------
* idd.sp    average vdd current over 10 periods
* ------------------------------------------------------------------------------
.include benches/levels.inc
.include benches/supplies.inc
.include benches/harness.inc
.include benches/normal.inc

.param trst = 4u
.param vpk  = 0.4

* 10 kHz tone at 1.6 Vppd
vcmi cmi  0 pwl(0 0 {tsup} {vdd/2})
vinp inpx cmi sin(0 {vpk} 10k {trst})
vinn innx cmi sin(0 {-vpk} 10k {trst})
rinp inpx vinp 1k
rinn innx vinn 1k

* Gear with trtol=1, KLU and a 5 ns step limit: with the trapezoidal method,
* SPARSE or larger steps, long runs stopped with "timestep too small" where
* the phases switch.
.option reltol=1e-4 rshunt=1e12 klu method=gear trtol=1
.tran 5n 20u uic
.meas tran isup avg i(vsup) from=10u to=20u
.meas tran idd_ua param='-isup*1e6'
.end
