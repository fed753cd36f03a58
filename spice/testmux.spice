* ------------------------------------------------------------------------------
* testmux.spice    test control decode and integrator output mux
* ------------------------------------------------------------------------------

.subckt testmux rst test_en test_sel0 test_sel1 test_step v1p v1n v2p v2n v3p v3n
+ v4p v4n vtestp vtestn vcm rsth rsthb ten tenb st1 st1b st2 st2b st3 st3b st4 st4b
+ vddd vdd vss

* ------------------------------------------------------------------------------
* Level shifters
* ------------------------------------------------------------------------------
* The shifter buffers drive about 0.4 pF, so reset and enable leave the cell
* straight from them.
xlsrst   rst        rsth  rsthb  vddd  vdd  vss  lvlshift
xlsen    test_en    ten   tenb   vddd  vdd  vss  lvlshift
xlssel0  test_sel0  sel0  sel0b  vddd  vdd  vss  lvlshift
xlssel1  test_sel1  sel1  sel1b  vddd  vdd  vss  lvlshift
xlsstep  test_step  step  stepb  vddd  vdd  vss  lvlshift

* ------------------------------------------------------------------------------
* Channel decode
* ------------------------------------------------------------------------------
* enNb = not (ten and sel == N-1), three-high NAND with wide pull-downs
xe1pa    en1b  ten    vdd     vdd  sg13_hv_pmos  w=1u    l=0.4u   ng=1
xe1pb    en1b  sel1b  vdd     vdd  sg13_hv_pmos  w=1u    l=0.4u   ng=1
xe1pc    en1b  sel0b  vdd     vdd  sg13_hv_pmos  w=1u    l=0.4u   ng=1
xe1na    en1b  ten    e1m1    vss  sg13_hv_nmos  w=1.5u  l=0.45u  ng=1
xe1nb    e1m1  sel1b  e1m2    vss  sg13_hv_nmos  w=1.5u  l=0.45u  ng=1
xe1nc    e1m2  sel0b  vss     vss  sg13_hv_nmos  w=1.5u  l=0.45u  ng=1

xe2pa    en2b  ten    vdd     vdd  sg13_hv_pmos  w=1u    l=0.4u   ng=1
xe2pb    en2b  sel1b  vdd     vdd  sg13_hv_pmos  w=1u    l=0.4u   ng=1
xe2pc    en2b  sel0   vdd     vdd  sg13_hv_pmos  w=1u    l=0.4u   ng=1
xe2na    en2b  ten    e2m1    vss  sg13_hv_nmos  w=1.5u  l=0.45u  ng=1
xe2nb    e2m1  sel1b  e2m2    vss  sg13_hv_nmos  w=1.5u  l=0.45u  ng=1
xe2nc    e2m2  sel0   vss     vss  sg13_hv_nmos  w=1.5u  l=0.45u  ng=1

xe3pa    en3b  ten    vdd     vdd  sg13_hv_pmos  w=1u    l=0.4u   ng=1
xe3pb    en3b  sel1   vdd     vdd  sg13_hv_pmos  w=1u    l=0.4u   ng=1
xe3pc    en3b  sel0b  vdd     vdd  sg13_hv_pmos  w=1u    l=0.4u   ng=1
xe3na    en3b  ten    e3m1    vss  sg13_hv_nmos  w=1.5u  l=0.45u  ng=1
xe3nb    e3m1  sel1   e3m2    vss  sg13_hv_nmos  w=1.5u  l=0.45u  ng=1
xe3nc    e3m2  sel0b  vss     vss  sg13_hv_nmos  w=1.5u  l=0.45u  ng=1

xe4pa    en4b  ten    vdd     vdd  sg13_hv_pmos  w=1u    l=0.4u   ng=1
xe4pb    en4b  sel1   vdd     vdd  sg13_hv_pmos  w=1u    l=0.4u   ng=1
xe4pc    en4b  sel0   vdd     vdd  sg13_hv_pmos  w=1u    l=0.4u   ng=1
xe4na    en4b  ten    e4m1    vss  sg13_hv_nmos  w=1.5u  l=0.45u  ng=1
xe4nb    e4m1  sel1   e4m2    vss  sg13_hv_nmos  w=1.5u  l=0.45u  ng=1
xe4nc    e4m2  sel0   vss     vss  sg13_hv_nmos  w=1.5u  l=0.45u  ng=1

