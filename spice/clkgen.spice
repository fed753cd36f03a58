* ------------------------------------------------------------------------------
* clkgen.spice    two-phase non-overlapping clock with advanced phases
* ------------------------------------------------------------------------------

.subckt clkgen clk phi1 phi1b phi1a phi1ab phi2 phi2b phi2a phi2ab vddd vdd vss

* ------------------------------------------------------------------------------
* Clock level shift
* ------------------------------------------------------------------------------
xshift   clk  ck  ckb  vddd  vdd  vss  lvlshift
cck      ck     vss  10f
cckb     ckb    vss  10f

* ------------------------------------------------------------------------------
* Non-overlap latch
* ------------------------------------------------------------------------------
* Each request is held off until the other phase has passed its delay line,
* so the gap between phases is one NOR plus one delay line.
xnor1pa  nor1m   ckb     vdd    vdd  sg13_hv_pmos  w=2u    l=0.4u   ng=1
xnor1pb  req1    late2   nor1m  vdd  sg13_hv_pmos  w=2u    l=0.4u   ng=1
xnor1na  req1    ckb     vss    vss  sg13_hv_nmos  w=0.5u  l=0.45u  ng=1
xnor1nb  req1    late2   vss    vss  sg13_hv_nmos  w=0.5u  l=0.45u  ng=1

xnor2pa  nor2m   ck      vdd    vdd  sg13_hv_pmos  w=2u    l=0.4u   ng=1
xnor2pb  req2    late1   nor2m  vdd  sg13_hv_pmos  w=2u    l=0.4u   ng=1
xnor2na  req2    ck      vss    vss  sg13_hv_nmos  w=0.5u  l=0.45u  ng=1
xnor2nb  req2    late1   vss    vss  sg13_hv_nmos  w=0.5u  l=0.45u  ng=1
creq1    req1   vss  5f
creq2    req2   vss  5f

* ------------------------------------------------------------------------------
* Delay lines
* ------------------------------------------------------------------------------
* A long-channel inverter charges a MIM capacitor. The delay sets both the
* advance of the a phases and the non-overlap gap. It is sized for 10 ns of
* advance in the fastest case (ss, -40 C, 3.6 V), where the gap is 15 ns.
* The MIM bottom plate sits on vss, which shorts its plate parasitic.
xpre1p   req1b   req1    vdd    vdd  sg13_hv_pmos  w=1u    l=0.4u   ng=1
xpre1n   req1b   req1    vss    vss  sg13_hv_nmos  w=0.5u  l=0.45u  ng=1
xdly1p   slow1   req1b   vdd    vdd  sg13_hv_pmos  w=0.6u  l=6u     ng=1
xdly1n   slow1   req1b   vss    vss  sg13_hv_nmos  w=0.3u  l=6u     ng=1
xdly1c   slow1  vss  cap_cmim  w=7.3u  l=7.3u
xsq1p    late1b  slow1   vdd    vdd  sg13_hv_pmos  w=0.6u  l=1u     ng=1
xsq1n    late1b  slow1   vss    vss  sg13_hv_nmos  w=0.3u  l=1u     ng=1
xbf1p    late1   late1b  vdd    vdd  sg13_hv_pmos  w=1u    l=0.4u   ng=1
xbf1n    late1   late1b  vss    vss  sg13_hv_nmos  w=0.5u  l=0.45u  ng=1

xpre2p   req2b   req2    vdd    vdd  sg13_hv_pmos  w=1u    l=0.4u   ng=1
xpre2n   req2b   req2    vss    vss  sg13_hv_nmos  w=0.5u  l=0.45u  ng=1
xdly2p   slow2   req2b   vdd    vdd  sg13_hv_pmos  w=0.6u  l=6u     ng=1
xdly2n   slow2   req2b   vss    vss  sg13_hv_nmos  w=0.3u  l=6u     ng=1
xdly2c   slow2  vss  cap_cmim  w=7.3u  l=7.3u
xsq2p    late2b  slow2   vdd    vdd  sg13_hv_pmos  w=0.6u  l=1u     ng=1
xsq2n    late2b  slow2   vss    vss  sg13_hv_nmos  w=0.3u  l=1u     ng=1
xbf2p    late2   late2b  vdd    vdd  sg13_hv_pmos  w=1u    l=0.4u   ng=1
xbf2n    late2   late2b  vss    vss  sg13_hv_nmos  w=0.5u  l=0.45u  ng=1
clate1   late1  vss  10f
clate2   late2  vss  10f

* ------------------------------------------------------------------------------
* Phase gates
* ------------------------------------------------------------------------------
* The main phase goes through a NAND with one input tied high, so it matches
* the advanced phase on the rising edge. The advanced phase is the AND of the
* request and its delayed copy, so it falls one delay line early.
xg1pa    p1n     late1   vdd    vdd  sg13_hv_pmos  w=1u    l=0.4u   ng=1
xg1pb    p1n     vdd     vdd    vdd  sg13_hv_pmos  w=1u    l=0.4u   ng=1
xg1na    p1n     late1   g1m    vss  sg13_hv_nmos  w=1u    l=0.45u  ng=1
xg1nb    g1m     vdd     vss    vss  sg13_hv_nmos  w=1u    l=0.45u  ng=1

