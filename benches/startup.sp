tapir-ladder startup: supply ramp with the clock running
* ------------------------------------------------------------------------------
* startup.sp    time until every output common mode reaches vcm
* ------------------------------------------------------------------------------
.include benches/levels.inc
.include benches/harness.inc

.param tramp = 10u

* ------------------------------------------------------------------------------
* Ramped supplies; vcm follows vdd as the ADC's would
* ------------------------------------------------------------------------------
vsupd  vddd  0     pwl(0 0 {tsup/4} {vddd})
vsup   vdd   0     pwl(0 0 {tsup/4} 0 {tsup/4+tramp} {vdd})
vcmsrc vcmx  0     pwl(0 0 {tsup/4} 0 {tsup/4+tramp} {vdd/2})
rcm    vcmx  vcm   200
ibench vdd   ibias pwl(0 0 {tsup/4} 0 {tsup/4+tramp} 10u)

* Breakpoints every 8 ns over the ramp, as in supplies.inc, because every
* latch and inverter on vdd passes its threshold while vdd rises. This
* source drives nothing.
vcomb  comb  0     pulse(0 1 {tsup/4} 8n 8n 8n 32n {tramp/32n})
rcomb  comb  0     1meg

rinp vcm vinp 1k
rinn vcm vinn 1k
vrst  rstx 0 0
rrst  rstx rst 1k
vten  tenx 0 0
rten  tenx test_en 1k
vts0  ts0x 0 0
rts0  ts0x test_sel0 1k
vts1  ts1x 0 0
rts1  ts1x test_sel1 1k
vtst  tstx 0 0
rtst  tstx test_step 1k

* The record ends at 30 us, over twice the slowest start-up measured (12.75 us
* at ff_hot). The post script fails a run whose record ends unsettled, so a
* start-up between 28 and 50 us fails this bench although it would meet the
* 50 us limit; it can never pass a start-up that misses it.
.param tstop = 30u
.tran {tmax} {tstop} uic
.control
save v(vcm) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.x3p) v(xdut.x3n) v(voutp) v(voutn)
run
wrdata startup.txt v(vcm) (v(xdut.x1p)+v(xdut.x1n))/2 (v(xdut.x2p)+v(xdut.x2n))/2 (v(xdut.x3p)+v(xdut.x3n))/2 (v(voutp)+v(voutn))/2
.endc
.end
