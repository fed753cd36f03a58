* ------------------------------------------------------------------------------
* integ2.spice    ladder integrator with two coupling branches
* ------------------------------------------------------------------------------
* Samples in s and transfers in t (phi2 and phi1 at the top level). Branch a comes
* from integ1, branch b from integ3, with a negative sign.

.subckt integ2 ap an bp bn op on vcm s sb sa sab t tb ta tab rsth rsthb st
+ vbp vbpc vbnc vbn vdd vss
xcore ap an bp bn op on gp gn rp rn abp abn bbp bbn rfbp rfbn vcm
+ s sb sa sab t tb ta tab rsth rsthb st vbp vbpc vbnc vbn vdd vss  stage
xcap  gp gn op on abp abn rp rn bbp bbn rp rn rfbp rfbn rp rn vss  integ2_caps
.ends integ2
