* ------------------------------------------------------------------------------
* clkgen.spice    two-phase non-overlapping clock with advanced phases
* ------------------------------------------------------------------------------
* One inverter delay line carries both clock edges. Its taps are ck (no delay),
* ck1 (the advance) and ck2 (advance and non-overlap), and every output is a
* single NOR or NAND of two taps, so a phase and its complement switch within
* half a nanosecond. Every node swings rail to rail in under 5 ns at all corners.

.subckt clkgen clk phi1 phi1b phi1a phi1ab phi2 phi2b phi2a phi2ab vddd vdd vss

* ------------------------------------------------------------------------------
* Clock level shift
* ------------------------------------------------------------------------------
* The pull-downs see only vddd, so they are wide against short, narrow
* pull-ups. Every device here is long enough that no node flips much faster
* than the 2 ns clock edge, because the solver's step grows along that linear
* edge and a stage that flips within one step diverged there.
xinp     clkb    clk     vddd    vddd  sg13_hv_pmos  w=4u     l=1u     ng=1  $ weak at 1.08 V and -40 C
xinn     clkb    clk     vss     vss   sg13_hv_nmos  w=1u     l=1u     ng=1  $ soft edge
xpdb     shiftb  clk     vss     vss   sg13_hv_nmos  w=8u     l=1u     ng=1  $ overpowers the pull-up
xpd      shift   clkb    vss     vss   sg13_hv_nmos  w=8u     l=1u     ng=1  $ overpowers the pull-up
xpub     shiftb  shift   vdd     vdd   sg13_hv_pmos  w=0.3u   l=0.5u   ng=1  $ weak for the ratio
xpu      shift   shiftb  vdd     vdd   sg13_hv_pmos  w=0.3u   l=0.5u   ng=1  $ weak for the ratio

* buffers keep the tap loads off the latch
xckp     ck      shiftb  vdd     vdd   sg13_hv_pmos  w=2.4u   l=1u     ng=1  $ soft edge into 15 fF
xckn     ck      shiftb  vss     vss   sg13_hv_nmos  w=1u     l=1u     ng=1  $ soft edge into 15 fF
xckbp    ckb     shift   vdd     vdd   sg13_hv_pmos  w=2.4u   l=1u     ng=1  $ soft edge into 15 fF
xckbn    ckb     shift   vss     vss   sg13_hv_nmos  w=1u     l=1u     ng=1  $ soft edge into 15 fF

* ------------------------------------------------------------------------------
* Advance delay: ck to ck1
* ------------------------------------------------------------------------------
* Long-channel inverters, each loaded only by the next, give about 1.2 ns a
* stage with 2 to 4.5 ns edges. Five stages give at least 7 ns of advance.
xa1p     delay1  ck      vdd     vdd   sg13_hv_pmos  w=1.2u   l=3u     ng=1  $ slow stage, rise near fall
xa1n     delay1  ck      vss     vss   sg13_hv_nmos  w=0.3u   l=3u     ng=1  $ slow stage
xa2p     delay2  delay1  vdd     vdd   sg13_hv_pmos  w=1.2u   l=3u     ng=1  $ slow stage, rise near fall
xa2n     delay2  delay1  vss     vss   sg13_hv_nmos  w=0.3u   l=3u     ng=1  $ slow stage
xa3p     delay3  delay2  vdd     vdd   sg13_hv_pmos  w=1.2u   l=3u     ng=1  $ slow stage, rise near fall
xa3n     delay3  delay2  vss     vss   sg13_hv_nmos  w=0.3u   l=3u     ng=1  $ slow stage
xa4p     delay4  delay3  vdd     vdd   sg13_hv_pmos  w=1.2u   l=3u     ng=1  $ slow stage, rise near fall
xa4n     delay4  delay3  vss     vss   sg13_hv_nmos  w=0.3u   l=3u     ng=1  $ slow stage
xa5p     delay5  delay4  vdd     vdd   sg13_hv_pmos  w=1.2u   l=3u     ng=1  $ slow stage, rise near fall
xa5n     delay5  delay4  vss     vss   sg13_hv_nmos  w=0.3u   l=3u     ng=1  $ slow stage

* ck1 tap
xck1p    ck1     delay5  vdd     vdd   sg13_hv_pmos  w=2.4u   l=3u     ng=1  $ chain stage, twice as wide for the tap load
xck1n    ck1     delay5  vss     vss   sg13_hv_nmos  w=0.6u   l=3u     ng=1  $ chain stage, twice as wide for the tap load
xck1bp   ck1b    ck1     vdd     vdd   sg13_hv_pmos  w=2.4u   l=3u     ng=1  $ chain stage, the complement
xck1bn   ck1b    ck1     vss     vss   sg13_hv_nmos  w=0.6u   l=3u     ng=1  $ chain stage, the complement

