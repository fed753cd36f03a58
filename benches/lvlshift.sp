lvlshift and clkgen timing bench
* ------------------------------------------------------------------------------
* lvlshift.sp    level shifter delay and clock phase timing
* ------------------------------------------------------------------------------

.param vdd=3.3 vddd=1.2
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../spice/lvlshift.spice
.include ../spice/clkgen.spice
.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------------------
* clkgen draws from its own branch so that its current can be read alone.
vsup     vdd    0      {vdd}
vclkgen  vdd    vddclk 0
vlogic   vddd   0      {vddd}
vclk     src    0      pulse(0 {vddd} 100n 2n 2n 498n 1u)
rls      src    in     1k
rclk     src    clk    1k

* ------------------------------------------------------------------------------
* Devices under test
* ------------------------------------------------------------------------------
xls      in     out    outb   vddd   vdd    0      lvlshift
cout     out    0      0.4p
coutb    outb   0      0.4p

* Loads are the gates on each phase line in the whole filter (stage,
* cmfb, integ1 gating, tgate), as charge taken over a full swing, plus the
* 100 fF and 100 Ohm of the top-level wire.
xclk     clk    dphi1  dphi1b dphi1a dphi1ab dphi2 dphi2b dphi2a dphi2ab
+        vddd   vddclk 0      clkgen
rwphi1   dphi1   phi1    100
rwphi1b  dphi1b  phi1b   100
rwphi1a  dphi1a  phi1a   100
rwphi1ab dphi1ab phi1ab  100
rwphi2   dphi2   phi2    100
rwphi2b  dphi2b  phi2b   100
rwphi2a  dphi2a  phi2a   100
rwphi2ab dphi2ab phi2ab  100
* 54 um NMOS and 3 to 4 um PMOS gate
cphi1    phi1    0       180f
cphi2    phi2    0       180f
* 99 um PMOS gate
cphi1b   phi1b   0       200f
cphi2b   phi2b   0       200f
* 16 um NMOS gate
cphi1a   phi1a   0       120f
cphi2a   phi2a   0       120f
* 40 um PMOS gate
cphi1ab  phi1ab  0       140f
cphi2ab  phi2ab  0       140f

.ic v(in)=0 v(clk)=0
.tran 0.5n 6.2u

* ------------------------------------------------------------------------------
* Level shifter delay
* ------------------------------------------------------------------------------
.meas tran ls_rise  trig v(in) val='vddd/2' rise=2 targ v(out) val='vdd/2' rise=2
.meas tran ls_fall  trig v(in) val='vddd/2' fall=2 targ v(out) val='vdd/2' fall=2
.meas tran shift_rise_ns param='ls_rise*1e9'
.meas tran shift_fall_ns param='ls_fall*1e9'

* ------------------------------------------------------------------------------
* Phase edges in the third period
* ------------------------------------------------------------------------------
* At 2.0 us the clock is low, so phase 2 is high and phase 1 is low.
.meas tran t2f   when v(phi2)='vdd/2'   fall=1 td=2.0u
.meas tran t2af  when v(phi2a)='vdd/2'  fall=1 td=2.0u
.meas tran t1r   when v(phi1)='vdd/2'   rise=1 td=2.0u
.meas tran t1ar  when v(phi1a)='vdd/2'  rise=1 td=2.0u
.meas tran t1f   when v(phi1)='vdd/2'   fall=1 td=2.0u
.meas tran t1af  when v(phi1a)='vdd/2'  fall=1 td=2.0u
.meas tran t2r   when v(phi2)='vdd/2'   rise=1 td=2.0u
.meas tran t2ar  when v(phi2a)='vdd/2'  rise=1 td=2.0u
.meas tran t2f2  when v(phi2)='vdd/2'   fall=2 td=2.0u
.meas tran t2af2 when v(phi2a)='vdd/2'  fall=2 td=2.0u

