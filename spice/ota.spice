* ------------------------------------------------------------------------------
* ota.spice    folded-cascode OTA, fully differential
* ------------------------------------------------------------------------------
* Raising cmc raises the current of the bottom sinks and lowers the output
* common mode. At balance cmc sits within a few mV of vbn.

.subckt ota inp inn outp outn cmc vbp vbpc vbnc vbn vdd vss

* ------------------------------------------------------------------------------
* Input pair and tail
* ------------------------------------------------------------------------------
* 45 uA tail, eighteen 2.5 uA units of the vbp mirror
xtail  tail   vbp   vdd    vdd    sg13_hv_pmos w=58.5u l=2u    ng=18
* wide and short for gm, 22.5 uA each near weak inversion
* bulk on tail to drop vth for headroom at 2.7 V
xinp   foldn  inp   tail   tail   sg13_hv_pmos w=300u  l=0.4u  ng=30
xinn   foldp  inn   tail   tail   sg13_hv_pmos w=300u  l=0.4u  ng=30

* ------------------------------------------------------------------------------
* Bottom sinks
* ------------------------------------------------------------------------------
* 35 uA a side, half on vbn and half on cmc, 2.5 uA fingers as in the bias.
* The cmc half is drawn 6% wider to make up for the lower vds of the sinks
* against the reference diode, so that cmc balances near vbn.
xsbp   foldp  vbn   vss    vss    sg13_hv_nmos w=10.5u l=2u    ng=7
xscp   foldp  cmc   vss    vss    sg13_hv_nmos w=11.1u l=2u    ng=7
xsbn   foldn  vbn   vss    vss    sg13_hv_nmos w=10.5u l=2u    ng=7
xscn   foldn  cmc   vss    vss    sg13_hv_nmos w=11.1u l=2u    ng=7

* ------------------------------------------------------------------------------
* Cascodes
* ------------------------------------------------------------------------------
* 12.5 uA a side
xncp   outp   vbnc  foldp  vss    sg13_hv_nmos w=8u    l=1u    ng=2
xncn   outn   vbnc  foldn  vss    sg13_hv_nmos w=8u    l=1u    ng=2
xpcp   outp   vbpc  srcp   vdd    sg13_hv_pmos w=16u   l=1u    ng=4
xpcn   outn   vbpc  srcn   vdd    sg13_hv_pmos w=16u   l=1u    ng=4

* ------------------------------------------------------------------------------
* Top loads
* ------------------------------------------------------------------------------
* 12.5 uA, five 2.5 uA units of the vbp mirror
xldp   srcp   vbp   vdd    vdd    sg13_hv_pmos w=16.25u l=2u   ng=5
xldn   srcn   vbp   vdd    vdd    sg13_hv_pmos w=16.25u l=2u   ng=5

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cwtail tail   vss   10f
cwfp   foldp  vss   15f
cwfn   foldn  vss   15f
cwsp   srcp   vss   5f
cwsn   srcn   vss   5f
cwop   outp   vss   10f
cwon   outn   vss   10f

.ends ota