* ------------------------------------------------------------------------------
* Non-overlap delay: ck1 to ck2
* ------------------------------------------------------------------------------
* Nine stages as above give at least 12 ns between the families.
xb1p     delay6  delay5  vdd     vdd   sg13_hv_pmos  w=1.2u   l=3u     ng=1  $ slow stage, rise near fall
xb1n     delay6  delay5  vss     vss   sg13_hv_nmos  w=0.3u   l=3u     ng=1  $ slow stage
xb2p     delay7  delay6  vdd     vdd   sg13_hv_pmos  w=1.2u   l=3u     ng=1  $ slow stage, rise near fall
xb2n     delay7  delay6  vss     vss   sg13_hv_nmos  w=0.3u   l=3u     ng=1  $ slow stage
xb3p     delay8  delay7  vdd     vdd   sg13_hv_pmos  w=1.2u   l=3u     ng=1  $ slow stage, rise near fall
xb3n     delay8  delay7  vss     vss   sg13_hv_nmos  w=0.3u   l=3u     ng=1  $ slow stage
xb4p     delay9  delay8  vdd     vdd   sg13_hv_pmos  w=1.2u   l=3u     ng=1  $ slow stage, rise near fall
xb4n     delay9  delay8  vss     vss   sg13_hv_nmos  w=0.3u   l=3u     ng=1  $ slow stage
xb5p     delay10 delay9  vdd     vdd   sg13_hv_pmos  w=1.2u   l=3u     ng=1  $ slow stage, rise near fall
xb5n     delay10 delay9  vss     vss   sg13_hv_nmos  w=0.3u   l=3u     ng=1  $ slow stage
xb6p     delay11 delay10 vdd     vdd   sg13_hv_pmos  w=1.2u   l=3u     ng=1  $ slow stage, rise near fall
xb6n     delay11 delay10 vss     vss   sg13_hv_nmos  w=0.3u   l=3u     ng=1  $ slow stage
xb7p     delay12 delay11 vdd     vdd   sg13_hv_pmos  w=1.2u   l=3u     ng=1  $ slow stage, rise near fall
xb7n     delay12 delay11 vss     vss   sg13_hv_nmos  w=0.3u   l=3u     ng=1  $ slow stage
xb8p     delay13 delay12 vdd     vdd   sg13_hv_pmos  w=1.2u   l=3u     ng=1  $ slow stage, rise near fall
xb8n     delay13 delay12 vss     vss   sg13_hv_nmos  w=0.3u   l=3u     ng=1  $ slow stage
xb9p     delay14 delay13 vdd     vdd   sg13_hv_pmos  w=1.2u   l=3u     ng=1  $ slow stage, rise near fall
xb9n     delay14 delay13 vss     vss   sg13_hv_nmos  w=0.3u   l=3u     ng=1  $ slow stage

* ck2 tap
xck2bp   ck2b    delay14 vdd     vdd   sg13_hv_pmos  w=2.4u   l=3u     ng=1  $ chain stage, twice as wide for the tap load
xck2bn   ck2b    delay14 vss     vss   sg13_hv_nmos  w=0.6u   l=3u     ng=1  $ chain stage, twice as wide for the tap load
xck2p    ck2     ck2b    vdd     vdd   sg13_hv_pmos  w=2.4u   l=3u     ng=1  $ chain stage, the complement
xck2n    ck2     ck2b    vss     vss   sg13_hv_nmos  w=0.6u   l=3u     ng=1  $ chain stage, the complement

* ------------------------------------------------------------------------------
* Output drivers
* ------------------------------------------------------------------------------
* Each phase rises on ck2 and falls on ck1 (main) or ck (advanced). The ck2
* input sits next to the output, where the switching edge arrives last.
* Sizes give 2 to 3.6 ns edges into the loads of benches/lvlshift.sp, with
* series devices about twice as wide as parallel ones.
xd1pa    phi1m   ck1b    vdd     vdd   sg13_hv_pmos  w=2.6u   l=0.4u   ng=1  $ series, 180 fF
xd1pb    phi1    ck2b    phi1m   vdd   sg13_hv_pmos  w=2.6u   l=0.4u   ng=1  $ series, 180 fF
xd1na    phi1    ck1b    vss     vss   sg13_hv_nmos  w=0.65u  l=0.45u  ng=1  $ parallel, 180 fF
xd1nb    phi1    ck2b    vss     vss   sg13_hv_nmos  w=0.65u  l=0.45u  ng=1  $ parallel, 180 fF

