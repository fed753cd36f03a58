* ------------------------------------------------------------------------------
* normal.inc    reset until trst, then normal operation
* ------------------------------------------------------------------------------
vrst  rstx 0 pwl(0 0 {tsup} {vddd} {trst} {vddd} {trst+tedge} 0)
rrst  rstx rst 1k
vten  tenx 0 0
rten  tenx test_en 1k
vts0  ts0x 0 0
rts0  ts0x test_sel0 1k
vts1  ts1x 0 0
rts1  ts1x test_sel1 1k
vtst  tstx 0 0
rtst  tstx test_step 1k

