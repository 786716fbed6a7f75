* lugmix search bench: +40 mV then -40 mV injected, logic in d_cosim
.include $ROOT/cells/lugmix.spice
.include $ROOT/benches/lugmix_tester.inc

* timing
* One transient holds both searches, because d_cosim does not restart on a
* second tran. The run starts from the operating point with CLK high, where the
* bridges read code 0. CLK falls at 25 ns and every 50 ns after. Each TEST_EN
* rise comes 0.2 ns after a falling edge, the worst phase, because the first
* synchroniser flop then waits a whole cycle. DONE can then rise only on a CLK
* rise, 7.5 cycles after TEST_EN at every corner, and TEST_EN falls 10 ns after
* that. A DONE one cycle later would fail search_cycles, and it fails the bench
* here. After each search the tester writes the code back, then the code above
* it, 30 ns each (more than six output time constants), so the post script can
* place the zero crossing.
.param t_test1=25.2n
.param t_back1=410n
.param t_next1=440n
.param t_flip=470n
.param t_test2=475.2n
.param t_back2=860n
.param t_next2=890n

* load-current imbalance of each sign, sized to 40 mV of output offset at this
* corner by benches/search.py
.param iinj_pos=0 iinj_neg=0

* supplies and references
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Ibias vdd ibias 50u
Vcm cmsrc 0 1.15
Rcm cmsrc vcmref 1k

* LO
Vlop lopsrc 0 sin(0 0.3 2.45G)
Rlop lopsrc lopb 50
Clop lopb lop 5p
Vlon lonsrc 0 sin(0 -0.3 2.45G)
Rlon lonsrc lonb 50
Clon lonb lon 5p

* RF terminated
Rrfp rfpb 0 50
Crfp rfpb rfp 5p
Rrfn rfnb 0 50
Crfn rfnb rfn 5p

* load-current imbalance, positive then negative, flipped once the code above is measured
Iinjp vdd outp pwl(0 {iinj_pos/2} {t_flip} {iinj_pos/2} {t_flip+200p} {-iinj_neg/2})
Iinjn outn 0 pwl(0 {iinj_pos/2} {t_flip} {iinj_pos/2} {t_flip+200p} {-iinj_neg/2})

* search clock, test enable and the tester's next-code request
Vclk clksrc 0 pulse({vdd} 0 24.95n 100p 100p 24.9n 50n)
Rclk clksrc clk 50
Vten tensrc 0 pwl(0 0 {t_test1-50p} 0 {t_test1+50p} {vdd} {t_back1-50p} {vdd} {t_back1+50p} 0
+ {t_test2-50p} 0 {t_test2+50p} {vdd} {t_back2-50p} {vdd} {t_back2+50p} 0)
Rten tensrc test_en 50
Vstep trim_step 0 pwl(0 0 {t_next1-50p} 0 {t_next1+50p} {vdd} {t_flip-50p} {vdd} {t_flip+50p} 0
+ {t_next2-50p} 0 {t_next2+50p} {vdd})

* next stage
Cbbp bbp 0 2p
Cbbn bbn 0 2p

X1 vdd vss rfp rfn lop lon ibias vcmref bbp bbn clk test_en d0 d1 d2 d3 d4 d5 dec outp outn lugmix

.control
* The controller's XSPICE devices make ngspice cut trtol from 7 to 1, which on a
* 40 ps step only adds rejected time points. The step itself bounds the error.
pre_set xtrtol=7
save v(bbp) v(bbn) v(test_en) v(done) v(trim_step)
+ v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 40p 921n 0 40p
write search.raw v(bbp) v(bbn) v(test_en) v(done) v(trim_step)
+ v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.endc
.end
