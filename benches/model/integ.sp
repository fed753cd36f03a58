tapir-ladder model: charge transfer and settling of one integrator
* ------------------------------------------------------------------------------
* integ.sp    charge transfer and settling of one integrator
* ------------------------------------------------------------------------------
* One integrator on transistors, its phases from bench sources with the
* clock generator's edges, gaps and advanced falls, each through the phase
* line's 100 Ohm. Each input branch gets one period of +0.2 V and one of
* -0.2 V differential, then the reference branch one step; the post script
* fits the charge transfer of every branch from the outputs at the end of
* each hold phase, and the settling from those at the end of each transfer.
.include ${header}
.include ${netlist}
${cells}

.param tsup  = 2u
.param vstep = 0.2
.param shift = ${shift}

* ------------------------------------------------------------------------------
* Supplies, bias and vcm
* ------------------------------------------------------------------------------
vsup   vdd   0     pwl(0 0 {tsup} {vdd})
vcmsrc vcmx  0     pwl(0 0 {tsup} {vdd/2})
rcm    vcmx  vcm   200
ccm    vcm   0     2p
ibench vdd   ibias pwl(0 0 {tsup} 10u)
xbias  ibias vbp vbpc vbnc vbn vdd 0  bias

* ------------------------------------------------------------------------------
* Phases: 13 ns gaps, advanced phases 10 ns ahead, 2 ns edges
* ------------------------------------------------------------------------------
vp1   p1x   0  pulse(0 {vdd} 25n 2n 2n 485n 1u)
vp1b  p1bx  0  pulse({vdd} 0 25n 2n 2n 485n 1u)
vp1a  p1ax  0  pulse(0 {vdd} 25n 2n 2n 475n 1u)
vp1ab p1abx 0  pulse({vdd} 0 25n 2n 2n 475n 1u)
vp2   p2x   0  pulse(0 {vdd} 525n 2n 2n 485n 1u)
vp2b  p2bx  0  pulse({vdd} 0 525n 2n 2n 485n 1u)
vp2a  p2ax  0  pulse(0 {vdd} 525n 2n 2n 475n 1u)
vp2ab p2abx 0  pulse({vdd} 0 525n 2n 2n 475n 1u)
rp1   p1x   phi1   100
rp1b  p1bx  phi1b  100
rp1a  p1ax  phi1a  100
rp1ab p1abx phi1ab 100
rp2   p2x   phi2   100
rp2b  p2bx  phi2b  100
rp2a  p2ax  phi2a  100
rp2ab p2abx phi2ab 100
cp1   phi1   0  300f
cp1b  phi1b  0  300f
cp1a  phi1a  0  300f
cp1ab phi1ab 0  300f
cp2   phi2   0  300f
cp2b  phi2b  0  300f
cp2a  phi2a  0  300f
cp2ab phi2ab 0  300f

* ------------------------------------------------------------------------------
* Reset until 3.2 us, test step and test enable
* ------------------------------------------------------------------------------
vrs   rsx   0  pwl(0 0 {tsup} {vdd} 3.2u {vdd} 3.202u 0)
vrsb  rsbx  0  pwl(0 0 3.2u 0 3.202u {vdd})
rrs   rsx   rsth   1k
rrsb  rsbx  rsthb  1k
vst   stx   0  pwl(0 0 {17.7u+shift} 0 {17.702u+shift} {vdd} {18.7u+shift} {vdd} {18.702u+shift} 0)
rst   stx   st     1k
vten  ten   0  0
vtenb tenb  0  pwl(0 0 {tsup} {vdd})

* ------------------------------------------------------------------------------
* Branch inputs: one period of +vstep and one of -vstep each
* ------------------------------------------------------------------------------
vap  apx  vcm  pwl(0 0 {5.7u+shift} 0 {5.702u+shift} {vstep/2} {6.7u+shift} {vstep/2} {6.702u+shift} 0
+ {8.7u+shift} 0 {8.702u+shift} {-vstep/2} {9.7u+shift} {-vstep/2} {9.702u+shift} 0)
van  anx  vcm  pwl(0 0 {5.7u+shift} 0 {5.702u+shift} {-vstep/2} {6.7u+shift} {-vstep/2} {6.702u+shift} 0
+ {8.7u+shift} 0 {8.702u+shift} {vstep/2} {9.7u+shift} {vstep/2} {9.702u+shift} 0)
vbp  bpx  vcm  pwl(0 0 {11.7u+shift} 0 {11.702u+shift} {vstep/2} {12.7u+shift} {vstep/2} {12.702u+shift} 0
+ {14.7u+shift} 0 {14.702u+shift} {-vstep/2} {15.7u+shift} {-vstep/2} {15.702u+shift} 0)
vbn  bnx  vcm  pwl(0 0 {11.7u+shift} 0 {11.702u+shift} {-vstep/2} {12.7u+shift} {-vstep/2} {12.702u+shift} 0
+ {14.7u+shift} 0 {14.702u+shift} {vstep/2} {15.7u+shift} {vstep/2} {15.702u+shift} 0)
rap  apx  ap   100
ran  anx  an   100
rbp  bpx  bp   100
rbn  bnx  bn   100

* ------------------------------------------------------------------------------
* Integrator and its next stages' load
* ------------------------------------------------------------------------------
${instance}
clop op 0 300f
clon on 0 300f

.option method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
save v(op) v(on) v(ap) v(an) v(bp) v(bn)
tran 5n 21u uic
wrdata ${name}.txt v(op)-v(on) v(ap)-v(an) v(bp)-v(bn)
quit
.endc
.end
