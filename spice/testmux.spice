* ------------------------------------------------------------------------------
* testmux.spice    test control decode and integrator output mux
* ------------------------------------------------------------------------------

.subckt testmux rst test_en test_sel0 test_sel1 test_step v1p v1n v2p v2n v3p v3n
+ v4p v4n vtestp vtestn vcm rsth rsthb ten tenb st1 st2 st3 st4 vddd vdd vss

* ------------------------------------------------------------------------------
* Level shifters
* ------------------------------------------------------------------------------
* stepb is left open. The cell still needs its second buffer, which ends the
* pull-up assist on that side.
xlsrst   rst        rsth   rsthb  vddd  vdd  vss  lvlshift
xlsen    test_en    ten    tenb   vddd  vdd  vss  lvlshift
xlsstep  test_step  step   stepb  vddd  vdd  vss  lvlshift

* ------------------------------------------------------------------------------
* Select latches
* ------------------------------------------------------------------------------
* The selection is held through every measurement, so a bare latch is enough
* and its outputs feed the decode directly. Both still switch in a few ns
* with vddd at 1.08 V.
xs0ip    sel0i  test_sel0  vddd   vddd  sg13_hv_pmos  w=4u    l=0.4u   ng=2   $ weak at 1.08 V and -40 C
xs0in    sel0i  test_sel0  vss    vss   sg13_hv_nmos  w=1u    l=0.45u         $ minimum length
xs0db    sel0b  test_sel0  vss    vss   sg13_hv_nmos  w=4u    l=0.45u  ng=2   $ only vddd on the gate
xs0d     sel0   sel0i      vss    vss   sg13_hv_nmos  w=4u    l=0.45u  ng=2   $ only vddd on the gate
xs0ub    sel0b  sel0       vdd    vdd   sg13_hv_pmos  w=0.3u  l=0.5u          $ flips with vddd at 0.9 V
xs0u     sel0   sel0b      vdd    vdd   sg13_hv_pmos  w=0.3u  l=0.5u          $ flips with vddd at 0.9 V

xs1ip    sel1i  test_sel1  vddd   vddd  sg13_hv_pmos  w=4u    l=0.4u   ng=2   $ weak at 1.08 V and -40 C
xs1in    sel1i  test_sel1  vss    vss   sg13_hv_nmos  w=1u    l=0.45u         $ minimum length
xs1db    sel1b  test_sel1  vss    vss   sg13_hv_nmos  w=4u    l=0.45u  ng=2   $ only vddd on the gate
xs1d     sel1   sel1i      vss    vss   sg13_hv_nmos  w=4u    l=0.45u  ng=2   $ only vddd on the gate
xs1ub    sel1b  sel1       vdd    vdd   sg13_hv_pmos  w=0.3u  l=0.5u          $ flips with vddd at 0.9 V
xs1u     sel1   sel1b      vdd    vdd   sg13_hv_pmos  w=0.3u  l=0.5u          $ flips with vddd at 0.9 V

* ------------------------------------------------------------------------------
* Channel decode
* ------------------------------------------------------------------------------
* A pass tree steers ten to the selected channel. Every branch not taken is
* held at vss, so each enable is driven at all times.
xp12n    en12   sel1b  ten    vss   sg13_hv_nmos  w=1u    l=0.45u         $ small gate loads only
xp12p    en12   sel1   ten    vdd   sg13_hv_pmos  w=2u    l=0.4u          $ small gate loads only
xp12d    en12   sel1   vss    vss   sg13_hv_nmos  w=0.5u  l=0.45u         $ holds the idle branch
xp34n    en34   sel1   ten    vss   sg13_hv_nmos  w=1u    l=0.45u         $ small gate loads only
xp34p    en34   sel1b  ten    vdd   sg13_hv_pmos  w=2u    l=0.4u          $ small gate loads only
xp34d    en34   sel1b  vss    vss   sg13_hv_nmos  w=0.5u  l=0.45u         $ holds the idle branch

