ota_ac: OTA and CMFB loop gain in the integrator
* ------------------------------------------------------------------------------
* ota_ac.sp    OTA and CMFB loop gain in the integrator
* ------------------------------------------------------------------------------
* Tian's method at both OTA outputs, differential and common mode, in the
* transfer phase and in the hold phase. Each injection runs in its own copy
* of the circuit with its own bias, so one .ac gives all the loop gains.
*
* Bench-only DC paths, never part of the design:
*   rbig across each feedback capacitor sets the virtual grounds for .op.
*   bcm drives cmc through rbig to vbn + (output common mode - vcm), the
*   level the switched CMFB holds it at, so .op finds the output common mode.
* Their poles sit below 300 Hz, far under the loop crossovers. Larger
* values leave .op without a solution.
* The CMFB clocks are frozen with phi1 high, so bank a is across the outputs.

.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../spice/ota.spice
.include ../spice/cmfb.spice
.include ../spice/bias.spice
.option method=gear reltol=1e-4 itl1=1000

.param vdd    = 3.3

* ------------------------------------------------------------------------------
* Cases
* ------------------------------------------------------------------------------
* transfer phase: lowest feedback factor, heaviest load
.param beta   = 0.5
.param cl     = 3p
.param cint   = 2.5p
* hold phase: feedback through the integrating capacitor alone, light load
.param beta_hold = 0.95
.param cl_hold   = 0.5p
.param cint_hold = 1p

.param rbig   = 1e9

* ------------------------------------------------------------------------------
* One integrator with its OTA, CMFB, bias and probes
* ------------------------------------------------------------------------------
* av_p, av_n, ai_p and ai_n are the AC magnitudes of the probe sources.
.subckt loop vdd vss params: fb=0.5 load=3p cf=2.5p av_p=0 av_n=0 ai_p=0 ai_n=0
* the bias and its bench current draw through vbsup
vbsup  vdd    vddbias dc 0
iref   vddbias ibias 10u
xbias  ibias  vbp    vbpc   vbnc   vbn    vddbias vss   bias

vcms   vcms   vss    {vdd/2}
rcm    vcms   vcm    1k

rph1   vdd    phi1   1k
rph1b  vss    phi1b  1k
rph2   vss    phi2   1k
rph2b  vdd    phi2b  1k

* the OTA draws through vsup, so its own current can be read
vsup   vdd    vddota dc 0
xota   vgp    vgn    otap   otan   cmc    vbp    vbpc   vbnc   vbn    vddota vss    ota
xcmfb  outp   outn   cmc    vcm    vbn    phi1   phi1b  phi2   phi2b  vdd    vss    cmfb

* probes, driver side otap/otan, load side outp/outn
vprbp  outp   otap   dc 0   ac {av_p}
vprbn  outn   otan   dc 0   ac {av_n}
iprbp  vss    otap   dc 0   ac {ai_p}
iprbn  vss    otan   dc 0   ac {ai_n}

* feedback network, the sampling capacitors return to vcm
cfp    vgn    outp   {cf}
cfn    vgp    outn   {cf}
rfp    vgn    outp   {rbig}
rfn    vgp    outn   {rbig}
csp    vgn    vcm    {cf*(1-fb)/fb}
csn    vgp    vcm    {cf*(1-fb)/fb}
cwgp   vgp    vss    10f
cwgn   vgn    vss    10f
clp    outp   vss    {load}
cln    outn   vss    {load}

bcm    cmcdc  vss    v = v(vbn) + (v(outp) + v(outn))/2 - v(vcm)
rcmdc  cmcdc  cmc    {rbig}

* eight high-gain copies at once can leave .op without a solution
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(vgp)={vdd/2} v(vgn)={vdd/2} v(cmc)=0.85
.ends loop

* ------------------------------------------------------------------------------
* Copies
* ------------------------------------------------------------------------------
vdd    vdd    0      {vdd}
vss    vss    0      0

