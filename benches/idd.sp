tapir-ladder idd: supply current while filtering a full-scale tone
* ------------------------------------------------------------------------------
* idd.sp    average supply current over 10 periods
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

.param tstop = 20u
.tran {tmax} {tstop} uic
.meas tran isup  avg i(vsup)  from=10u to=20u
.meas tran isupd avg i(vsupd) from=10u to=20u
.meas tran idd_ua param='-(isup+isupd)*1e6'
.meas tran iddd_ua param='-isupd*1e6'
.end
