* ------------------------------------------------------------------------------
* lvlshift.spice    vddd to vdd level shifter, buffered
* ------------------------------------------------------------------------------

.subckt lvlshift in out outb vddd vdd vss

* ------------------------------------------------------------------------------
* Input inverter on vddd
* ------------------------------------------------------------------------------
* The hv PMOS has only about 6 uA/um at 1.08 V and -40 C, so it is made wide
* to charge the pull-down gate on the far side in about a nanosecond.
xinp     inb   in   vddd  vddd  sg13_hv_pmos  w=4u    l=0.4u   ng=2
xinn     inb   in   vss   vss   sg13_hv_nmos  w=1u    l=0.45u  ng=1
cinb     inb  vss  5f

* ------------------------------------------------------------------------------
* Cross-coupled core
* ------------------------------------------------------------------------------
* The pull-downs see only vddd on the gate, so they are wide and the
* cross-coupled pull-ups are narrow and long. At ss, -40 C, vddd 1.08 V and
* vdd 3.6 V a pull-down sinks five times the pull-up current at mid-rail, and
* the core still switches with vddd down to 0.80 V.
xpdb     xb    in   vss   vss   sg13_hv_nmos  w=4u    l=0.45u  ng=2
xpd      x     inb  vss   vss   sg13_hv_nmos  w=4u    l=0.45u  ng=2
xpub     xb    x    vdd   vdd   sg13_hv_pmos  w=0.3u  l=1.5u   ng=1
xpu      x     xb   vdd   vdd   sg13_hv_pmos  w=0.3u  l=1.5u   ng=1
cx       x    vss  5f
cxb      xb   vss  5f

* ------------------------------------------------------------------------------
* Output buffers
* ------------------------------------------------------------------------------
* A small first stage keeps the load on the core low. The second stage
* drives about 0.4 pF.
xbufp    y     x    vdd   vdd   sg13_hv_pmos  w=1u    l=0.4u   ng=1
xbufn    y     x    vss   vss   sg13_hv_nmos  w=0.5u  l=0.45u  ng=1
xoutp    out   y    vdd   vdd   sg13_hv_pmos  w=5u    l=0.4u   ng=2
xoutn    out   y    vss   vss   sg13_hv_nmos  w=2u    l=0.45u  ng=2

xbufbp   yb    xb   vdd   vdd   sg13_hv_pmos  w=1u    l=0.4u   ng=1
xbufbn   yb    xb   vss   vss   sg13_hv_nmos  w=0.5u  l=0.45u  ng=1
xoutbp   outb  yb   vdd   vdd   sg13_hv_pmos  w=5u    l=0.4u   ng=2
xoutbn   outb  yb   vss   vss   sg13_hv_nmos  w=2u    l=0.45u  ng=2
cy       y    vss  5f
cyb      yb   vss  5f

.ends lvlshift
