tapir-ladder sfdr: coherent 10 kHz tone at 1.6 Vppd
* ------------------------------------------------------------------------------
* sfdr.sp    spurious-free range of one settled tone period
* ------------------------------------------------------------------------------
* The tone starts at reset release. Alone it would leave the filter's own
* modes ringing with about its amplitude, and the slowest pole's time constant
* is 21 periods. A preamble over its first 60 periods (sfdr_preamble.inc,
* under 9% of the amplitude) brings the rounded ladder's state onto the
* settled tone's, so the record can be the 100 phi2 samples of periods 105 to
* 204. On the rounded ladder with every charge ratio 1% off, and for 40 mV of
* output offset settling from reset, the ringing left in that record is more
* than 85 dB below the tone (tests/test_preamble.py, doc/runtime.rst section 3).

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

.param tstop = 206u
.tran {tmax} {tstop} uic
.control
save v(voutp) v(voutn)
run
wrdata sfdr.txt v(voutp)-v(voutn)
rusage all
.endc
.end
