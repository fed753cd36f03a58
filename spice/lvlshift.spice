* ------------------------------------------------------------------------------
* lvlshift.spice    vddd to vdd level shifter, buffered
* ------------------------------------------------------------------------------

.subckt lvlshift in out outb vddd vdd vss

* ------------------------------------------------------------------------------
* Input inverter on vddd
* ------------------------------------------------------------------------------
xinp     inb   in    vddd  vddd  sg13_hv_pmos  w=4u    l=0.4u   ng=2   $ weak at 1.08 V and -40 C
xinn     inb   in    vss   vss   sg13_hv_nmos  w=1u    l=0.45u  ng=1   $ minimum length
cinb     inb   vss   5f

* ------------------------------------------------------------------------------
* Latch
* ------------------------------------------------------------------------------
* The pull-downs fight only the narrow keepers, so the latch flips with vddd
* down to 0.8 V at ss, -40 C and vdd 3.6 V.
xpdb     xb    in    vss   vss   sg13_hv_nmos  w=4u    l=0.45u  ng=2   $ only vddd on the gate
xpd      x     inb   vss   vss   sg13_hv_nmos  w=4u    l=0.45u  ng=2   $ only vddd on the gate
xkpb     xb    x     vdd   vdd   sg13_hv_pmos  w=0.3u  l=1.5u   ng=1   $ holds the state only
xkp      x     xb    vdd   vdd   sg13_hv_pmos  w=0.3u  l=1.5u   ng=1   $ holds the state only
cx       x     vss   5f
cxb      xb    vss   5f

* ------------------------------------------------------------------------------
* Pull-up assist
* ------------------------------------------------------------------------------
* The rising side is pulled up hard from the moment the other side falls
* until its own output follows, then only the keeper holds it. The assist is
* off whenever its side is pulled down, so the pull-downs fight the keepers
* alone.
xapb     apb   x     vdd   vdd   sg13_hv_pmos  w=0.6u  l=0.6u   ng=1   $ on once x falls
xacb     xb    outb  apb   vdd   sg13_hv_pmos  w=0.6u  l=0.6u   ng=1   $ off once outb rises
xap      ap    xb    vdd   vdd   sg13_hv_pmos  w=0.6u  l=0.6u   ng=1   $ on once xb falls
xac      x     out   ap    vdd   sg13_hv_pmos  w=0.6u  l=0.6u   ng=1   $ off once out rises

* ------------------------------------------------------------------------------
* Output buffers
* ------------------------------------------------------------------------------
xbufp    y     x     vdd   vdd   sg13_hv_pmos  w=1u    l=0.4u   ng=1   $ light load on the latch
xbufn    y     x     vss   vss   sg13_hv_nmos  w=0.5u  l=0.45u  ng=1   $ light load on the latch
xoutp    out   y     vdd   vdd   sg13_hv_pmos  w=5u    l=0.4u   ng=2   $ drives up to 0.4 pF
xoutn    out   y     vss   vss   sg13_hv_nmos  w=2u    l=0.45u  ng=2   $ drives up to 0.4 pF

xbufbp   yb    xb    vdd   vdd   sg13_hv_pmos  w=1u    l=0.4u   ng=1   $ light load on the latch
xbufbn   yb    xb    vss   vss   sg13_hv_nmos  w=0.5u  l=0.45u  ng=1   $ light load on the latch
xoutbp   outb  yb    vdd   vdd   sg13_hv_pmos  w=5u    l=0.4u   ng=2   $ drives up to 0.4 pF
xoutbn   outb  yb    vss   vss   sg13_hv_nmos  w=2u    l=0.45u  ng=2   $ drives up to 0.4 pF
cy       y     vss   5f
cyb      yb    vss   5f

.ends lvlshift
