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
* Each output leaves through the kit's sg13g2_buf_1 on vddd, so it rises with
* vddd at power-up as the synthesised block's outputs do.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
vsrn  srnx 0 pwl(0 0 2.5u 0 2.502u {vddd})
vsst  sstx 0 pwl(0 0 {tsup/4} {vddd})
.model seqin  adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=1e-10 fall_delay=1e-10)
.model seqout dac_bridge(out_low=0 out_high={vddd} out_undef=0 t_rise=0.2n t_fall=0.2n)
.model seqlog d_cosim simulation="ivlng" sim_args=["sequencer.vvp"]
aseqin  [clkx srnx sstx] [dclk drstn dstart] seqin
aseq    [dclk drstn dstart] [drst dten dsel1 dsel0 dstep dbase dstrobe ddone] seqlog
aseqout [drst dten dsel1 dsel0 dstep dbase dstrobe ddone]
+ [qrst qten qsel1 qsel0 qstep qbase qstrobe qdone] seqout
xbrst qrst    rstx  vddd 0 sg13g2_buf_1
xbten qten    tenx  vddd 0 sg13g2_buf_1
xbts1 qsel1   ts1x  vddd 0 sg13g2_buf_1
xbts0 qsel0   ts0x  vddd 0 sg13g2_buf_1
xbtst qstep   tstx  vddd 0 sg13g2_buf_1
xbsb  qbase   sbase vddd 0 sg13g2_buf_1
xbss  qstrobe sstep vddd 0 sg13g2_buf_1
xbdn  qdone   done  vddd 0 sg13g2_buf_1
rrst  rstx rst 1k
rten  tenx test_en 1k
rts0  ts0x test_sel0 1k
rts1  ts1x test_sel1 1k
rtst  tstx test_step 1k
csb   sbase 0 10f
css   sstep 0 10f
cdn   done  0 10f

.param tstop = 91.5u
.tran {tmax} {tstop} uic
.control
save v(vtestp) v(vtestn) v(sbase) v(sstep) v(test_sel0) v(test_sel1)
run
wrdata selftest.txt v(vtestp)-v(vtestn) (v(vtestp)+v(vtestn))/2 v(sbase) v(sstep) v(test_sel0) v(test_sel1)
.endc
.end
