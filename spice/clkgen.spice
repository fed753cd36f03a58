* ------------------------------------------------------------------------------
* clkgen.spice    two-phase non-overlapping clock with advanced phases
* ------------------------------------------------------------------------------

.subckt clkgen clk phi1 phi1b phi1a phi1ab phi2 phi2b phi2a phi2ab vddd vdd vss

* ------------------------------------------------------------------------------
* Clock level shift
* ------------------------------------------------------------------------------
* A bare latch drives the gates below directly, because the buffered lvlshift
* cell would add two more transition events to every clock edge. The
* pull-downs see only vddd, so they are wide against short, narrow pull-ups.
* The latch still switches with vddd at 0.9 V (ss, -40 C, vdd 3.6 V).
xinp     clkb    clk     vddd    vddd  sg13_hv_pmos  w=2u     l=0.4u   ng=1
xinn     clkb    clk     vss     vss   sg13_hv_nmos  w=0.5u   l=0.45u  ng=1
xpdb     ckb     clk     vss     vss   sg13_hv_nmos  w=4u     l=0.45u  ng=1
xpd      ck      clkb    vss     vss   sg13_hv_nmos  w=4u     l=0.45u  ng=1
xpub     ckb     ck      vdd     vdd   sg13_hv_pmos  w=0.3u   l=0.5u   ng=1
xpu      ck      ckb     vdd     vdd   sg13_hv_pmos  w=0.3u   l=0.5u   ng=1
cck      ck      vss     5f
cckb     ckb     vss     5f

* ------------------------------------------------------------------------------
* Ramp bias
* ------------------------------------------------------------------------------
* About 1.5 uA in each branch at 3.3 V and 27 C.
xbref    nbias   vss     vdd     vdd   sg13_hv_pmos  w=0.3u   l=20u    ng=1
xbn      nbias   nbias   vss     vss   sg13_hv_nmos  w=1u     l=4u     ng=1
xbm      pbias   nbias   vss     vss   sg13_hv_nmos  w=1u     l=4u     ng=1
xbp      pbias   pbias   vdd     vdd   sg13_hv_pmos  w=2u     l=4u     ng=1

* ------------------------------------------------------------------------------
* First delay: advance of the a phases
* ------------------------------------------------------------------------------
* Each delay is a linear ramp, a mirrored current into a small MIM, both up and
* down, so the two clock edges see the same delay. The small squaring
* inverter drives only one inverter, which keeps its slow edge away from the
* output drivers. The MIM bottom plate sits on vss, which shorts its plate
* parasitic.
xr1p     ramp1   ckb     ramp1u  vdd   sg13_hv_pmos  w=0.3u   l=0.4u   ng=1
xr1pm    ramp1u  pbias   vdd     vdd   sg13_hv_pmos  w=2u     l=4u     ng=1
xr1n     ramp1   ckb     ramp1d  vss   sg13_hv_nmos  w=0.3u   l=0.45u  ng=1
xr1nm    ramp1d  nbias   vss     vss   sg13_hv_nmos  w=1.2u   l=4u     ng=1
xr1c     ramp1   vss     cap_cmim  w=2.5u  l=2.5u
xs1p     sq1     ramp1   vdd     vdd   sg13_hv_pmos  w=0.6u   l=0.4u   ng=1
xs1n     sq1     ramp1   vss     vss   sg13_hv_nmos  w=0.3u   l=0.45u  ng=1
xt1p     ck1     sq1     vdd     vdd   sg13_hv_pmos  w=0.6u   l=0.4u   ng=1
xt1n     ck1     sq1     vss     vss   sg13_hv_nmos  w=0.3u   l=0.45u  ng=1
xu1p     ck1b    ck1     vdd     vdd   sg13_hv_pmos  w=0.6u   l=0.4u   ng=1
xu1n     ck1b    ck1     vss     vss   sg13_hv_nmos  w=0.3u   l=0.45u  ng=1
cck1     ck1     vss     10f
cck1b    ck1b    vss     10f

* ------------------------------------------------------------------------------
* Second delay: non-overlap
* ------------------------------------------------------------------------------
xr2p     ramp2   ck1b    ramp2u  vdd   sg13_hv_pmos  w=0.3u   l=0.4u   ng=1
xr2pm    ramp2u  pbias   vdd     vdd   sg13_hv_pmos  w=1.3u   l=4u     ng=1
xr2n     ramp2   ck1b    ramp2d  vss   sg13_hv_nmos  w=0.3u   l=0.45u  ng=1
xr2nm    ramp2d  nbias   vss     vss   sg13_hv_nmos  w=0.8u   l=4u     ng=1
xr2c     ramp2   vss     cap_cmim  w=2.5u  l=2.5u
xs2p     sq2     ramp2   vdd     vdd   sg13_hv_pmos  w=0.6u   l=0.4u   ng=1
xs2n     sq2     ramp2   vss     vss   sg13_hv_nmos  w=0.3u   l=0.45u  ng=1
xt2p     ck2     sq2     vdd     vdd   sg13_hv_pmos  w=0.6u   l=0.4u   ng=1
xt2n     ck2     sq2     vss     vss   sg13_hv_nmos  w=0.3u   l=0.45u  ng=1
xu2p     ck2b    ck2     vdd     vdd   sg13_hv_pmos  w=0.6u   l=0.4u   ng=1
xu2n     ck2b    ck2     vss     vss   sg13_hv_nmos  w=0.3u   l=0.45u  ng=1
cck2     ck2     vss     10f
cck2b    ck2b    vss     10f