xi1p     en1   en1b   vdd     vdd  sg13_hv_pmos  w=2u    l=0.4u   ng=1
xi1n     en1   en1b   vss     vss  sg13_hv_nmos  w=1u    l=0.45u  ng=1
xi2p     en2   en2b   vdd     vdd  sg13_hv_pmos  w=2u    l=0.4u   ng=1
xi2n     en2   en2b   vss     vss  sg13_hv_nmos  w=1u    l=0.45u  ng=1
xi3p     en3   en3b   vdd     vdd  sg13_hv_pmos  w=2u    l=0.4u   ng=1
xi3n     en3   en3b   vss     vss  sg13_hv_nmos  w=1u    l=0.45u  ng=1
xi4p     en4   en4b   vdd     vdd  sg13_hv_pmos  w=2u    l=0.4u   ng=1
xi4n     en4   en4b   vss     vss  sg13_hv_nmos  w=1u    l=0.45u  ng=1

cen1     en1     vss  10f
cen1b    en1b    vss  10f
cen2     en2     vss  10f
cen2b    en2b    vss  10f
cen3     en3     vss  10f
cen3b    en3b    vss  10f
cen4     en4     vss  10f
cen4b    en4b    vss  10f

* ------------------------------------------------------------------------------
* Step outputs
* ------------------------------------------------------------------------------
* stN = step and enN. The complement takes one small extra inversion, so the
* pair switches within a fraction of a nanosecond.
xs1pa    s1n   step   vdd     vdd  sg13_hv_pmos  w=1u    l=0.4u   ng=1
xs1pb    s1n   en1    vdd     vdd  sg13_hv_pmos  w=1u    l=0.4u   ng=1
xs1na    s1n   step   s1m     vss  sg13_hv_nmos  w=1u    l=0.45u  ng=1
xs1nb    s1m   en1    vss     vss  sg13_hv_nmos  w=1u    l=0.45u  ng=1
xs1dp    st1   s1n    vdd     vdd  sg13_hv_pmos  w=2.5u  l=0.4u   ng=1
xs1dn    st1   s1n    vss     vss  sg13_hv_nmos  w=1u    l=0.45u  ng=1
xs1ip    s1d   s1n    vdd     vdd  sg13_hv_pmos  w=1u    l=0.4u   ng=1
xs1in    s1d   s1n    vss     vss  sg13_hv_nmos  w=0.5u  l=0.45u  ng=1
xs1bp    st1b  s1d    vdd     vdd  sg13_hv_pmos  w=2.5u  l=0.4u   ng=1
xs1bn    st1b  s1d    vss     vss  sg13_hv_nmos  w=1u    l=0.45u  ng=1

xs2pa    s2n   step   vdd     vdd  sg13_hv_pmos  w=1u    l=0.4u   ng=1
xs2pb    s2n   en2    vdd     vdd  sg13_hv_pmos  w=1u    l=0.4u   ng=1
xs2na    s2n   step   s2m     vss  sg13_hv_nmos  w=1u    l=0.45u  ng=1
xs2nb    s2m   en2    vss     vss  sg13_hv_nmos  w=1u    l=0.45u  ng=1
xs2dp    st2   s2n    vdd     vdd  sg13_hv_pmos  w=2.5u  l=0.4u   ng=1
xs2dn    st2   s2n    vss     vss  sg13_hv_nmos  w=1u    l=0.45u  ng=1
xs2ip    s2d   s2n    vdd     vdd  sg13_hv_pmos  w=1u    l=0.4u   ng=1
xs2in    s2d   s2n    vss     vss  sg13_hv_nmos  w=0.5u  l=0.45u  ng=1
xs2bp    st2b  s2d    vdd     vdd  sg13_hv_pmos  w=2.5u  l=0.4u   ng=1
xs2bn    st2b  s2d    vss     vss  sg13_hv_nmos  w=1u    l=0.45u  ng=1

xs3pa    s3n   step   vdd     vdd  sg13_hv_pmos  w=1u    l=0.4u   ng=1
xs3pb    s3n   en3    vdd     vdd  sg13_hv_pmos  w=1u    l=0.4u   ng=1
xs3na    s3n   step   s3m     vss  sg13_hv_nmos  w=1u    l=0.45u  ng=1
xs3nb    s3m   en3    vss     vss  sg13_hv_nmos  w=1u    l=0.45u  ng=1
xs3dp    st3   s3n    vdd     vdd  sg13_hv_pmos  w=2.5u  l=0.4u   ng=1
xs3dn    st3   s3n    vss     vss  sg13_hv_nmos  w=1u    l=0.45u  ng=1
xs3ip    s3d   s3n    vdd     vdd  sg13_hv_pmos  w=1u    l=0.4u   ng=1
xs3in    s3d   s3n    vss     vss  sg13_hv_nmos  w=0.5u  l=0.45u  ng=1
xs3bp    st3b  s3d    vdd     vdd  sg13_hv_pmos  w=2.5u  l=0.4u   ng=1
xs3bn    st3b  s3d    vss     vss  sg13_hv_nmos  w=1u    l=0.45u  ng=1

