* ------------------------------------------------------------------------------
* stress.sp    bootsw device voltage stress at full swing
* ------------------------------------------------------------------------------

.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../spice/bootsw.spice

.param vcm = {vdd/2}

* ------------------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------------------
vsupply   vdd   0     {vdd}
vclock    clk   0     pulse(0 {vdd} 520n 2n 2n 476n 1u)
vclockb   clkb  0     pulse({vdd} 0 520n 2n 2n 476n 1u)
rclock    clk   on    1k
rclockb   clkb  onb   1k

* ------------------------------------------------------------------------------
* Input tone and load
* ------------------------------------------------------------------------------
vsource   source 0    sin({vcm+0.1} 0.4 10k)
rsource   source in   1k
xswitch   in    out   on    onb   vdd   0     bootsw
csample   out   plate 1p
rplate    plate common 1k
vcommon   common 0    {vcm}

.option method=gear reltol=1e-4
.tran 2n 200u

* ------------------------------------------------------------------------------
* Device stress
* ------------------------------------------------------------------------------
* Each block is one device of bootsw, taken as drain, gate and source.
.control
set num_threads=1
run

let vgs = vector(14)
let vgd = vector(14)
let vds = vector(14)

* sample
let vgs[0] = vecmax(abs(v(xswitch.gate) - v(out)))
let vgd[0] = vecmax(abs(v(xswitch.gate) - v(in)))
let vds[0] = vecmax(abs(v(in) - v(out)))

* trim
let vgs[1] = vecmax(abs(v(onb) - v(out)))
let vgd[1] = vecmax(abs(v(onb) - v(in)))
let vds[1] = vecmax(abs(v(in) - v(out)))

* charge
let vgs[2] = vecmax(abs(v(xswitch.gate) - v(vdd)))
let vgd[2] = vecmax(abs(v(xswitch.gate) - v(xswitch.top)))
let vds[2] = vecmax(abs(v(xswitch.top) - v(vdd)))

* ground
let vgs[3] = vecmax(abs(v(onb) - 0))
let vgd[3] = vecmax(abs(v(onb) - v(xswitch.bottom)))
let vds[3] = vecmax(abs(v(xswitch.bottom) - 0))

* pass
let vgs[4] = vecmax(abs(v(xswitch.lift) - v(xswitch.top)))
let vgd[4] = vecmax(abs(v(xswitch.lift) - v(xswitch.gate)))
let vds[4] = vecmax(abs(v(xswitch.gate) - v(xswitch.top)))

* input
let vgs[5] = vecmax(abs(v(xswitch.gate) - v(xswitch.bottom)))
let vgd[5] = vecmax(abs(v(xswitch.gate) - v(in)))
let vds[5] = vecmax(abs(v(in) - v(xswitch.bottom)))

* start
let vgs[6] = vecmax(abs(v(onb) - v(xswitch.bottom)))
let vgd[6] = vecmax(abs(v(onb) - v(xswitch.lift)))
let vds[6] = vecmax(abs(v(xswitch.lift) - v(xswitch.bottom)))

* follow
let vgs[7] = vecmax(abs(v(xswitch.gate) - v(xswitch.bottom)))
let vgd[7] = vecmax(abs(v(xswitch.gate) - v(xswitch.lift)))
let vds[7] = vecmax(abs(v(xswitch.lift) - v(xswitch.bottom)))

* release
let vgs[8] = vecmax(abs(v(on) - v(vdd)))
let vgd[8] = vecmax(abs(v(on) - v(xswitch.lift)))
let vds[8] = vecmax(abs(v(xswitch.lift) - v(vdd)))

* balance
let vgs[9] = vecmax(abs(v(onb) - v(xswitch.lift)))
let vgd[9] = vecmax(abs(v(onb) - v(xswitch.lift)))
let vds[9] = vecmax(abs(v(xswitch.lift) - v(xswitch.lift)))

* cascode
let vgs[10] = vecmax(abs(v(vdd) - v(xswitch.middle)))
let vgd[10] = vecmax(abs(v(vdd) - v(xswitch.gate)))
let vds[10] = vecmax(abs(v(xswitch.gate) - v(xswitch.middle)))

* discharge
let vgs[11] = vecmax(abs(v(onb) - 0))
let vgd[11] = vecmax(abs(v(onb) - v(xswitch.middle)))
let vds[11] = vecmax(abs(v(xswitch.middle) - 0))

* cancel
let vgs[12] = vecmax(abs(v(on) - v(xswitch.middle)))
let vgd[12] = vecmax(abs(v(on) - v(xswitch.middle)))
let vds[12] = vecmax(abs(v(xswitch.middle) - v(xswitch.middle)))

* tie
let vgs[13] = vecmax(abs(v(on) - v(xswitch.bottom)))
let vgd[13] = vecmax(abs(v(on) - v(xswitch.lift)))
let vds[13] = vecmax(abs(v(xswitch.lift) - v(xswitch.bottom)))
* Worst case and margin
let vgs_max = vecmax(vgs)
let vgd_max = vecmax(vgd)
let vds_max = vecmax(vds)
let worst = vgs_max
if vgd_max gt worst
  let worst = vgd_max
end
if vds_max gt worst
  let worst = vds_max
end
let margin = vecmin(v(vdd)) - worst

* Supply current, first 10 us left out
let charge = integ(-i(vsupply)*(time ge 10u))
let last = length(charge) - 1
let idd = charge[last]/190u*1e6

echo "vgs_max_v = $&vgs_max"
echo "vgd_max_v = $&vgd_max"
echo "vds_max_v = $&vds_max"
echo "margin_v = $&margin"
echo "idd_ua = $&idd"
.endc

.end
