stability: $case loop gain of one integrator
* ------------------------------------------------------------------------------
* loop.sp    loop gain of one integrator in one phase
* ------------------------------------------------------------------------------
* A template that benches/stability.py fills in. The whole filter runs at a
* static clock level. The amplifier of the integrator under test is broken
* out at its outputs for Tian's probe, and the other three integrators have
* their amplifiers left out and their outputs held at vcm level.

.include $header
.include $netlist
$leaves
.include $levels

* rshunt gives the floating plates of the boot capacitor in a static-on
* bootsw a DC path, without which .op fails at ss and -40 C.
.option method=gear reltol=1e-4 rshunt=1e12

* ------------------------------------------------------------------------------
* Supplies, bias current and vcm
* ------------------------------------------------------------------------------
vsupa    vdd     0       {vdd}
vsupd    vddd    0       {vddd}
vgnd     vss     0       0
vcmsrc   vcmx    0       {vdd/2}
rcm      vcmx    vcm     200
ibench   vdd     ibias   10u

* ------------------------------------------------------------------------------
* Static clock and control levels
* ------------------------------------------------------------------------------
* A high clock holds phi1, a low one phi2.
vclk     clkx    0       {$clock}
rclk     clkx    clk     1k
vctl     ctlx    0       0
rrst     ctlx    rst         1k
rten     ctlx    test_en     1k
rts0     ctlx    test_sel0   1k
rts1     ctlx    test_sel1   1k
rtst     ctlx    test_step   1k

* ------------------------------------------------------------------------------
* Input at vcm level, ADC and test port loads
* ------------------------------------------------------------------------------
vin      inx     0       {vdd/2}
rinp     inx     vinp    1k
rinn     inx     vinn    1k
cadcp    voutp   0       2p
cadcn    voutn   0       2p
ctstp    vtestp  0       2p
ctstn    vtestn  0       2p

* ------------------------------------------------------------------------------
* Filter
* ------------------------------------------------------------------------------
$ladder

* ------------------------------------------------------------------------------
* Amplifier under test and probes
* ------------------------------------------------------------------------------
* Probe voltage sources from the load side to the driver side, current
* sources into the driver side. The control block sets their AC levels.
vampsup  vdd     ampvdd  0
xamp     $amp  ota
vprbp    $outp   prbp    dc 0 ac 0
vprbn    $outn   prbn    dc 0 ac 0
iprbp    vss     prbp    dc 0 ac 0
iprbn    vss     prbn    dc 0 ac 0

* ------------------------------------------------------------------------------
* Bench-only DC paths
* ------------------------------------------------------------------------------
* rdc across each integrating capacitor gives the virtual grounds a DC level.
* cmc has no DC path at a static clock, so bcm holds it at vbn + (output
* common mode - vcm), where the switched CMFB keeps it. The values are low
* enough that rshunt on the unit capacitors' inner nodes moves neither net
* by more than a few mV, and their poles sit below 20 kHz, far under the
* crossovers.
rdcp     $inn  $outp  10meg
rdcn     $inp  $outn  10meg
bcm      cmcdc   vss     v = v($vbn) + (v($outp) + v($outn))/2 - v(vcm)
rcmdc    cmcdc   $cmc  100meg
.nodeset v($outp)={vdd/2} v($outn)={vdd/2} v($inp)={vdd/2} v($inn)={vdd/2}

* ------------------------------------------------------------------------------
* Other integrators held
* ------------------------------------------------------------------------------
* Bench sources stand in for their amplifiers: outputs and virtual grounds at
* vcm level, cmc on vbn.
vhold    hold    0       {vdd/2}
$held

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let dc_ocm  = (v($outp) + v($outn))/2
let dc_vod  = v($outp) - v($outn)
let dc_cmc  = v($cmc)
let dc_vcm  = v(vcm)
let dc_on   = v($phase_on)
let dc_off  = v($phase_off)
let dc_iamp = i(vampsup)
echo "dc_ocm_v = $$&dc_ocm"
echo "dc_vod_v = $$&dc_vod"
echo "dc_cmc_v = $$&dc_cmc"
echo "dc_vcm_v = $$&dc_vcm"
echo "dc_on_v = $$&dc_on"
echo "dc_off_v = $$&dc_off"
echo "dc_iamp_a = $$&dc_iamp"

* differential, voltage then current
alter vprbp acmag=1
alter vprbn acmag=-1
ac dec 40 1k 1g
let dm_vdrv = v(prbp) - v(prbn)
let dm_vlod = v($outp) - v($outn)
set dmv = $$curplot
alter vprbp acmag=0
alter vprbn acmag=0
alter iprbp acmag=1
alter iprbn acmag=-1
ac dec 40 1k 1g
let dm_ilod = -(i(vprbp) - i(vprbn))
set dmi = $$curplot

* common mode, voltage then current
alter iprbp acmag=0
alter iprbn acmag=0
alter vprbp acmag=1
alter vprbn acmag=1
ac dec 40 1k 1g
let cm_vdrv = v(prbp) + v(prbn)
let cm_vlod = v($outp) + v($outn)
set cmv = $$curplot
alter vprbp acmag=0
alter vprbn acmag=0
alter iprbp acmag=1
alter iprbn acmag=1
ac dec 40 1k 1g
let cm_ilod = -(i(vprbp) + i(vprbn))

let dm_vdrv = {$$dmv}.dm_vdrv
let dm_vlod = {$$dmv}.dm_vlod
let dm_ilod = {$$dmi}.dm_ilod
let cm_vdrv = {$$cmv}.cm_vdrv
let cm_vlod = {$$cmv}.cm_vlod
wrdata $result dm_vdrv dm_vlod dm_ilod cm_vdrv cm_vlod cm_ilod
.endc
.end
