* ------------------------------------------------------------------------------
* cmfb.spice    switched-capacitor common-mode feedback, two banks
* ------------------------------------------------------------------------------
* Bank a sits across the outputs in phi1 and is recharged to vcm - vbn in
* phi2, bank b the other way round, so cmc is refreshed in every phase. At
* rest cmc = vbn + (output common mode - vcm).

.subckt cmfb outp outn cmc vcm vbn phi1 phi1b phi2 phi2b vdd vss

* ------------------------------------------------------------------------------
* Sense capacitors
* ------------------------------------------------------------------------------
* 96 fF, they hold cmc through the non-overlap gaps. Bottom plate on the
* output, away from the high-impedance cmc.
xccp   cmc    outp   cap_cmim w=8u l=8u
xccn   cmc    outn   cap_cmim w=8u l=8u
cpccp  outp   vss    10f
cpccn  outn   vss    10f

* ------------------------------------------------------------------------------
* Bank a
* ------------------------------------------------------------------------------
* 96 fF, equal to the sense capacitor, so each refresh halves the error
xcap   tap    bap    cap_cmim w=8u l=8u
xcan   tan    ban    cap_cmim w=8u l=8u
cpbap  bap    vss    10f
cpban  ban    vss    10f

* across the outputs in phi1, transmission gates for the output swing
xnaop  outp   phi1   bap    vss    sg13_hv_nmos w=0.6u  l=0.45u ng=1
xpaop  outp   phi1b  bap    vdd    sg13_hv_pmos w=1.2u  l=0.4u  ng=1
xnaon  outn   phi1   ban    vss    sg13_hv_nmos w=0.6u  l=0.45u ng=1
xpaon  outn   phi1b  ban    vdd    sg13_hv_pmos w=1.2u  l=0.4u  ng=1
* cmc sits near vbn, low enough for an NMOS alone
xnacp  cmc    phi1   tap    vss    sg13_hv_nmos w=0.6u  l=0.45u ng=1
xnacn  cmc    phi1   tan    vss    sg13_hv_nmos w=0.6u  l=0.45u ng=1

* recharged in phi2
xnavp  vcm    phi2   bap    vss    sg13_hv_nmos w=0.6u  l=0.45u ng=1
xpavp  vcm    phi2b  bap    vdd    sg13_hv_pmos w=1.2u  l=0.4u  ng=1
xnavn  vcm    phi2   ban    vss    sg13_hv_nmos w=0.6u  l=0.45u ng=1
xpavn  vcm    phi2b  ban    vdd    sg13_hv_pmos w=1.2u  l=0.4u  ng=1
xnabp  vbn    phi2   tap    vss    sg13_hv_nmos w=0.6u  l=0.45u ng=1
xnabn  vbn    phi2   tan    vss    sg13_hv_nmos w=0.6u  l=0.45u ng=1

* ------------------------------------------------------------------------------
* Bank b
* ------------------------------------------------------------------------------
xcbp   tbp    bbp    cap_cmim w=8u l=8u
xcbn   tbn    bbn    cap_cmim w=8u l=8u
cpbbp  bbp    vss    10f
cpbbn  bbn    vss    10f

* across the outputs in phi2
xnbop  outp   phi2   bbp    vss    sg13_hv_nmos w=0.6u  l=0.45u ng=1
xpbop  outp   phi2b  bbp    vdd    sg13_hv_pmos w=1.2u  l=0.4u  ng=1
xnbon  outn   phi2   bbn    vss    sg13_hv_nmos w=0.6u  l=0.45u ng=1
xpbon  outn   phi2b  bbn    vdd    sg13_hv_pmos w=1.2u  l=0.4u  ng=1
xnbcp  cmc    phi2   tbp    vss    sg13_hv_nmos w=0.6u  l=0.45u ng=1
xnbcn  cmc    phi2   tbn    vss    sg13_hv_nmos w=0.6u  l=0.45u ng=1

* recharged in phi1
xnbvp  vcm    phi1   bbp    vss    sg13_hv_nmos w=0.6u  l=0.45u ng=1
xpbvp  vcm    phi1b  bbp    vdd    sg13_hv_pmos w=1.2u  l=0.4u  ng=1
xnbvn  vcm    phi1   bbn    vss    sg13_hv_nmos w=0.6u  l=0.45u ng=1
xpbvn  vcm    phi1b  bbn    vdd    sg13_hv_pmos w=1.2u  l=0.4u  ng=1
xnbbp  vbn    phi1   tbp    vss    sg13_hv_nmos w=0.6u  l=0.45u ng=1
xnbbn  vbn    phi1   tbn    vss    sg13_hv_nmos w=0.6u  l=0.45u ng=1

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cwcmc  cmc    vss    10f
cwtap  tap    vss    5f
cwtan  tan    vss    5f
cwtbp  tbp    vss    5f
cwtbn  tbn    vss    5f

.ends cmfb
