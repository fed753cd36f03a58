* ------------------------------------------------------------------------------
* bias.spice    bias voltages for the OTAs and CMFBs
* ------------------------------------------------------------------------------
* Every branch is mirrored from the bench current without a loop, so no
* start-up circuit is needed. Total draw from vdd is 25 uA, the 10 uA bench
* current included.

.subckt bias ibias vbp vbpc vbnc vbn vdd vss

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------
* The bench current runs through two stacked diodes. The lower one gives vbn,
* and the upper one gives a gate about two vgs up that cascodes the sinks below
* at exactly vds = vbn, so their copies of the reference are accurate.
* 2.5 uA fingers, same as the OTA sinks
xref   vbn    vbn    vss    vss    sg13_hv_nmos w=6u    l=2u    ng=4
* 5 uA fingers, the cascodes below copy it
xreft  ibias  ibias  vbn    vss    sg13_hv_nmos w=4u    l=1u    ng=2

* ------------------------------------------------------------------------------
* PMOS cascode gate, 5 uA
* ------------------------------------------------------------------------------
xsc    nsc    vbn    vss    vss    sg13_hv_nmos w=3u    l=2u    ng=2
xscc   vbpc   ibias  nsc    vss    sg13_hv_nmos w=2u    l=1u    ng=1
* narrow and long so the loads sit near 0.4 V
xdpc   vbpc   vbpc   vdd    vdd    sg13_hv_pmos w=1.1u  l=2u    ng=1

* ------------------------------------------------------------------------------
* PMOS source gate, 5 uA
* ------------------------------------------------------------------------------
xsb    nsb    vbn    vss    vss    sg13_hv_nmos w=3u    l=2u    ng=2
xsbc   vbp    ibias  nsb    vss    sg13_hv_nmos w=2u    l=1u    ng=1
* two 2.5 uA units of the OTA loads and tail, with its cascode, so that
* the loads copy it at equal vds
xdpk   vbp    vbpc   pbp    vdd    sg13_hv_pmos w=6.5u  l=1u    ng=2
xdp    pbp    vbp    vdd    vdd    sg13_hv_pmos w=6.5u  l=2u    ng=2

* ------------------------------------------------------------------------------
* NMOS cascode gate, 5 uA
* ------------------------------------------------------------------------------
xsn    vbnc   vbp    vdd    vdd    sg13_hv_pmos w=6.5u  l=2u    ng=2
* narrow and long so the OTA sinks sit near 0.45 V
xdnc   vbnc   vbnc   vss    vss    sg13_hv_nmos w=0.6u  l=3u    ng=1

* ------------------------------------------------------------------------------
* Decoupling
* ------------------------------------------------------------------------------
* 600 fF each, bottom plate on the supply the gate refers to
xcbn   vbn    vss    cap_cmim w=20u l=20u
xcbnc  vbnc   vss    cap_cmim w=20u l=20u
xcbp   vbp    vdd    cap_cmim w=20u l=20u
xcbpc  vbpc   vdd    cap_cmim w=20u l=20u
cpbp   vdd    vss    60f
cpbpc  vdd    vss    60f

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
* each line runs to four OTAs and four CMFBs
cwbn   vbn    vss    20f
cwbnc  vbnc   vss    20f
cwbp   vbp    vss    20f
cwbpc  vbpc   vss    20f
cwib   ibias  vss    10f

.ends bias
