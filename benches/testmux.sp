testmux selection, settling and leakage bench
* ------------------------------------------------------------------------------
* testmux.sp    test port settling, off leakage and decode
* ------------------------------------------------------------------------------

.param vdd=3.3 vddd=1.2
.param vcm='vdd/2'
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../spice/lvlshift.spice
.include ../spice/tgate.spice
.include ../spice/testmux.spice
.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supplies and integrator outputs
* ------------------------------------------------------------------------------
* Each channel holds its own differential level, so every change of selection
* is a step of at least 1.6 V at the test port. Channel N stays off for a
* whole window while the port sits up to 1.6 V away, which sets the leakage.
vsup     vdd    0      {vdd}
vlogic   vddd   0      {vddd}
vcmsrc   vcmx   0      {vcm}
rcm      vcmx   vcm    1k

vo1p     o1p    0      {vcm+0.8}
vo1n     o1n    0      {vcm-0.8}
vo2p     o2p    0      {vcm-0.8}
vo2n     o2n    0      {vcm+0.8}
vo3p     o3p    0      {vcm+0.4}
vo3n     o3n    0      {vcm-0.4}
vo4p     o4p    0      {vcm-0.4}
vo4n     o4n    0      {vcm+0.4}
ro1p     o1p    v1p    100
ro1n     o1n    v1n    100
ro2p     o2p    v2p    100
ro2n     o2n    v2n    100
ro3p     o3p    v3p    100
ro3n     o3n    v3n    100
ro4p     o4p    v4p    100
ro4n     o4n    v4n    100

* ------------------------------------------------------------------------------
* Control inputs
* ------------------------------------------------------------------------------
* test_en rises at 1 us with channel 1 selected. The selection then steps
* through channels 2, 3 and 4 at 2, 3 and 4 us, and test_en falls at 5 us.
vrst     rsts   0      pwl(0 0 200n 0 202n {vddd} 600n {vddd} 602n 0)
vten     tens   0      pwl(0 0 1u 0 1.002u {vddd} 5u {vddd} 5.002u 0)
vsel0    sel0s  0      pwl(0 0 2u 0 2.002u {vddd} 3u {vddd} 3.002u 0 4u 0 4.002u {vddd})
vsel1    sel1s  0      pwl(0 0 3u 0 3.002u {vddd})
vstep    steps  0      pulse(0 {vddd} 1.5u 2n 2n 200n 1u)
rrst     rsts   rst    1k
rten     tens   ten_in 1k
rsel0    sel0s  sel0   1k
rsel1    sel1s  sel1   1k
rstep    steps  step   1k

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xmux     rst    ten_in sel0   sel1   step   v1p    v1n    v2p    v2n    v3p    v3n
+        v4p    v4n    vtestp vtestn vcm    rsth   rsthb  ten    tenb   st1    st2
+        st3    st4    vddd   vdd    0      testmux

* ------------------------------------------------------------------------------
* Loads as in the filter
* ------------------------------------------------------------------------------
* The test port goes to the tester's converter.
cadcp    vtestp 0      2p
cadcn    vtestn 0      2p

* Reset switches of the integrating capacitors, two in each of four stages
xrs1p    vcm    vcm    rsth   rsthb  vdd    0      tgate
xrs1n    vcm    vcm    rsth   rsthb  vdd    0      tgate
xrs2p    vcm    vcm    rsth   rsthb  vdd    0      tgate
xrs2n    vcm    vcm    rsth   rsthb  vdd    0      tgate
xrs3p    vcm    vcm    rsth   rsthb  vdd    0      tgate
xrs3n    vcm    vcm    rsth   rsthb  vdd    0      tgate
xrs4p    vcm    vcm    rsth   rsthb  vdd    0      tgate
xrs4n    vcm    vcm    rsth   rsthb  vdd    0      tgate

* Input gating of integ1
xgnb     0      tenb   0      0      sg13_hv_nmos  w=1u    l=0.45u
xgpb     vdd    tenb   vdd    vdd    sg13_hv_pmos  w=1u    l=0.4u
xgnd     0      ten    0      0      sg13_hv_nmos  w=1u    l=0.45u
xgpd     vdd    ten    vdd    vdd    sg13_hv_pmos  w=2u    l=0.4u

