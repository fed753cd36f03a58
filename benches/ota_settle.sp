ota_settle: OTA and CMFB settling in a switched-capacitor integrator
* ------------------------------------------------------------------------------
* ota_settle.sp    OTA settling in a switched-capacitor integrator
* ------------------------------------------------------------------------------
* The integrator samples in phi1 and transfers in phi2. One sample of +0.4 V
* a side steps the outputs by 0.4 V a side, and a later sample of -0.4 V
* brings them back. Settling is timed within each transfer phase against the
* value at its end, to 0.05% of the step.

.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../spice/ota.spice
.include ../spice/cmfb.spice
.include ../spice/bias.spice
.option method=gear reltol=1e-4 itl1=1000

.param vdd    = 3.3
.param beta   = 0.5
.param cl     = 3p
.param cint   = 2.5p
.param cs     = {cint*(1-beta)/beta}
.param vstep  = 0.4

* ------------------------------------------------------------------------------
* Bench switch
* ------------------------------------------------------------------------------
.subckt tg a b on onb vdd vss
xn     a      on     b      vss    sg13_hv_nmos w=20u   l=0.45u ng=4
xp     a      onb    b      vdd    sg13_hv_pmos w=40u   l=0.4u  ng=8
.ends tg

* ------------------------------------------------------------------------------
* Supplies, bias and references
* ------------------------------------------------------------------------------
vdd    vdd    0      {vdd}
vss    vss    0      0
iref   vdd    ibias  10u
xbias  ibias  vbp    vbpc   vbnc   vbn    vdd    vss    bias

vcms   vcms   0      {vdd/2}
rcm    vcms   vcm    100

* ------------------------------------------------------------------------------
* Clocks
* ------------------------------------------------------------------------------
* phi1 starts high so every capacitor plate is tied down at t = 0
vph1   ph1    0      pulse({vdd} 0 490n 2n 2n 520n 1u)
vph1b  ph1b   0      pulse(0 {vdd} 490n 2n 2n 520n 1u)
vph2   ph2    0      pulse(0 {vdd} 510n 2n 2n 478n 1u)
vph2b  ph2b   0      pulse({vdd} 0 510n 2n 2n 478n 1u)
rph1   ph1    phi1   200
rph1b  ph1b   phi1b  200
rph2   ph2    phi2   200
rph2b  ph2b   phi2b  200

* integrator reset, released in the hold phase of the third cycle
vrst   rs     0      pulse({vdd} 0 2.2u 2n 2n 1 2)
vrstb  rsb    0      pulse(0 {vdd} 2.2u 2n 2n 1 2)
rrst   rs     rst    200
rrstb  rsb    rstb   200

* ------------------------------------------------------------------------------
* Input
* ------------------------------------------------------------------------------
* changes only in phi2, while the input switches are open
vinp   inps   0      pwl(0 {vdd/2} 7.6u {vdd/2} 7.61u {vdd/2+vstep} 8.6u {vdd/2+vstep}
+                        8.61u {vdd/2} 9.6u {vdd/2} 9.61u {vdd/2-vstep}
+                        10.6u {vdd/2-vstep} 10.61u {vdd/2})
vinn   inns   0      pwl(0 {vdd/2} 7.6u {vdd/2} 7.61u {vdd/2-vstep} 8.6u {vdd/2-vstep}
+                        8.61u {vdd/2} 9.6u {vdd/2} 9.61u {vdd/2+vstep}
+                        10.6u {vdd/2+vstep} 10.61u {vdd/2})
rinp   inps   inp    100
rinn   inns   inn    100

* ------------------------------------------------------------------------------
* Integrator
* ------------------------------------------------------------------------------
* plain capacitors with their bottom plates on the driven side
xsip   inp    slp    phi1   phi1b  vdd    vss    tg
xsin   inn    sln    phi1   phi1b  vdd    vss    tg
xsgp   vcm    slp    phi2   phi2b  vdd    vss    tg
xsgn   vcm    sln    phi2   phi2b  vdd    vss    tg
csp    srp    slp    {cs}
csn    srn    sln    {cs}
cpsp   slp    vss    {0.1*cs}
cpsn   sln    vss    {0.1*cs}
xsrp   vcm    srp    phi1   phi1b  vdd    vss    tg
xsrn   vcm    srn    phi1   phi1b  vdd    vss    tg
xsvp   srp    vgn    phi2   phi2b  vdd    vss    tg
xsvn   srn    vgp    phi2   phi2b  vdd    vss    tg

cip    vgn    outp   {cint}
cin    vgp    outn   {cint}
cpip   outp   vss    {0.1*cint}
cpin   outn   vss    {0.1*cint}
xrsp   vgn    outp   rst    rstb   vdd    vss    tg
xrsn   vgp    outn   rst    rstb   vdd    vss    tg
cwgp   vgp    vss    10f
cwgn   vgn    vss    10f

clp    outp   vss    {cl}
cln    outn   vss    {cl}

xota   vgp    vgn    outp   outn   cmc    vbp    vbpc   vbnc   vbn    vdd    vss    ota
xcmfb  outp   outn   cmc    vcm    vbn    phi1   phi1b  phi2   phi2b  vdd    vss    cmfb

* the switched CMFB has no DC path, so .op starts it from these
.ic v(cmc)=0.85 v(outp)={vdd/2} v(outn)={vdd/2}

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------
* the transfer phases at 8.5 us and 10.5 us, from the phi2 edge to its end
.control
set num_threads=1
option maxstep=1n
tran 0.5n 11.2u

let tup  = 8.511e-6
let tdn  = 10.511e-6
let vod  = v(outp) - v(outn)
let vocm = (v(outp) + v(outn))/2 - v(vcm)
meas tran vod0u find vod at=8.511e-6
meas tran vodfu find vod at=8.988e-6
meas tran vod0d find vod at=10.511e-6
meas tran vodfd find vod at=10.988e-6
meas tran vocmu find vocm at=8.988e-6
meas tran vocmd find vocm at=10.988e-6

let tol  = 5e-4*abs(vodfu - vod0u)
let erru = abs(vod - vodfu)/tol
meas tran tsu when erru=1 cross=last from=8.511e-6 to=8.985e-6
let tol  = 5e-4*abs(vodfd - vod0d)
let errd = abs(vod - vodfd)/tol
meas tran tsd when errd=1 cross=last from=10.511e-6 to=10.985e-6

let settle_up_ns   = (tsu - tup)*1e9
let settle_down_ns = (tsd - tdn)*1e9
let settle_ns      = max(settle_up_ns, settle_down_ns)
let step_up_v      = vodfu - vod0u
let step_down_v    = vodfd - vod0d
let cm_up_mv       = vocmu*1e3
let cm_down_mv     = vocmd*1e3
let cm_err_mv      = cm_up_mv
if abs(cm_down_mv) > abs(cm_up_mv)
  let cm_err_mv = cm_down_mv
end
print step_up_v step_down_v settle_up_ns settle_down_ns cm_up_mv cm_down_mv
print settle_ns cm_err_mv
.endc

.end
