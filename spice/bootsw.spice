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
* xcharge is kept weak because it conducts from top to vdd while the gate
* still lags top during the turn-on, which would drain the boost.
xcharge    top    gate   vdd    top   sg13_hv_pmos  w=0.5u  l=2u            $ refills top in about 40 ns
xground    bottom onb    vss    vss   sg13_hv_nmos  w=8u    l=0.45u         $ sinks lift's charge at the edge
xhold      bottom vss                  cap_cmim      w=12u   l=12u          $ 216 fF, damps the bottom plate

* ------------------------------------------------------------------------------
* Gate drive during track
* ------------------------------------------------------------------------------
* lift is pulled to the bottom plate, so xpass sees the boot voltage from
* the start and the gate charges like an RC. Held at the input instead,
* lift lets the drive of xpass grow as the bottom plate rises, a
* regenerative edge that stops the whole-filter transients at ss, 2.7 V
* and -40 C.
* The charge lift dumps on the bottom plate would lift the top plate above
* vdd at the rising edge. xstart is a PMOS gated by onb, so most of it
* leaves while xground still conducts, and xhold absorbs the rest. xstart
* stops a threshold above the bottom plate. xtie, gated by on, takes lift the
* rest of the way while the bottom plate is still low, so xfollow meets no
* gap when the gate rises: a lift that waits there and then drops a threshold
* at once stops the whole-filter transients. xtie is weak, as a strong one
* dumps lift's charge on the bottom plate after xground opens and lifts the
* top plate further above vdd. xfollow holds the tie at inputs above vdd less
* a threshold, where xtie is off.
xpass      gate   lift   top    top   sg13_hv_pmos  w=1u    l=1u            $ gate up in 2 to 5 ns at every corner
xinput     in     gate   bottom vss   sg13_hv_nmos  w=2u    l=0.45u         $ bottom plate follows in
xstart     lift   onb    bottom vdd   sg13_hv_pmos  w=2u    l=0.4u          $ lift down before xground opens
xfollow    lift   gate   bottom vss   sg13_hv_nmos  w=1u    l=0.45u         $ lift on bottom plate while on
xtie       lift   on     bottom vss   sg13_hv_nmos  w=0.3u  l=1.2u          $ lift on the bottom plate from the edge
xrelease   lift   on     vdd    vdd   sg13_hv_pmos  w=2u    l=0.4u          $ holds lift at vdd in hold
xbalance   lift   onb    lift   vdd   sg13_hv_pmos  w=2u    l=0.4u          $ cancels feedthrough from on
cgate      gate   vss    5f                                                 $ wiring
clift      lift   vss    5f                                                 $ wiring

* ------------------------------------------------------------------------------
* Cascoded gate discharge
* ------------------------------------------------------------------------------
* A small, long xdischarge slows the fall, as a fast edge also stops the
* whole-filter transients, while the cascode stays strong so that middle
* holds the drop above vdd.
xcascode   gate   vdd    middle vss   sg13_hv_nmos  w=1u    l=0.45u         $ takes the drop above vdd
xdischarge middle onb    vss    vss   sg13_hv_nmos  w=0.3u  l=1.2u          $ gate down in 2 ns at ff
xcancel    middle on     middle vss   sg13_hv_nmos  w=0.3u  l=1.2u          $ cancels feedthrough from onb
cmiddle    middle vss    5f                                                 $ wiring

.ends bootsw

