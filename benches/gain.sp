* lugmix conversion gain bench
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

* RF at -40 dBm available
Vrfp rfpsrc 0 sin(0 4.47m 2.455G)
Rrfp rfpsrc rfpb 50
Crfp rfpb rfp 5p
Vrfn rfnsrc 0 sin(0 -4.47m 2.455G)
Rrfn rfnsrc rfnb 50
Crfn rfnb rfn 5p

* trim at mid-code, test mode off
Vd5 d5 0 {vdd}
Vd4 d4 0 0
Vd3 d3 0 0
Vd2 d2 0 0
Vd1 d1 0 0
Vd0 d0 0 0
Vclk clk 0 0
Vten test_en 0 0

* next stage
Cbbp bbp 0 2p
Cbbn bbn 0 2p

X1 vdd vss rfp rfn lop lon ibias vcmref bbp bbn clk test_en d0 d1 d2 d3 d4 d5 dec outp outn lugmix

.save v(rfp) v(rfn) v(bbp) v(bbn)
.control
* A 20 ps step reads the gain about 0.06 dB above a 10 ps one.
tran 20p 80n 0 20p
write gain.raw
.endc
.end
