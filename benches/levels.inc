* ------------------------------------------------------------------------------
* levels.inc    the levels above the leaf cells
* ------------------------------------------------------------------------------
.include spice/tapir_ladder.spice
.include spice/clkgen.spice
.include spice/testmux.spice
.include spice/integ2.spice
.include spice/integ3.spice
.include spice/integ4.spice
.include spice/stage.spice
