* lugmix system bench: power-up from 0 V, trim search, write-back, conversion
.include $ROOT/cells/lugmix.spice
.include $ROOT/benches/lugmix_tester.inc

* timing
* The common modes take 600 to 700 ns to charge the bench's blocking caps
* from 0 V, so the search starts at 750 ns. CLK rises at 700 ns and every
* 50 ns after. TEST_EN is asserted 0.2 ns ahead of the 750 ns rising edge,
* and DONE rises at 1100.3 ns.
* TEST_EN falls 10 ns after DONE. The offset is averaged over the 100 LO
* periods before the tone, from 19 ns after that fall, and the gain over one
* IF period from 25 ns after the tone starts.
.param tramp=20n
.param t_test=749.8n
.param t_back=1110n
.param t_tone=1170n

* +25 mV of output offset at tt, as a load-current imbalance
.param iinj=15.5u

* -40 dBm available from 100 ohm differential
.param rf_amp=8.94m

* supplies and references
Vvdd vdd 0 pwl(0 0 {tramp} {vdd})
Vvss vss 0 0
Ibias vdd ibias pwl(0 0 {tramp} 50u)
Vcm cmsrc 0 pwl(0 0 {tramp} 1.15)
Rcm cmsrc vcmref 1k

* LO
Vlop lopsrc 0 sin(0 0.3 2.45G)
Rlop lopsrc lopb 50
Clop lopb lop 5p
Vlon lonsrc 0 sin(0 -0.3 2.45G)
Rlon lonsrc lonb 50
Clon lonb lon 5p

* RF, terminated until the tone starts
Vrfp rfpsrc 0 sin(0 {rf_amp/2} 2.455G {t_tone})
Rrfp rfpsrc rfpb 50
Crfp rfpb rfp 5p
Vrfn rfnsrc 0 sin(0 {-rf_amp/2} 2.455G {t_tone})
Rrfn rfnsrc rfnb 50
Crfn rfnb rfn 5p

* load-current imbalance
Iinjp vdd outp pwl(0 0 {tramp} {iinj/2})
Iinjn outn 0 pwl(0 0 {tramp} {iinj/2})

* search clock and test enable
Vclk clksrc 0 pulse(0 {vdd} 699.95n 100p 100p 24.9n 50n)
Rclk clksrc clk 50
Vten tensrc 0 pwl(0 0 {t_test-50p} 0 {t_test+50p} {vdd} {t_back-50p} {vdd} {t_back+50p} 0)
Rten tensrc test_en 50
Vstep trim_step 0 0

* next stage
Cbbp bbp 0 2p
Cbbn bbn 0 2p

X1 vdd vss rfp rfn lop lon ibias vcmref bbp bbn clk test_en d0 d1 d2 d3 d4 d5 dec outp outn lugmix

.control
save v(bbp) v(bbn) v(rfp) v(rfn) v(test_en) v(done)
+ v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
* A 20 ps step reads the gain 0.06 dB above a 10 ps one at tt, with the same code and
* the offset within 0.01 mV. The gain bench keeps 10 ps for the conversion gain itself.
tran 20p 1396n 0 20p uic
write system.raw v(bbp) v(bbn) v(rfp) v(rfn) v(test_en) v(done)
+ v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.endc
.end
