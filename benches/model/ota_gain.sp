tapir-ladder model: OTA open-loop gain in the integrator
* ------------------------------------------------------------------------------
* ota_gain.sp    OTA open-loop gain in the integrator
* ------------------------------------------------------------------------------
* The OTA in its transfer-phase feedback network, with the loads and DC
* paths of the ota_ac bench. The gain is read at 10 Hz, far below the
* dominant pole, from the OTA's own output over its own input.
.include ${header}
.include ${netlist}

.param beta = 0.5
.param cl   = 3p
.param cint = 2.5p
.param rbig = 1e9

vdd    vdd    0      {vdd}
iref   vdd    ibias  10u
xbias  ibias  vbp    vbpc   vbnc   vbn    vdd    0      bias
vcms   vcms   0      {vdd/2}
rcm    vcms   vcm    1k
rph1   vdd    phi1   1k
rph1b  0      phi1b  1k
rph2   0      phi2   1k
rph2b  vdd    phi2b  1k

xota   vgp    vgn    otap   otan   cmc    vbp    vbpc   vbnc   vbn    vdd    0      ota
xcmfb  outp   outn   cmc    vcm    vbn    phi1   phi1b  phi2   phi2b  vdd    0      cmfb
vprbp  outp   otap   dc 0   ac 1
vprbn  outn   otan   dc 0   ac -1

* feedback network, the sampling capacitors return to vcm
cfp    vgn    outp   {cint}
cfn    vgp    outn   {cint}
rfp    vgn    outp   {rbig}
rfn    vgp    outn   {rbig}
csp    vgn    vcm    {cint*(1-beta)/beta}
csn    vgp    vcm    {cint*(1-beta)/beta}
clp    outp   0      {cl}
cln    outn   0      {cl}
bcm    cmcdc  0      v = v(vbn) + (v(outp) + v(outn))/2 - v(vcm)
rcmdc  cmcdc  cmc    {rbig}
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(vgp)={vdd/2} v(vgn)={vdd/2} v(cmc)=0.85

.option method=gear reltol=1e-4 itl1=1000
.control
set num_threads=1
ac dec 10 10 100
let gain = mag((v(otap) - v(otan))/(v(vgp) - v(vgn)))
let ota_gain = gain[0]
set gain_text = "$$&ota_gain"
op
let ocm_v = (v(outp) + v(outn))/2
echo @begin ota
echo ota_gain = $$gain_text
print ocm_v
echo @end ota
quit
.endc
.end
