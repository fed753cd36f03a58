tapir-ladder noise: bootstrap voltage of bootsw in track
* ------------------------------------------------------------------------------
* boot.sp    voltage on the boot capacitor while tracking
* ------------------------------------------------------------------------------
.include ${header}
.include ${netlist}

vsup    vdd    0      {vdd}
vclk    clkx   0      pulse(0 {vdd} 520n 2n 2n 476n 1u)
vclkb   clkbx  0      pulse({vdd} 0 520n 2n 2n 476n 1u)
rclk    clkx   on     1k
rclkb   clkbx  onb    1k
vin     in     0      {vdd/2}
xsw     in     out    on     onb    vdd    0      bootsw
cload   out    0      250f

.option method=gear reltol=1e-4
.control
set num_threads=1
tran 2n 6u
let boot = v(xsw.top) - v(xsw.bottom)
meas tran vboot avg boot from=5.7u to=5.95u
echo @begin boot
print vboot
echo @end boot
quit
.endc
.end
