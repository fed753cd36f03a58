* ------------------------------------------------------------------------------
* tapir_ladder.spice    fourth-order SC Butterworth ladder, top level
* ------------------------------------------------------------------------------

.subckt tapir_ladder vinp vinn voutp voutn vcm ibias clk rst test_en test_sel0
+ test_sel1 test_step vtestp vtestn vdd vddd vss

* ------------------------------------------------------------------------------
* Clocks, control and bias
* ------------------------------------------------------------------------------
xclk  clk dphi1 dphi1b dphi1a dphi1ab dphi2 dphi2b dphi2a dphi2ab vddd vdd vss  clkgen
xmux  rst test_en test_sel0 test_sel1 test_step x1p x1n x2p x2n x3p x3n voutp voutn
+ vtestp vtestn vcm rsth rsthb ten tenb st1 st2 st3 st4 vddd vdd vss  testmux
xbias ibias vbp vbpc vbnc vbn vdd vss  bias

* ------------------------------------------------------------------------------
* Ladder: integ1 and integ3 sample in phi1, integ2 and integ4 in phi2
* ------------------------------------------------------------------------------
xi1 vinp vinn x2p x2n x1p x1n vcm phi1 phi1b phi1a phi1ab phi2 phi2b phi2a phi2ab
+ rsth rsthb st1 ten tenb vbp vbpc vbnc vbn vdd vss  integ1
xi2 x1p x1n x3p x3n x2p x2n vcm phi2 phi2b phi2a phi2ab phi1 phi1b phi1a phi1ab
+ rsth rsthb st2 vbp vbpc vbnc vbn vdd vss  integ2
xi3 x2p x2n voutp voutn x3p x3n vcm phi1 phi1b phi1a phi1ab phi2 phi2b phi2a phi2ab
+ rsth rsthb st3 vbp vbpc vbnc vbn vdd vss  integ3
xi4 x3p x3n voutp voutn vcm phi2 phi2b phi2a phi2ab phi1 phi1b phi1a phi1ab
+ rsth rsthb st4 vbp vbpc vbnc vbn vdd vss  integ4

* ------------------------------------------------------------------------------
* vcm decoupling and estimated wire loads
* ------------------------------------------------------------------------------
xdcm1 vcm vss cap_cmim w=30u l=30u
xdcm2 vcm vss cap_cmim w=30u l=30u
cwph1  phi1   vss 100f
cwph1b phi1b  vss 100f
cwph1a phi1a  vss 100f
cwp1ab phi1ab vss 100f
cwph2  phi2   vss 100f
cwph2b phi2b  vss 100f
cwph2a phi2a  vss 100f
cwp2ab phi2ab vss 100f
cwx1p  x1p    vss 20f
cwx1n  x1n    vss 20f
cwx2p  x2p    vss 20f
cwx2n  x2n    vss 20f
cwx3p  x3p    vss 20f
cwx3n  x3n    vss 20f
* phase lines: about 1 mm of narrow Metal2 past all four integrators
rwphi1 dphi1 phi1 100
rwphi1b dphi1b phi1b 100
rwphi1a dphi1a phi1a 100
rwphi1ab dphi1ab phi1ab 100
rwphi2 dphi2 phi2 100
rwphi2b dphi2b phi2b 100
rwphi2a dphi2a phi2a 100
rwphi2ab dphi2ab phi2ab 100
.ends tapir_ladder
