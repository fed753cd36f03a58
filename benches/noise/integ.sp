tapir-ladder noise: ${stage} held in its ${phase} phase, ${capset} set
* ------------------------------------------------------------------------------
* integ.sp    one integrator with static clocks, for .noise
* ------------------------------------------------------------------------------
.include ${header}
.include ${netlist}
.include ${root}/spice/stage.spice
.include ${root}/spice/${stage}.spice

* ------------------------------------------------------------------------------
* Supplies, bias and vcm
* ------------------------------------------------------------------------------
* vcm is ideal: its own noise is common mode and belongs to the ADC, and
* a source resistance with the decoupling stalls the transient DC point.
vsup    vdd    0      {vdd}
vcmsrc  vcm    0      dc {vdd/2} ac 1
ibench  vdd    ibias  10u
xbias   ibias  vbp    vbpc   vbnc   vbn    vdd    0      bias

* ------------------------------------------------------------------------------
* Integrator, clocks held at the ${phase} phase levels
* ------------------------------------------------------------------------------
* Inputs sit on vcm through sources that are silent in .noise. Their AC
* drive gives the response of each branch to the driving stage's output.
vhigh   high   0      {vdd}
${drives}
xi ${ports}
+ ${stage}

* ------------------------------------------------------------------------------
* Bench-only DC paths, noiseless
* ------------------------------------------------------------------------------
* These stand for charge that the switched circuit holds and a static DC
* point cannot find. 10 MOhm across each integrating capacitor fixes the
* virtual grounds; its corner, near 10 kHz, stays far under the MHz to GHz
* band of the sampled noise, and the DC point settles quickly. The CMFB
* sense capacitors hold vbn - vcm, so cmc is tied through 10 MOhm to the
* output common mode shifted by that much, which is common mode alone. The
* node between the NAND's two NMOS floats while both are off.
rdcp    xi.gp  op     1e7    noisy=0
rdcn    xi.gn  on     1e7    noisy=0
ecmp    cmhp   op     vbn    vcm    1
ecmn    cmhn   on     vbn    vcm    1
rcmp    cmhp   xi.xcore.cmc  1e7  noisy=0
rcmn    cmhn   xi.xcore.cmc  1e7  noisy=0
rnand   xi.xcore.nx   xi.xcore.na  1e9  noisy=0
${boot}
* ------------------------------------------------------------------------------
* Probes of the differential plate voltages
* ------------------------------------------------------------------------------
${probes}
.option method=gear reltol=1e-4
.control
set num_threads=1
set sqrnoise
* Newton and gmin stepping can stall on the two high-gain loops closed
* through the DC paths. Their last resort, a transient from power-on, is
* made 500 us long, twenty time constants of the slowest path, so
* that it ends on the DC point. The bench checks that it settled.
optran 1 1 1 1u 500u 0
op
echo @begin op
print v(op) v(on) v(vcm) v(vbn) v(xi.xcore.cmc) v(xi.gp) v(xi.gn)
echo @end op
${analyses}
quit
.endc
.end