xd1bpa   phi1b   ck1     vdd     vdd   sg13_hv_pmos  w=1.6u   l=0.4u   ng=1  $ parallel, 200 fF
xd1bpb   phi1b   ck2     vdd     vdd   sg13_hv_pmos  w=1.6u   l=0.4u   ng=1  $ parallel, 200 fF
xd1bna   phi1bm  ck1     vss     vss   sg13_hv_nmos  w=1.3u   l=0.45u  ng=1  $ series, 200 fF
xd1bnb   phi1b   ck2     phi1bm  vss   sg13_hv_nmos  w=1.3u   l=0.45u  ng=1  $ series, 200 fF

xd1apa   phi1am  ckb     vdd     vdd   sg13_hv_pmos  w=2u     l=0.4u   ng=1  $ series, 120 fF
xd1apb   phi1a   ck2b    phi1am  vdd   sg13_hv_pmos  w=2u     l=0.4u   ng=1  $ series, 120 fF
xd1ana   phi1a   ckb     vss     vss   sg13_hv_nmos  w=0.4u   l=0.45u  ng=1  $ parallel, 120 fF
xd1anb   phi1a   ck2b    vss     vss   sg13_hv_nmos  w=0.4u   l=0.45u  ng=1  $ parallel, 120 fF

xd1abpa  phi1ab  ck      vdd     vdd   sg13_hv_pmos  w=1.2u   l=0.4u   ng=1  $ parallel, 140 fF
xd1abpb  phi1ab  ck2     vdd     vdd   sg13_hv_pmos  w=1.2u   l=0.4u   ng=1  $ parallel, 140 fF
xd1abna  phi1abm ck      vss     vss   sg13_hv_nmos  w=1u     l=0.45u  ng=1  $ series, 140 fF
xd1abnb  phi1ab  ck2     phi1abm vss   sg13_hv_nmos  w=1u     l=0.45u  ng=1  $ series, 140 fF

xd2pa    phi2m   ck1     vdd     vdd   sg13_hv_pmos  w=2.6u   l=0.4u   ng=1  $ series, 180 fF
xd2pb    phi2    ck2     phi2m   vdd   sg13_hv_pmos  w=2.6u   l=0.4u   ng=1  $ series, 180 fF
xd2na    phi2    ck1     vss     vss   sg13_hv_nmos  w=0.65u  l=0.45u  ng=1  $ parallel, 180 fF
xd2nb    phi2    ck2     vss     vss   sg13_hv_nmos  w=0.65u  l=0.45u  ng=1  $ parallel, 180 fF

xd2bpa   phi2b   ck1b    vdd     vdd   sg13_hv_pmos  w=1.6u   l=0.4u   ng=1  $ parallel, 200 fF
xd2bpb   phi2b   ck2b    vdd     vdd   sg13_hv_pmos  w=1.6u   l=0.4u   ng=1  $ parallel, 200 fF
xd2bna   phi2bm  ck1b    vss     vss   sg13_hv_nmos  w=1.3u   l=0.45u  ng=1  $ series, 200 fF
xd2bnb   phi2b   ck2b    phi2bm  vss   sg13_hv_nmos  w=1.3u   l=0.45u  ng=1  $ series, 200 fF

xd2apa   phi2am  ck      vdd     vdd   sg13_hv_pmos  w=2u     l=0.4u   ng=1  $ series, 120 fF
xd2apb   phi2a   ck2     phi2am  vdd   sg13_hv_pmos  w=2u     l=0.4u   ng=1  $ series, 120 fF
xd2ana   phi2a   ck      vss     vss   sg13_hv_nmos  w=0.4u   l=0.45u  ng=1  $ parallel, 120 fF
xd2anb   phi2a   ck2     vss     vss   sg13_hv_nmos  w=0.4u   l=0.45u  ng=1  $ parallel, 120 fF

xd2abpa  phi2ab  ckb     vdd     vdd   sg13_hv_pmos  w=1.2u   l=0.4u   ng=1  $ parallel, 140 fF
xd2abpb  phi2ab  ck2b    vdd     vdd   sg13_hv_pmos  w=1.2u   l=0.4u   ng=1  $ parallel, 140 fF
xd2abna  phi2abm ckb     vss     vss   sg13_hv_nmos  w=1u     l=0.45u  ng=1  $ series, 140 fF
xd2abnb  phi2ab  ck2b    phi2abm vss   sg13_hv_nmos  w=1u     l=0.45u  ng=1  $ series, 140 fF

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cshift   shift   vss     5f
cshiftb  shiftb  vss     5f
cck      ck      vss     5f
cckb     ckb     vss     5f
cck1     ck1     vss     5f
cck1b    ck1b    vss     5f
cck2     ck2     vss     10f
cck2b    ck2b    vss     10f

.ends clkgen