* ------------------------------------------------------------------------------
* Output drivers
* ------------------------------------------------------------------------------
* Every output is a single NOR or NAND of ck, ck1 (ck after the first delay)
* and ck2 (after both). A true output and its complement therefore switch at
* the same instant, and each a phase rises with its main phase. The sizes give
* 4.4 ns edges into 0.4 pF at ss, 125 C, 2.7 V, with series devices twice as
* wide as parallel ones.
xd1pa    phi1m   ck1b    vdd     vdd   sg13_hv_pmos  w=5u     l=0.4u   ng=1
xd1pb    phi1    ck2b    phi1m   vdd   sg13_hv_pmos  w=5u     l=0.4u   ng=1
xd1na    phi1    ck1b    vss     vss   sg13_hv_nmos  w=1u     l=0.45u  ng=1
xd1nb    phi1    ck2b    vss     vss   sg13_hv_nmos  w=1u     l=0.45u  ng=1

xd1bpa   phi1b   ck1     vdd     vdd   sg13_hv_pmos  w=2.5u   l=0.4u   ng=1
xd1bpb   phi1b   ck2     vdd     vdd   sg13_hv_pmos  w=2.5u   l=0.4u   ng=1
xd1bna   phi1b   ck1     phi1bm  vss   sg13_hv_nmos  w=2u     l=0.45u  ng=1
xd1bnb   phi1bm  ck2     vss     vss   sg13_hv_nmos  w=2u     l=0.45u  ng=1

xd1apa   phi1am  ckb     vdd     vdd   sg13_hv_pmos  w=5u     l=0.4u   ng=1
xd1apb   phi1a   ck2b    phi1am  vdd   sg13_hv_pmos  w=5u     l=0.4u   ng=1
xd1ana   phi1a   ckb     vss     vss   sg13_hv_nmos  w=1u     l=0.45u  ng=1
xd1anb   phi1a   ck2b    vss     vss   sg13_hv_nmos  w=1u     l=0.45u  ng=1

xd1abpa  phi1ab  ck      vdd     vdd   sg13_hv_pmos  w=2.5u   l=0.4u   ng=1
xd1abpb  phi1ab  ck2     vdd     vdd   sg13_hv_pmos  w=2.5u   l=0.4u   ng=1
xd1abna  phi1ab  ck      phi1abm vss   sg13_hv_nmos  w=2u     l=0.45u  ng=1
xd1abnb  phi1abm ck2     vss     vss   sg13_hv_nmos  w=2u     l=0.45u  ng=1

xd2pa    phi2m   ck1     vdd     vdd   sg13_hv_pmos  w=5u     l=0.4u   ng=1
xd2pb    phi2    ck2     phi2m   vdd   sg13_hv_pmos  w=5u     l=0.4u   ng=1
xd2na    phi2    ck1     vss     vss   sg13_hv_nmos  w=1u     l=0.45u  ng=1
xd2nb    phi2    ck2     vss     vss   sg13_hv_nmos  w=1u     l=0.45u  ng=1

xd2bpa   phi2b   ck1b    vdd     vdd   sg13_hv_pmos  w=2.5u   l=0.4u   ng=1
xd2bpb   phi2b   ck2b    vdd     vdd   sg13_hv_pmos  w=2.5u   l=0.4u   ng=1
xd2bna   phi2b   ck1b    phi2bm  vss   sg13_hv_nmos  w=2u     l=0.45u  ng=1
xd2bnb   phi2bm  ck2b    vss     vss   sg13_hv_nmos  w=2u     l=0.45u  ng=1

xd2apa   phi2am  ck      vdd     vdd   sg13_hv_pmos  w=5u     l=0.4u   ng=1
xd2apb   phi2a   ck2     phi2am  vdd   sg13_hv_pmos  w=5u     l=0.4u   ng=1
xd2ana   phi2a   ck      vss     vss   sg13_hv_nmos  w=1u     l=0.45u  ng=1
xd2anb   phi2a   ck2     vss     vss   sg13_hv_nmos  w=1u     l=0.45u  ng=1

xd2abpa  phi2ab  ckb     vdd     vdd   sg13_hv_pmos  w=2.5u   l=0.4u   ng=1
xd2abpb  phi2ab  ck2b    vdd     vdd   sg13_hv_pmos  w=2.5u   l=0.4u   ng=1
xd2abna  phi2ab  ckb     phi2abm vss   sg13_hv_nmos  w=2u     l=0.45u  ng=1
xd2abnb  phi2abm ck2b    vss     vss   sg13_hv_nmos  w=2u     l=0.45u  ng=1

.ends clkgen