xs4pa    s4n   step   vdd     vdd  sg13_hv_pmos  w=1u    l=0.4u   ng=1
xs4pb    s4n   en4    vdd     vdd  sg13_hv_pmos  w=1u    l=0.4u   ng=1
xs4na    s4n   step   s4m     vss  sg13_hv_nmos  w=1u    l=0.45u  ng=1
xs4nb    s4m   en4    vss     vss  sg13_hv_nmos  w=1u    l=0.45u  ng=1
xs4dp    st4   s4n    vdd     vdd  sg13_hv_pmos  w=2.5u  l=0.4u   ng=1
xs4dn    st4   s4n    vss     vss  sg13_hv_nmos  w=1u    l=0.45u  ng=1
xs4ip    s4d   s4n    vdd     vdd  sg13_hv_pmos  w=1u    l=0.4u   ng=1
xs4in    s4d   s4n    vss     vss  sg13_hv_nmos  w=0.5u  l=0.45u  ng=1
xs4bp    st4b  s4d    vdd     vdd  sg13_hv_pmos  w=2.5u  l=0.4u   ng=1
xs4bn    st4b  s4d    vss     vss  sg13_hv_nmos  w=1u    l=0.45u  ng=1

* ------------------------------------------------------------------------------
* Test port switches
* ------------------------------------------------------------------------------
* The worst on-resistance, about 2.5 kOhm, is at ss, 125 C and 2.7 V with the
* signal just above vcm. Off leakage at ff and 125 C is near 10 pA per um of
* width, far below 1 nA.
xt1pn    v1p   en1    vtestp  vss  sg13_hv_nmos  w=3u    l=0.45u  ng=2
xt1pp    v1p   en1b   vtestp  vdd  sg13_hv_pmos  w=6u    l=0.4u   ng=2
xt1nn    v1n   en1    vtestn  vss  sg13_hv_nmos  w=3u    l=0.45u  ng=2
xt1np    v1n   en1b   vtestn  vdd  sg13_hv_pmos  w=6u    l=0.4u   ng=2

xt2pn    v2p   en2    vtestp  vss  sg13_hv_nmos  w=3u    l=0.45u  ng=2
xt2pp    v2p   en2b   vtestp  vdd  sg13_hv_pmos  w=6u    l=0.4u   ng=2
xt2nn    v2n   en2    vtestn  vss  sg13_hv_nmos  w=3u    l=0.45u  ng=2
xt2np    v2n   en2b   vtestn  vdd  sg13_hv_pmos  w=6u    l=0.4u   ng=2

xt3pn    v3p   en3    vtestp  vss  sg13_hv_nmos  w=3u    l=0.45u  ng=2
xt3pp    v3p   en3b   vtestp  vdd  sg13_hv_pmos  w=6u    l=0.4u   ng=2
xt3nn    v3n   en3    vtestn  vss  sg13_hv_nmos  w=3u    l=0.45u  ng=2
xt3np    v3n   en3b   vtestn  vdd  sg13_hv_pmos  w=6u    l=0.4u   ng=2

xt4pn    v4p   en4    vtestp  vss  sg13_hv_nmos  w=3u    l=0.45u  ng=2
xt4pp    v4p   en4b   vtestp  vdd  sg13_hv_pmos  w=6u    l=0.4u   ng=2
xt4nn    v4n   en4    vtestn  vss  sg13_hv_nmos  w=3u    l=0.45u  ng=2
xt4np    v4n   en4b   vtestn  vdd  sg13_hv_pmos  w=6u    l=0.4u   ng=2

* Idle tie: the test port rests at vcm whenever test_en is low.
xtcpn    vcm   tenb   vtestp  vss  sg13_hv_nmos  w=3u    l=0.45u  ng=2
xtcpp    vcm   ten    vtestp  vdd  sg13_hv_pmos  w=6u    l=0.4u   ng=2
xtcnn    vcm   tenb   vtestn  vss  sg13_hv_nmos  w=3u    l=0.45u  ng=2
xtcnp    vcm   ten    vtestn  vdd  sg13_hv_pmos  w=6u    l=0.4u   ng=2

ctestp   vtestp  vss  20f
ctestn   vtestn  vss  20f

.ends testmux
