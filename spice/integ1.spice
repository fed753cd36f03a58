* ------------------------------------------------------------------------------
* integ1.spice    first ladder integrator with bootstrapped input
* ------------------------------------------------------------------------------
* Samples in s and transfers in t (phi1 and phi2 at the top level). The input
* branch samples vin through bootsw; in test mode (ten) it holds vcm instead.
* Branch a of the core is the damping branch, taken from the swapped outputs;
* branch b comes from integ2.

.subckt integ1 vinp vinn bp bn op on vcm s sb sa sab t tb ta tab rsth rsthb st
+ ten tenb vbp vbpc vbnc vbn vdd vss
xcore on op bp bn op on gp gn rp rn abp abn bbp bbn rfbp rfbn vcm
+ s sb sa sab t tb ta tab rsth rsthb st vbp vbpc vbnc vbn vdd vss  stage
xcap  gp gn op on inbp inbn rp rn abp abn rp rn bbp bbn rp rn rfbp rfbn rp rn vss
+ integ1_caps

* ------------------------------------------------------------------------------
* Input branch
* ------------------------------------------------------------------------------
xbsp vinp inbp son sonb vdd vss  bootsw
xbsn vinn inbn son sonb vdd vss  bootsw
xivp inbp vcm  lv  lvb  vdd vss  tgate
xivn inbn vcm  lv  lvb  vdd vss  tgate

* ------------------------------------------------------------------------------
* Input gating: son = s and not ten, lv = t or ten
* ------------------------------------------------------------------------------
xgna sonb s    ny   vss sg13_hv_nmos w=1u l=0.45u
xgnb ny   tenb vss  vss sg13_hv_nmos w=1u l=0.45u
xgpa sonb s    vdd  vdd sg13_hv_pmos w=1u l=0.4u
xgpb sonb tenb vdd  vdd sg13_hv_pmos w=1u l=0.4u
xgia son  sonb vss  vss sg13_hv_nmos w=2u l=0.45u
xgib son  sonb vdd  vdd sg13_hv_pmos w=4u l=0.4u
xgnc lvb  t    vss  vss sg13_hv_nmos w=1u l=0.45u
xgnd lvb  ten  vss  vss sg13_hv_nmos w=1u l=0.45u
xgpc lvb  t    pz   vdd sg13_hv_pmos w=2u l=0.4u
xgpd pz   ten  vdd  vdd sg13_hv_pmos w=2u l=0.4u
xgic lv   lvb  vss  vss sg13_hv_nmos w=1u l=0.45u
xgid lv   lvb  vdd  vdd sg13_hv_pmos w=2u l=0.4u

cwip inbp vss 10f
cwin inbn vss 10f
.ends integ1
