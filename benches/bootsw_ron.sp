* ------------------------------------------------------------------------------
* bootsw_ron.sp    bootsw on-resistance across the input range
* ------------------------------------------------------------------------------

.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../spice/bootsw.spice

.param vcm  = {vdd/2}
.param step = 0.1

* ------------------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------------------
vsupply   vdd   0     {vdd}
vclock    clk   0     pulse(0 {vdd} 520n 2n 2n 476n 1u)
vclockb   clkb  0     pulse({vdd} 0 520n 2n 2n 476n 1u)
rclock    clk   on    1k
rclockb   clkb  onb   1k

* ------------------------------------------------------------------------------
* Input staircase
* ------------------------------------------------------------------------------
* The input steps during each hold phase, so the on-resistance is read once a
* cycle in the settled end of the track phase, with the capacitor refreshed
* as in normal operation.
vsource   source 0    pwl(0 {vcm-5*step}
+                         2.1u {vcm-5*step}  2.102u {vcm-4*step}
+                         3.1u {vcm-4*step}  3.102u {vcm-3*step}
+                         4.1u {vcm-3*step}  4.102u {vcm-2*step}
+                         5.1u {vcm-2*step}  5.102u {vcm-1*step}
+                         6.1u {vcm-1*step}  6.102u {vcm}
+                         7.1u {vcm}         7.102u {vcm+1*step}
+                         8.1u {vcm+1*step}  8.102u {vcm+2*step}
+                         9.1u {vcm+2*step}  9.102u {vcm+3*step}
+                        10.1u {vcm+3*step} 10.102u {vcm+4*step}
+                        11.1u {vcm+4*step} 11.102u {vcm+5*step})
rsource   source in   1k

* ------------------------------------------------------------------------------
* Load
* ------------------------------------------------------------------------------
* A 50 mV offset through a second 1 kOhm pulls a steady current through the
* switch, so the drop across it gives the on-resistance.
voffset   source sink -50m
rload     sink  out   1k
xswitch   in    out   on    onb   vdd   0     bootsw
csample   out   plate 1p
vplate    plate 0     {vcm}

* ------------------------------------------------------------------------------
* Reading
* ------------------------------------------------------------------------------
vwindow   window 0    pulse(0 1 1.9u 1n 1n 60n 1u)
bron      ron   0     v = (v(in)-v(out))*1k/(v(out)-v(sink))
bhigh     high  0     v = v(window) > 0.5 ? v(ron) : 0
blow      low   0     v = v(window) > 0.5 ? v(ron) : 1e9

.option method=gear reltol=1e-4
.tran 2n 12u

.meas tran ron_max_ohm  max v(high) from=1.8u to=12u
.meas tran ron_min_ohm  min v(low)  from=1.8u to=12u
.meas tran ron_flat_pct param='100*(ron_max_ohm-ron_min_ohm)/ron_min_ohm'

.end
