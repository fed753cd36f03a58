tapir-ladder offset: differential output with the input at vcm
* ------------------------------------------------------------------------------
* offset.sp    output offset before trim
* ------------------------------------------------------------------------------
.include benches/levels.inc
.include benches/supplies.inc
.include benches/harness.inc
.include benches/normal.inc

.param trst = 4u

rinp vcm vinp 1k
rinn vcm vinn 1k

* The slowest pole has a 21 us time constant, so 100 us after reset leaves
* under 1% of the final offset unsettled.
* Gear with trtol=1, KLU and a 5 ns step limit: with the trapezoidal method,
* SPARSE or larger steps, long runs stopped with "timestep too small" where
* the phases switch.
.option reltol=1e-4 rshunt=1e12 klu method=gear trtol=1
.tran 5n 115u uic
.meas tran vo avg par('v(voutp)-v(voutn)') from=105u to=115u
.meas tran offset_mv param='vo*1e3'
.end