xp1n     en1    sel0b  en12   vss   sg13_hv_nmos  w=1u    l=0.45u         $ small gate loads only
xp1p     en1    sel0   en12   vdd   sg13_hv_pmos  w=2u    l=0.4u          $ small gate loads only
xp1d     en1    sel0   vss    vss   sg13_hv_nmos  w=0.5u  l=0.45u         $ holds the idle branch
xp2n     en2    sel0   en12   vss   sg13_hv_nmos  w=1u    l=0.45u         $ small gate loads only
xp2p     en2    sel0b  en12   vdd   sg13_hv_pmos  w=2u    l=0.4u          $ small gate loads only
xp2d     en2    sel0b  vss    vss   sg13_hv_nmos  w=0.5u  l=0.45u         $ holds the idle branch
xp3n     en3    sel0b  en34   vss   sg13_hv_nmos  w=1u    l=0.45u         $ small gate loads only
xp3p     en3    sel0   en34   vdd   sg13_hv_pmos  w=2u    l=0.4u          $ small gate loads only
xp3d     en3    sel0   vss    vss   sg13_hv_nmos  w=0.5u  l=0.45u         $ holds the idle branch
xp4n     en4    sel0   en34   vss   sg13_hv_nmos  w=1u    l=0.45u         $ small gate loads only
xp4p     en4    sel0b  en34   vdd   sg13_hv_pmos  w=2u    l=0.4u          $ small gate loads only
xp4d     en4    sel0b  vss    vss   sg13_hv_nmos  w=0.5u  l=0.45u         $ holds the idle branch

* Complements for the switch PMOS
xi1p     en1b   en1    vdd    vdd   sg13_hv_pmos  w=2u    l=0.4u          $ four switch gates
xi1n     en1b   en1    vss    vss   sg13_hv_nmos  w=1u    l=0.45u         $ four switch gates
xi2p     en2b   en2    vdd    vdd   sg13_hv_pmos  w=2u    l=0.4u          $ four switch gates
xi2n     en2b   en2    vss    vss   sg13_hv_nmos  w=1u    l=0.45u         $ four switch gates
xi3p     en3b   en3    vdd    vdd   sg13_hv_pmos  w=2u    l=0.4u          $ four switch gates
xi3n     en3b   en3    vss    vss   sg13_hv_nmos  w=1u    l=0.45u         $ four switch gates
xi4p     en4b   en4    vdd    vdd   sg13_hv_pmos  w=2u    l=0.4u          $ four switch gates
xi4n     en4b   en4    vss    vss   sg13_hv_nmos  w=1u    l=0.45u         $ four switch gates

cen12    en12   vss    5f
cen34    en34   vss    5f
cen1     en1    vss    10f
cen1b    en1b   vss    10f
cen2     en2    vss    10f
cen2b    en2b   vss    10f
cen3     en3    vss    10f
cen3b    en3b   vss    10f
cen4     en4    vss    10f
cen4b    en4b   vss    10f

* ------------------------------------------------------------------------------
* Step outputs
* ------------------------------------------------------------------------------
* stN passes step while channel N is enabled and is held at vss otherwise,
* so its edges are those of the step buffer.
xst1n    st1    en1    step   vss   sg13_hv_nmos  w=1u    l=0.45u         $ two small gates at the stage
xst1p    st1    en1b   step   vdd   sg13_hv_pmos  w=2u    l=0.4u          $ two small gates at the stage
xst1d    st1    en1b   vss    vss   sg13_hv_nmos  w=0.5u  l=0.45u         $ holds st1 when not selected
xst2n    st2    en2    step   vss   sg13_hv_nmos  w=1u    l=0.45u         $ two small gates at the stage
xst2p    st2    en2b   step   vdd   sg13_hv_pmos  w=2u    l=0.4u          $ two small gates at the stage
xst2d    st2    en2b   vss    vss   sg13_hv_nmos  w=0.5u  l=0.45u         $ holds st2 when not selected
xst3n    st3    en3    step   vss   sg13_hv_nmos  w=1u    l=0.45u         $ two small gates at the stage
xst3p    st3    en3b   step   vdd   sg13_hv_pmos  w=2u    l=0.4u          $ two small gates at the stage
xst3d    st3    en3b   vss    vss   sg13_hv_nmos  w=0.5u  l=0.45u         $ holds st3 when not selected
xst4n    st4    en4    step   vss   sg13_hv_nmos  w=1u    l=0.45u         $ two small gates at the stage
xst4p    st4    en4b   step   vdd   sg13_hv_pmos  w=2u    l=0.4u          $ two small gates at the stage
xst4d    st4    en4b   vss    vss   sg13_hv_nmos  w=0.5u  l=0.45u         $ holds st4 when not selected