* transfer phase
xtdv   vdd vss loop fb={beta}      load={cl}      cf={cint}      av_p=1 av_n=-1
xtdi   vdd vss loop fb={beta}      load={cl}      cf={cint}      ai_p=1 ai_n=-1
xtcv   vdd vss loop fb={beta}      load={cl}      cf={cint}      av_p=1 av_n=1
xtci   vdd vss loop fb={beta}      load={cl}      cf={cint}      ai_p=1 ai_n=1
* hold phase
xhdv   vdd vss loop fb={beta_hold} load={cl_hold} cf={cint_hold} av_p=1 av_n=-1
xhdi   vdd vss loop fb={beta_hold} load={cl_hold} cf={cint_hold} ai_p=1 ai_n=-1
xhcv   vdd vss loop fb={beta_hold} load={cl_hold} cf={cint_hold} av_p=1 av_n=1
xhci   vdd vss loop fb={beta_hold} load={cl_hold} cf={cint_hold} ai_p=1 ai_n=1

.control
set num_threads=1
op
let cmc_dc_v = v(xtdv.cmc)
let vbn_dc_v = v(xtdv.vbn)
let ocm_dc_v = (v(xtdv.outp) + v(xtdv.outn))/2
let iota_ua  = 1e6*i(v.xtdv.vsup)
let ibias_ua = 1e6*i(v.xtdv.vbsup)
print cmc_dc_v vbn_dc_v ocm_dc_v iota_ua ibias_ua

ac dec 50 10 1g

* Tian: tv from the voltage copy, ti from the current copy. The probe
* currents are 1 a side, so a mode carries 2 in all. A failed meas keeps
* its old value, so fu and phu are cleared to values that fail the limits.
foreach case t h
  let vdrv = v(x{$case}dv.otap) - v(x{$case}dv.otan)
  let vlod = v(x{$case}dv.outp) - v(x{$case}dv.outn)
  let ilod = -(i(v.x{$case}di.vprbp) - i(v.x{$case}di.vprbn))
  let tv   = -vdrv/vlod
  let ti   = -(ilod - 2)/ilod
  let t    = (tv*ti - 1)/(tv + ti + 2)
  let tdb  = db(t)
  let tph  = 180/pi*cph(t)
  let fu   = 0
  let phu  = -180
  meas ac fu when tdb=0 fall=1
  meas ac phu find tph when tdb=0 fall=1
  let ugf_{$case}d_mhz = fu/1e6
  let pm_{$case}d_deg  = 180 + phu

  let vdrv = v(x{$case}cv.otap) + v(x{$case}cv.otan)
  let vlod = v(x{$case}cv.outp) + v(x{$case}cv.outn)
  let ilod = -(i(v.x{$case}ci.vprbp) + i(v.x{$case}ci.vprbn))
  let tv   = -vdrv/vlod
  let ti   = -(ilod - 2)/ilod
  let t    = (tv*ti - 1)/(tv + ti + 2)
  let tdb  = db(t)
  let tph  = 180/pi*cph(t)
  let fu   = 0
  let phu  = -180
  meas ac fu when tdb=0 fall=1
  meas ac phu find tph when tdb=0 fall=1
  let ugf_{$case}c_mhz = fu/1e6
  let pm_{$case}c_deg  = 180 + phu
end

* OTA gain in the voltage copy, where the OTA alone drives its output
let aol_db = db((v(xtdv.otap) - v(xtdv.otan))/(v(xtdv.vgp) - v(xtdv.vgn)))
meas ac dc_gain_db find aol_db at=10

let ugf_mhz   = ugf_td_mhz
let pm_deg    = min(pm_td_deg, pm_hd_deg)
let cm_pm_deg = min(pm_tc_deg, pm_hc_deg)
print ugf_td_mhz pm_td_deg ugf_hd_mhz pm_hd_deg
print ugf_tc_mhz pm_tc_deg ugf_hc_mhz pm_hc_deg
print ugf_mhz pm_deg cm_pm_deg
.endc

.end
