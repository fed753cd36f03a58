* ------------------------------------------------------------------------------
* tgate.spice    transmission gate for signal and vcm switches
* ------------------------------------------------------------------------------

* The defaults suit capacitor branches (under 3.2 kOhm from 0.9 to 2.3 V at
* every corner). Resets take wn=4u wp=10u (under 1.7 kOhm). The PMOS is 2.5
* times the NMOS because it carries the top of the range alone at 2.7 V.
.subckt tgate a b en enb vdd vss wn=2u wp=5u
xn         a      en     b      vss   sg13_hv_nmos  w={wn}  l=0.45u         $ minimum length
xp         a      enb    b      vdd   sg13_hv_pmos  w={wp}  l=0.4u          $ minimum length
.ends tgate
