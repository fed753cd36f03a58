tapir-ladder sfdr: coherent 10 kHz tone at 1.6 Vppd
* ------------------------------------------------------------------------------
* sfdr.sp    spurious-free range of one settled tone period
* ------------------------------------------------------------------------------
* The tone starts at reset release. Alone it would leave the filter's own
* modes ringing with about its amplitude, and the slowest pole's time constant
* is 21 periods. A preamble over its first 50 periods (sfdr_preamble.inc,
* under 12% of the amplitude, each sample held over its sampling instant and
* stepped by smooth edges while the input switches are open) brings the
* rounded ladder's state onto the settled tone's, so the record can be the
* 100 phi2 samples of periods 65 to 164, 60 periods after the start. What
* is left there is the transistors' difference from the rounded ladder and,
* under mismatch, the output offset settling from reset: the figure is a
* lower bound of the SFDR (doc/runtime.rst, section 3).

.include benches/levels.inc
.include benches/supplies.inc
.include benches/harness.inc
.include benches/normal.inc

.param trst     = 5u
.param vpk      = 0.4
.param fin      = 10k
.param preamble = 1

vcmi cmi  0 pwl(0 0 {tsup} {vdd/2})
.include benches/sfdr_preamble.inc
vinp inpx prep sin(0 {vpk} {fin} {trst})
vinn innx pren sin(0 {-vpk} {fin} {trst})
rinp inpx vinp 1k
rinn innx vinn 1k

.param tstop = 166u
.tran {tmax} {tstop} uic
.control
save v(voutp) v(voutn)
run
wrdata sfdr.txt v(voutp)-v(voutn)
rusage all
.endc
.end
