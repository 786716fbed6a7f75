* lugmix offset DAC bench
.include $ROOT/cells/lugmix.spice

* supplies and references
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Ibias vdd ibias 50u
Vcm cmsrc 0 1.15
Rcm cmsrc vcmref 1k

* LO, 0.3 V peak per side
Vlop lopsrc 0 sin(0 0.3 2.45G)
Rlop lopsrc lopb 50
Clop lopb lop 5p
Vlon lonsrc 0 sin(0 -0.3 2.45G)
Rlon lonsrc lonb 50
Clon lonb lon 5p

* RF port terminated
Vrfp rfpsrc 0 0
Rrfp rfpsrc rfpb 50
Crfp rfpb rfp 5p
Vrfn rfnsrc 0 0
Rrfn rfnsrc rfnb 50
Crfn rfnb rfn 5p

* code counter, 20 ns a code from 62 ns on
* The drawn DAC's switches leave a glitch at each major carry that the outputs take
* about 20 ns to forget, so a code is held 20 ns rather than the 12 ns that served the
* schematic DAC.
* Code 0 also holds the first 50 ns, while the output settles from the operating point.
* Each bit switches 7 ps after the one below it. With the edges of a carry together,
* the 40 ps step stopped at ss_hot on a timestep too small at the 7 to 8 carry.
Vd0 d0 0 pulse(0 {vdd} 62.000n 100p 100p 19.9n 40n)
Vd1 d1 0 pulse(0 {vdd} 82.007n 100p 100p 39.9n 80n)
Vd2 d2 0 pulse(0 {vdd} 122.014n 100p 100p 79.9n 160n)
Vd3 d3 0 pulse(0 {vdd} 202.021n 100p 100p 159.9n 320n)
Vd4 d4 0 pulse(0 {vdd} 362.028n 100p 100p 319.9n 640n)
Vd5 d5 0 pulse(0 {vdd} 682.035n 100p 100p 639.9n 1280n)

* test mode off
Vclk clk 0 0
Vten test_en 0 0

* next stage
Cbbp bbp 0 2p
Cbbn bbn 0 2p

X1 vdd vss rfp rfn lop lon ibias vcmref bbp bbn clk test_en d0 d1 d2 d3 d4 d5 dec outp outn lugmix

.save v(bbp) v(bbn)
.control
tran 10p 1322n 0 40p
write dac.raw
.endc
.end
