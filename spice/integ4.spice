* ------------------------------------------------------------------------------
* integ4.spice    last ladder integrator, damped, drives the ADC
* ------------------------------------------------------------------------------
* Samples in s and transfers in t (phi2 and phi1 at the top level). Branch a comes
* from integ3, branch b from its own output (damping), with a negative sign.

.subckt integ4 ap an op on vcm s sb sa sab t tb ta tab rsth rsthb st
+ vbp vbpc vbnc vbn vdd vss
xcore ap an op on op on gp gn rp rn abp abn bbp bbn rfbp rfbn vcm
+ s sb sa sab t tb ta tab rsth rsthb st vbp vbpc vbnc vbn vdd vss  stage
xcap  gp gn op on abp abn rp rn bbp bbn rp rn rfbp rfbn rp rn vss  integ4_caps
.ends integ4
