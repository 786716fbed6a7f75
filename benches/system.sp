* lugmix system bench: power-up from 0 V, trim search, write-back, conversion
.include $ROOT/cells/lugmix.spice
.include $ROOT/benches/lugmix_tester.inc

* timing
* The common modes take 600 to 700 ns to charge the bench's blocking caps
* from 0 V. The start-up figures are the common modes over the 49 LO periods
* before 1000 ns, against the same means 100 ns earlier, so the clock and
* TEST_EN stay low until then. TEST_EN is asserted at 1000.3 ns, 0.2 ns ahead
* of the first CLK rise, and DONE rises at 1350.8 ns.
* TEST_EN falls 10 ns after DONE, while CLK is still high. The offset is
* averaged over the 100 LO periods before the tone, from 19 ns after that
* fall, and the gain over one IF period from 25 ns after the tone starts.
.param tramp=20n
.param t_test=1000.3n
.param t_back=1360.5n
.param t_tone=1420.5n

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
Vclk clksrc 0 pulse(0 {vdd} 1000.45n 100p 100p 24.9n 50n)
Rclk clksrc clk 50
Vten tensrc 0 pwl(0 0 {t_test-50p} 0 {t_test+50p} {vdd} {t_back-50p} {vdd} {t_back+50p} 0)
Rten tensrc test_en 50
Vstep trim_step 0 0

* next stage
Cbbp bbp 0 2p
Cbbn bbn 0 2p

X1 vdd vss rfp rfn lop lon ibias vcmref bbp bbn clk test_en d0 d1 d2 d3 d4 d5 dec outp outn lugmix

.control
* The controller's XSPICE devices make ngspice cut trtol from 7 to 1, which on a
* 40 ps step only adds rejected time points. The step itself bounds the error.
pre_set xtrtol=7
save v(outp) v(outn) v(bbp) v(bbn) v(rfp) v(rfn) v(test_en) v(done)
+ v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 40p 1646.5n 0 40p uic
write system.raw v(outp) v(outn) v(bbp) v(bbn) v(rfp) v(rfn) v(test_en) v(done)
+ v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.endc
.end