xg1apa   p1an    late1   vdd    vdd  sg13_hv_pmos  w=1u    l=0.4u   ng=1
xg1apb   p1an    req1    vdd    vdd  sg13_hv_pmos  w=1u    l=0.4u   ng=1
xg1ana   p1an    late1   g1am   vss  sg13_hv_nmos  w=1u    l=0.45u  ng=1
xg1anb   g1am    req1    vss    vss  sg13_hv_nmos  w=1u    l=0.45u  ng=1

xg2pa    p2n     late2   vdd    vdd  sg13_hv_pmos  w=1u    l=0.4u   ng=1
xg2pb    p2n     vdd     vdd    vdd  sg13_hv_pmos  w=1u    l=0.4u   ng=1
xg2na    p2n     late2   g2m    vss  sg13_hv_nmos  w=1u    l=0.45u  ng=1
xg2nb    g2m     vdd     vss    vss  sg13_hv_nmos  w=1u    l=0.45u  ng=1

xg2apa   p2an    late2   vdd    vdd  sg13_hv_pmos  w=1u    l=0.4u   ng=1
xg2apb   p2an    req2    vdd    vdd  sg13_hv_pmos  w=1u    l=0.4u   ng=1
xg2ana   p2an    late2   g2am   vss  sg13_hv_nmos  w=1u    l=0.45u  ng=1
xg2anb   g2am    req2    vss    vss  sg13_hv_nmos  w=1u    l=0.45u  ng=1

* ------------------------------------------------------------------------------
* Output drivers
* ------------------------------------------------------------------------------
* Each output drives about 0.4 pF. The complement takes one small extra
* inversion, which keeps it within a fraction of a nanosecond of its true
* output.
xd1p     phi1    p1n     vdd    vdd  sg13_hv_pmos  w=5u    l=0.4u   ng=2
xd1n     phi1    p1n     vss    vss  sg13_hv_nmos  w=2u    l=0.45u  ng=2
xi1bp    p1d     p1n     vdd    vdd  sg13_hv_pmos  w=1u    l=0.4u   ng=1
xi1bn    p1d     p1n     vss    vss  sg13_hv_nmos  w=0.5u  l=0.45u  ng=1
xd1bp    phi1b   p1d     vdd    vdd  sg13_hv_pmos  w=5u    l=0.4u   ng=2
xd1bn    phi1b   p1d     vss    vss  sg13_hv_nmos  w=2u    l=0.45u  ng=2

xd1ap    phi1a   p1an    vdd    vdd  sg13_hv_pmos  w=5u    l=0.4u   ng=2
xd1an    phi1a   p1an    vss    vss  sg13_hv_nmos  w=2u    l=0.45u  ng=2
xi1abp   p1ad    p1an    vdd    vdd  sg13_hv_pmos  w=1u    l=0.4u   ng=1
xi1abn   p1ad    p1an    vss    vss  sg13_hv_nmos  w=0.5u  l=0.45u  ng=1
xd1abp   phi1ab  p1ad    vdd    vdd  sg13_hv_pmos  w=5u    l=0.4u   ng=2
xd1abn   phi1ab  p1ad    vss    vss  sg13_hv_nmos  w=2u    l=0.45u  ng=2

xd2p     phi2    p2n     vdd    vdd  sg13_hv_pmos  w=5u    l=0.4u   ng=2
xd2n     phi2    p2n     vss    vss  sg13_hv_nmos  w=2u    l=0.45u  ng=2
xi2bp    p2d     p2n     vdd    vdd  sg13_hv_pmos  w=1u    l=0.4u   ng=1
xi2bn    p2d     p2n     vss    vss  sg13_hv_nmos  w=0.5u  l=0.45u  ng=1
xd2bp    phi2b   p2d     vdd    vdd  sg13_hv_pmos  w=5u    l=0.4u   ng=2
xd2bn    phi2b   p2d     vss    vss  sg13_hv_nmos  w=2u    l=0.45u  ng=2

xd2ap    phi2a   p2an    vdd    vdd  sg13_hv_pmos  w=5u    l=0.4u   ng=2
xd2an    phi2a   p2an    vss    vss  sg13_hv_nmos  w=2u    l=0.45u  ng=2
xi2abp   p2ad    p2an    vdd    vdd  sg13_hv_pmos  w=1u    l=0.4u   ng=1
xi2abn   p2ad    p2an    vss    vss  sg13_hv_nmos  w=0.5u  l=0.45u  ng=1
xd2abp   phi2ab  p2ad    vdd    vdd  sg13_hv_pmos  w=5u    l=0.4u   ng=2
xd2abn   phi2ab  p2ad    vss    vss  sg13_hv_nmos  w=2u    l=0.45u  ng=2

cp1n     p1n    vss  5f
cp1an    p1an   vss  5f
cp2n     p2n    vss  5f
cp2an    p2an   vss  5f

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
* From a cold start, Newton and gmin stepping stall on the latch loop and the
* operating point falls back to a transient one. A guess on one request node
* lets it converge directly at every corner, whatever the clock level.
.nodeset v(req2)=1.5

.ends clkgen