* Reference branch gates of each stage
xsn1     0      st1    0      0      sg13_hv_nmos  w=1u    l=0.45u
xsp1     vdd    st1    vdd    vdd    sg13_hv_pmos  w=1u    l=0.4u
xsn2     0      st2    0      0      sg13_hv_nmos  w=1u    l=0.45u
xsp2     vdd    st2    vdd    vdd    sg13_hv_pmos  w=1u    l=0.4u
xsn3     0      st3    0      0      sg13_hv_nmos  w=1u    l=0.45u
xsp3     vdd    st3    vdd    vdd    sg13_hv_pmos  w=1u    l=0.4u
xsn4     0      st4    0      0      sg13_hv_nmos  w=1u    l=0.45u
xsp4     vdd    st4    vdd    vdd    sg13_hv_pmos  w=1u    l=0.4u

.tran 1n 5.8u

* ------------------------------------------------------------------------------
* Settling of each selection
* ------------------------------------------------------------------------------
* Settled means within 0.05 % of the step, taken from the 50 % point of the
* control edge that made the selection.
.meas tran ts1 when par('abs(v(vtestp)-v(vtestn)-1.6)')=0.8m cross=last from=1.0u to=1.98u
.meas tran ts2 when par('abs(v(vtestp)-v(vtestn)+1.6)')=1.6m cross=last from=2.0u to=2.98u
.meas tran ts3 when par('abs(v(vtestp)-v(vtestn)-0.8)')=1.2m cross=last from=3.0u to=3.98u
.meas tran ts4 when par('abs(v(vtestp)-v(vtestn)+0.8)')=0.8m cross=last from=4.0u to=4.98u
.meas tran mux_settle_ns param='max(max(ts1-1.001u,ts2-2.001u),max(ts3-3.001u,ts4-4.001u))*1e9'

* ------------------------------------------------------------------------------
* Off leakage
* ------------------------------------------------------------------------------
* Each channel is read while another channel holds the port far from it.
.meas tran il1p avg i(vo1p) from=2.75u to=2.95u
.meas tran il1n avg i(vo1n) from=2.75u to=2.95u
.meas tran il2p avg i(vo2p) from=1.75u to=1.95u
.meas tran il2n avg i(vo2n) from=1.75u to=1.95u
.meas tran il3p avg i(vo3p) from=2.75u to=2.95u
.meas tran il3n avg i(vo3n) from=2.75u to=2.95u
.meas tran il4p avg i(vo4p) from=1.75u to=1.95u
.meas tran il4n avg i(vo4n) from=1.75u to=1.95u
.meas tran leak1 param='max(abs(il1p),abs(il1n))'
.meas tran leak2 param='max(abs(il2p),abs(il2n))'
.meas tran leak3 param='max(abs(il3p),abs(il3n))'
.meas tran leak4 param='max(abs(il4p),abs(il4n))'
.meas tran mux_leak_na param='max(max(leak1,leak2),max(leak3,leak4))*1e9'

* ------------------------------------------------------------------------------
* Decode
* ------------------------------------------------------------------------------
* Step pulse k (at k + 0.5 us) must reach stk alone. The fifth pulse comes
* with test_en low and must reach none.
.meas tran s11 find v(st1) at=1.65u
.meas tran s21 find v(st2) at=1.65u
.meas tran s31 find v(st3) at=1.65u
.meas tran s41 find v(st4) at=1.65u
.meas tran s12 find v(st1) at=2.65u
.meas tran s22 find v(st2) at=2.65u
.meas tran s32 find v(st3) at=2.65u
.meas tran s42 find v(st4) at=2.65u
.meas tran s13 find v(st1) at=3.65u
.meas tran s23 find v(st2) at=3.65u
.meas tran s33 find v(st3) at=3.65u
.meas tran s43 find v(st4) at=3.65u
.meas tran s14 find v(st1) at=4.65u
.meas tran s24 find v(st2) at=4.65u
.meas tran s34 find v(st3) at=4.65u
.meas tran s44 find v(st4) at=4.65u
.meas tran s15 find par('max(max(v(st1),v(st2)),max(v(st3),v(st4)))') at=5.65u
.meas tran rsth_on find par('v(rsth)-v(rsthb)') at=0.5u
.meas tran ten_on  find par('v(ten)-v(tenb)') at=1.5u
.meas tran st_high param='min(min(s11,s22),min(s33,s44))'
.meas tran st_low param='max(max(max(s21,s31),max(s41,s12)),max(max(s32,s42),max(s13,s23)))'
.meas tran st_low2 param='max(max(max(s43,s14),max(s24,s34)),s15)'

