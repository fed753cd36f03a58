tapir-ladder charge: branch charge gains of integ1
* ------------------------------------------------------------------------------
* charge.sp    charge gain of each integ1 branch
* ------------------------------------------------------------------------------

.include spice/clkgen.spice
.include spice/lvlshift.spice
.include spice/bias.spice
.include spice/integ2.spice
.include spice/stage.spice
.include spice/ota.spice
.include spice/cmfb.spice
.include spice/tgate.spice
.include spice/integ2_caps.spice
.include benches/solver.inc

* clock, edges and supply ramp of the whole-filter decks
.param tclk  = 1u
.param tedge = 2n
.param tsup  = 2u
.include benches/supplies.inc

* ------------------------------------------------------------------------------
* Schedule
* ------------------------------------------------------------------------------
* Reset is released in phi1 of period 4, so period 4 holds the first
* transfer. Each pulse is sampled in phi1 of the period named, and the input
* pulses change in phi2, away from the sampling edges. The post script fits
* from period 7, because the offset charge that the reset release leaves
* moves the output over the first periods at a rate that the recursion does
* not follow (0.03 mV a period on the extracted layout at tt, 0.6 mV on an
* earlier one whose summing nodes were loaded unequally).
.param trst   = 4.25u
.param nin    = 10
.param nb     = 13
.param nref   = 16
.param vstep  = 0.8
.param tstop  = 19u

* ------------------------------------------------------------------------------
* Clock, reset and test controls
* ------------------------------------------------------------------------------
vclk   clkx   0      pulse(0 {vddd} {tsup} {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk   clkx   clk    1k
vrst   rstx   0      pwl(0 0 {tsup} {vddd} {trst} {vddd} {trst+tedge} 0)
rrst   rstx   rst    1k
vten   tenx   0      0
rten   tenx   test_en 1k

* The step is one clock wide from the rising clock edge, as the test
* sequencer launches it for integ1.
vtst   tstx   0      pwl(0 0 {nref*tclk} 0 {nref*tclk+tedge} {vddd}
+                        {(nref+1)*tclk} {vddd} {(nref+1)*tclk+tedge} 0)
rtst   tstx   test_step 1k

* ------------------------------------------------------------------------------
* Branch inputs
* ------------------------------------------------------------------------------
vinp   inpx   0      pwl(0 0 {tsup} {vdd/2} {(nin-0.25)*tclk} {vdd/2}
+                        {(nin-0.25)*tclk+tedge} {vdd/2+vstep/2}
+                        {(nin+0.75)*tclk} {vdd/2+vstep/2} {(nin+0.75)*tclk+tedge} {vdd/2})
vinn   innx   0      pwl(0 0 {tsup} {vdd/2} {(nin-0.25)*tclk} {vdd/2}
+                        {(nin-0.25)*tclk+tedge} {vdd/2-vstep/2}
+                        {(nin+0.75)*tclk} {vdd/2-vstep/2} {(nin+0.75)*tclk+tedge} {vdd/2})
rinp   inpx   vinp   1k
rinn   innx   vinn   1k

vbp    bpx    0      pwl(0 0 {tsup} {vdd/2} {(nb-0.25)*tclk} {vdd/2}
+                        {(nb-0.25)*tclk+tedge} {vdd/2+vstep/2}
+                        {(nb+0.75)*tclk} {vdd/2+vstep/2} {(nb+0.75)*tclk+tedge} {vdd/2})
vbn    bnx    0      pwl(0 0 {tsup} {vdd/2} {(nb-0.25)*tclk} {vdd/2}
+                        {(nb-0.25)*tclk+tedge} {vdd/2-vstep/2}
+                        {(nb+0.75)*tclk} {vdd/2-vstep/2} {(nb+0.75)*tclk+tedge} {vdd/2})
rbp    bpx    bp     1k
rbn    bnx    bn     1k

* ------------------------------------------------------------------------------
* Clocks, shifters and bias of the top level
* ------------------------------------------------------------------------------
xclk   clk dphi1 dphi1b dphi1a dphi1ab dphi2 dphi2b dphi2a dphi2ab vddd vdd 0  clkgen
xlsrst rst       rsth   rsthb  vddd  vdd  0  lvlshift
xlsen  test_en   ten    tenb   vddd  vdd  0  lvlshift
xlsst  test_step st     stb    vddd  vdd  0  lvlshift
xbias  ibias vbp vbpc vbnc vbn vdd 0  bias

* Phase lines as in the top level. Each load is the top level's 100 fF wire
* plus half the whole filter's gate load of benches/lvlshift.sp, which
* stands for the gates of integ3 and integ4.
rwphi1   dphi1   phi1    100
rwphi1b  dphi1b  phi1b   100
rwphi1a  dphi1a  phi1a   100
rwphi1ab dphi1ab phi1ab  100
rwphi2   dphi2   phi2    100
rwphi2b  dphi2b  phi2b   100
rwphi2a  dphi2a  phi2a   100
rwphi2ab dphi2ab phi2ab  100
cwph1    phi1    0       190f
cwph1b   phi1b   0       200f
cwph1a   phi1a   0       160f
cwp1ab   phi1ab  0       170f
cwph2    phi2    0       190f
cwph2b   phi2b   0       200f
cwph2a   phi2a   0       160f
cwp2ab   phi2ab  0       170f

* vcm decoupling as in the top level
xdcm1  vcm    0      cap_cmim w=30u l=30u
xdcm2  vcm    0      cap_cmim w=30u l=30u

* ------------------------------------------------------------------------------
* Device under test and the next stage
* ------------------------------------------------------------------------------
* integ2 samples the outputs in phi2 as in the ladder. Its b inputs sit at
* vcm, and its output feeds nothing.
xdut   vinp vinn bp bn x1p x1n vcm phi1 phi1b phi1a phi1ab phi2 phi2b phi2a phi2ab
+      rsth rsthb st ten tenb vbp vbpc vbnc vbn vdd 0  integ1
xnext  x1p x1n vcm vcm x2p x2n vcm phi2 phi2b phi2a phi2ab phi1 phi1b phi1a phi1ab
+      rsth rsthb 0 vbp vbpc vbnc vbn vdd 0  integ2
* top-level wire loads
cwx1p  x1p    0      20f
cwx1n  x1n    0      20f
cwx2p  x2p    0      20f
cwx2n  x2n    0      20f

.tran {tmax} {tstop} uic
.control
save v(x1p) v(x1n) v(vinp) v(vinn) v(bp) v(bn) v(xdut.rfbp) v(xdut.rfbn)
run
wrdata charge.txt v(x1p)-v(x1n) v(vinp)-v(vinn) v(bp)-v(bn) v(xdut.rfbp)-v(xdut.rfbn)
rusage all
.endc
.end