* ------------------------------------------------------------------------------
* Test port switches
* ------------------------------------------------------------------------------
* The worst on-resistance, about 2.5 kOhm, is at ss, 125 C and 2.7 V with the
* signal just above vcm. Off leakage at ff and 125 C is near 10 pA per um of
* width, far below 1 nA.
xt1pn    v1p    en1    vtestp vss   sg13_hv_nmos  w=3u    l=0.45u  ng=2   $ 2.5 kOhm with the PMOS
xt1pp    v1p    en1b   vtestp vdd   sg13_hv_pmos  w=6u    l=0.4u   ng=2   $ carries the top of the range
xt1nn    v1n    en1    vtestn vss   sg13_hv_nmos  w=3u    l=0.45u  ng=2   $ 2.5 kOhm with the PMOS
xt1np    v1n    en1b   vtestn vdd   sg13_hv_pmos  w=6u    l=0.4u   ng=2   $ carries the top of the range

xt2pn    v2p    en2    vtestp vss   sg13_hv_nmos  w=3u    l=0.45u  ng=2   $ 2.5 kOhm with the PMOS
xt2pp    v2p    en2b   vtestp vdd   sg13_hv_pmos  w=6u    l=0.4u   ng=2   $ carries the top of the range
xt2nn    v2n    en2    vtestn vss   sg13_hv_nmos  w=3u    l=0.45u  ng=2   $ 2.5 kOhm with the PMOS
xt2np    v2n    en2b   vtestn vdd   sg13_hv_pmos  w=6u    l=0.4u   ng=2   $ carries the top of the range

xt3pn    v3p    en3    vtestp vss   sg13_hv_nmos  w=3u    l=0.45u  ng=2   $ 2.5 kOhm with the PMOS
xt3pp    v3p    en3b   vtestp vdd   sg13_hv_pmos  w=6u    l=0.4u   ng=2   $ carries the top of the range
xt3nn    v3n    en3    vtestn vss   sg13_hv_nmos  w=3u    l=0.45u  ng=2   $ 2.5 kOhm with the PMOS
xt3np    v3n    en3b   vtestn vdd   sg13_hv_pmos  w=6u    l=0.4u   ng=2   $ carries the top of the range

xt4pn    v4p    en4    vtestp vss   sg13_hv_nmos  w=3u    l=0.45u  ng=2   $ 2.5 kOhm with the PMOS
xt4pp    v4p    en4b   vtestp vdd   sg13_hv_pmos  w=6u    l=0.4u   ng=2   $ carries the top of the range
xt4nn    v4n    en4    vtestn vss   sg13_hv_nmos  w=3u    l=0.45u  ng=2   $ 2.5 kOhm with the PMOS
xt4np    v4n    en4b   vtestn vdd   sg13_hv_pmos  w=6u    l=0.4u   ng=2   $ carries the top of the range

* Idle tie: the test port rests at vcm whenever test_en is low.
xtcpn    vcm    tenb   vtestp vss   sg13_hv_nmos  w=3u    l=0.45u  ng=2   $ as the channel switches
xtcpp    vcm    ten    vtestp vdd   sg13_hv_pmos  w=6u    l=0.4u   ng=2   $ as the channel switches
xtcnn    vcm    tenb   vtestn vss   sg13_hv_nmos  w=3u    l=0.45u  ng=2   $ as the channel switches
xtcnp    vcm    ten    vtestn vdd   sg13_hv_pmos  w=6u    l=0.4u   ng=2   $ as the channel switches

ctestp   vtestp vss    20f
ctestn   vtestn vss    20f

.ends testmux