* ------------------------------------------------------------------------------
* Idle tie
* ------------------------------------------------------------------------------
* With test_en low again, both sides of the port must sit within 1 mV of vcm.
.meas tran idlep find par('v(vtestp)-v(vcm)') at=5.7u
.meas tran idlen find par('v(vtestn)-v(vcm)') at=5.7u

.meas tran check_errors param='(st_high<0.9*vdd)+(max(st_low,st_low2)>0.1*vdd)+(rsth_on<0.9*vdd)+(ten_on<0.9*vdd)+(max(abs(idlep),abs(idlen))>1m)'

* ------------------------------------------------------------------------------
* Shifter delays and edges
* ------------------------------------------------------------------------------
* Delays run from the middle of the vddd input to the middle of vdd, edges
* from 10 to 90 % of vdd.
.meas tran drr  trig v(rst) val='vddd/2' rise=1 targ v(rsth) val='vdd/2' rise=1
.meas tran drf  trig v(rst) val='vddd/2' fall=1 targ v(rsth) val='vdd/2' fall=1
.meas tran dbf  trig v(rst) val='vddd/2' rise=1 targ v(rsthb) val='vdd/2' fall=1
.meas tran dbr  trig v(rst) val='vddd/2' fall=1 targ v(rsthb) val='vdd/2' rise=1
.meas tran dtr  trig v(ten_in) val='vddd/2' rise=1 targ v(ten) val='vdd/2' rise=1
.meas tran dtf  trig v(ten_in) val='vddd/2' fall=1 targ v(ten) val='vdd/2' fall=1
.meas tran dsr  trig v(step) val='vddd/2' rise=1 targ v(st1) val='vdd/2' rise=1
.meas tran dsf  trig v(step) val='vddd/2' fall=1 targ v(st1) val='vdd/2' fall=1
.meas tran shift_delay_ns param='max(max(max(drr,drf),max(dbf,dbr)),max(max(dtr,dtf),max(dsr,dsf)))*1e9'
.meas tran err  trig v(rsth) val='0.1*vdd' rise=1 targ v(rsth) val='0.9*vdd' rise=1
.meas tran erf  trig v(rsth) val='0.9*vdd' fall=1 targ v(rsth) val='0.1*vdd' fall=1
.meas tran ebr  trig v(rsthb) val='0.1*vdd' rise=1 targ v(rsthb) val='0.9*vdd' rise=1
.meas tran ebf  trig v(rsthb) val='0.9*vdd' fall=1 targ v(rsthb) val='0.1*vdd' fall=1
.meas tran etr  trig v(ten) val='0.1*vdd' rise=1 targ v(ten) val='0.9*vdd' rise=1
.meas tran etf  trig v(ten) val='0.9*vdd' fall=1 targ v(ten) val='0.1*vdd' fall=1
.meas tran esr  trig v(st1) val='0.1*vdd' rise=1 targ v(st1) val='0.9*vdd' rise=1
.meas tran esf  trig v(st1) val='0.9*vdd' fall=1 targ v(st1) val='0.1*vdd' fall=1
.meas tran shift_edge_ns param='max(max(max(err,erf),max(ebr,ebf)),max(max(etr,etf),max(esr,esf)))*1e9'

.control
set num_threads=1
.endc

.end