.meas tran phi1_width_ns param='(t1f-t1r)*1e9'
.meas tran phi2_width_ns param='(t2f2-t2r)*1e9'

* ------------------------------------------------------------------------------
* Complement alignment and edge rates
* ------------------------------------------------------------------------------
.meas tran t1bf  when v(phi1b)='vdd/2'  fall=1 td=2.0u
.meas tran t1br  when v(phi1b)='vdd/2'  rise=1 td=2.1u
.meas tran t1abf when v(phi1ab)='vdd/2' fall=1 td=2.0u
.meas tran t1abr when v(phi1ab)='vdd/2' rise=1 td=2.1u
.meas tran t2br  when v(phi2b)='vdd/2'  rise=1 td=2.0u
.meas tran t2bf  when v(phi2b)='vdd/2'  fall=1 td=2.2u
.meas tran t2abr when v(phi2ab)='vdd/2' rise=1 td=2.0u
.meas tran t2abf when v(phi2ab)='vdd/2' fall=1 td=2.2u
.meas tran skew1  param='max(abs(t1bf-t1r),abs(t1br-t1f))'
.meas tran skew1a param='max(abs(t1abf-t1ar),abs(t1abr-t1af))'
.meas tran skew2  param='max(abs(t2br-t2f),abs(t2bf-t2r))'
.meas tran skew2a param='max(abs(t2abr-t2af),abs(t2abf-t2ar))'
.meas tran skew_ns param='max(max(skew1,skew1a),max(skew2,skew2a))*1e9'

* ------------------------------------------------------------------------------
* Non-overlap and advance over all eight lines
* ------------------------------------------------------------------------------
* A family is off once its last line is off and on once its first line is on.
.meas tran gap12 param='min(min(t2r,t2ar),min(t2bf,t2abf))-max(max(t1f,t1af),max(t1br,t1abr))'
.meas tran gap21 param='min(min(t1r,t1ar),min(t1bf,t1abf))-max(max(t2f,t2af),max(t2br,t2abr))'
.meas tran nonoverlap_ns param='min(gap12,gap21)*1e9'
.meas tran advance1 param='min(t1f,t1br)-max(t1af,t1abr)'
.meas tran advance2 param='min(t2f,t2br)-max(t2af,t2abr)'
.meas tran advance_ns param='min(advance1,advance2)*1e9'

.meas tran p1rise trig v(phi1) val='0.1*vdd' rise=1 td=2.0u targ v(phi1) val='0.9*vdd' rise=1 td=2.0u
.meas tran p1fall trig v(phi1) val='0.9*vdd' fall=1 td=2.0u targ v(phi1) val='0.1*vdd' fall=1 td=2.0u
.meas tran p1brise trig v(phi1b) val='0.1*vdd' rise=1 td=2.1u targ v(phi1b) val='0.9*vdd' rise=1 td=2.1u
.meas tran p1bfall trig v(phi1b) val='0.9*vdd' fall=1 td=2.0u targ v(phi1b) val='0.1*vdd' fall=1 td=2.0u
.meas tran edge_ns param='max(max(p1rise,p1fall),max(p1brise,p1bfall))*1e9'

* ------------------------------------------------------------------------------
* Supply current over five periods
* ------------------------------------------------------------------------------
.meas tran iclk avg i(vclkgen) from=1.0u to=6.0u
.meas tran idd_clk_ua param='iclk*1e6'

* ------------------------------------------------------------------------------
* Supply crossing
* ------------------------------------------------------------------------------
* vdd and vddd are independent supplies, so the timing is taken again with
* vdd at the other end of its range against the corner's vddd: 3.6 V with
* 1.08 V at ss and 2.7 V with 1.32 V at ff. Every figure prints twice.
.control
set num_threads=1
run
if @vsup[dc] < 3.15
  alterparam vdd = 3.6
else
  alterparam vdd = 2.7
end
reset
run
quit
.endc

.end
