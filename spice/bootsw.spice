* ------------------------------------------------------------------------------
* bootsw.spice    bootstrapped NMOS input sampling switch
* ------------------------------------------------------------------------------

.subckt bootsw in out on onb vdd vss

* ------------------------------------------------------------------------------
* Sampling switch
* ------------------------------------------------------------------------------
* xtrim conducts more as the input rises, which cancels the body effect of
* xsample and keeps the on-resistance flat to a few percent at every corner.
xsample    in     gate   out    vss   sg13_hv_nmos  w=4u    l=0.45u  ng=2   $ ron 400 to 800 Ohm, small gate load
xtrim      in     onb    out    vdd   sg13_hv_pmos  w=2u    l=0.4u          $ sized for flat ron at ss and ff

* ------------------------------------------------------------------------------
* Boot capacitor
* ------------------------------------------------------------------------------
* MINUS is the Metal5 bottom plate, so it sits on the input-driven node.
xboot      top    bottom               cap_cmim      w=15u   l=15u          $ 340 fF, ten times the gate load
cbottom    bottom vss    34f                                                $ bottom plate, 10% of the MIM
ctop       top    vss    10f                                                $ top plate, wells and wiring

* ------------------------------------------------------------------------------
* Capacitor charging during hold
* ------------------------------------------------------------------------------
xcharge    top    gate   vdd    top   sg13_hv_pmos  w=2u    l=0.4u          $ refills top within 10 ns
xground    bottom onb    vss    vss   sg13_hv_nmos  w=4u    l=0.45u         $ bottom plate down in 2 ns

* ------------------------------------------------------------------------------
* Gate drive during track
* ------------------------------------------------------------------------------
* lift is pulled to the input by a complementary pair, never to the bottom
* plate, because the charge it dumps there lifts the top plate above vdd
* at the rising edge. Every node here rests at a rail in hold, so xbalance
* and xcancel inject charge of the opposite sign to the clock feedthrough,
* which holds the overshoot past vdd at the edges to a few millivolts.
xpass      gate   lift   top    top   sg13_hv_pmos  w=4u    l=0.4u          $ gate up in about 2 ns
xinput     in     gate   bottom vss   sg13_hv_nmos  w=2u    l=0.45u         $ bottom plate follows in
xstart     lift   on     in     vss   sg13_hv_nmos  w=1u    l=0.45u         $ lift down at low input
xstartp    lift   onb    in     vdd   sg13_hv_pmos  w=2u    l=0.4u          $ lift down at high input
xfollow    lift   gate   bottom vss   sg13_hv_nmos  w=1u    l=0.45u         $ lift on bottom plate while on
xrelease   lift   on     vdd    vdd   sg13_hv_pmos  w=2u    l=0.4u          $ holds lift at vdd in hold
xbalance   lift   onb    lift   vdd   sg13_hv_pmos  w=4u    l=0.4u          $ cancels feedthrough from on
cgate      gate   vss    5f                                                 $ wiring
clift      lift   vss    5f                                                 $ wiring

* ------------------------------------------------------------------------------
* Cascoded gate discharge
* ------------------------------------------------------------------------------
xcascode   gate   vdd    middle vss   sg13_hv_nmos  w=1u    l=0.45u         $ takes the drop above vdd
xdischarge middle onb    vss    vss   sg13_hv_nmos  w=1u    l=0.45u         $ gate down in a few ns
xcancel    middle on     middle vss   sg13_hv_nmos  w=1u    l=0.45u         $ cancels feedthrough from onb
cmiddle    middle vss    5f                                                 $ wiring

.ends bootsw

