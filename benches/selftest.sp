tapir-ladder selftest: production test run by the sequencer
* ------------------------------------------------------------------------------
* selftest.sp    production test run by the sequencer
* ------------------------------------------------------------------------------
* The sequencer (rtl/sequencer.sv under Icarus, through d_cosim) drives rst
* and the test inputs from the tester's clock. The tester releases its reset
* at 2.5 us with start held high, and samples the test port 450 ns after
* each rise of strobe_base and strobe_step. The selftest command compiles
* the sequencer to sequencer.vvp beside this deck.

.include benches/levels.inc
.include benches/supplies.inc
.include benches/harness.inc

rinp vcm vinp 1k
rinn vcm vinn 1k

* ------------------------------------------------------------------------------
* Sequencer
* ------------------------------------------------------------------------------
vsrn  srnx 0 pwl(0 0 2.5u 0 2.502u {vddd})
vsst  sstx 0 pwl(0 0 {tsup/4} {vddd})
.model seqin  adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=1e-10 fall_delay=1e-10)
.model seqout dac_bridge(out_low=0 out_high={vddd} out_undef=0 t_rise={tedge} t_fall={tedge})
.model seqlog d_cosim simulation="ivlng" sim_args=["sequencer.vvp"]
aseqin  [clkx srnx sstx] [dclk drstn dstart] seqin
aseq    [dclk drstn dstart] [drst dten dsel1 dsel0 dstep dbase dstrobe ddone] seqlog
aseqout [drst dten dsel1 dsel0 dstep dbase dstrobe ddone]
+ [rstx tenx ts1x ts0x tstx sbase sstep done] seqout
rrst  rstx rst 1k
rten  tenx test_en 1k
rts0  ts0x test_sel0 1k
rts1  ts1x test_sel1 1k
rtst  tstx test_step 1k
rsb   sbase 0 1meg
rss   sstep 0 1meg
rdn   done 0 1meg

.param tstop = 91.5u
.tran {tmax} {tstop} uic
.control
save v(vtestp) v(vtestn) v(sbase) v(sstep) v(test_sel0) v(test_sel1)
run
wrdata selftest.txt v(vtestp)-v(vtestn) (v(vtestp)+v(vtestn))/2 v(sbase) v(sstep) v(test_sel0) v(test_sel1)
.endc
.end
