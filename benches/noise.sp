* lugmix noise figure bench
.include $ROOT/cells/lugmix.spice
.options sparse

* Run 1 converts a -40 dBm tone with the LO running, for the conversion gain. Runs 2
* and 3 freeze the quad with LOP 0.3 V above and then below its common mode, and take
* the output noise at 1 MHz in each state. ngspice has no periodic noise analysis, so
* the figure is an estimate.
.param run=1 state=0

* supplies and references
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Ibias vdd ibias 50u
Vcm cmsrc 0 1.15
Rcm cmsrc vcmref 1k

* LO around the bias cell's own common mode
Elop loref 0 x1.xbias.glo 0 1
Vlop lopsrc loref sin({0.3*state} {0.3*run} 2.45G)
Rlop lopsrc lop 50
Vlon lonsrc loref sin({-0.3*state} {-0.3*run} 2.45G)
Rlon lonsrc lon 50

* RF at -40 dBm available
* The blocking capacitors are a short at 1 MHz as 5 pF is at 2.455 GHz, so the source
* resistors, not the bias feeds, set the input noise of the frozen states.
Vrfp rfpsrc 0 sin(0 {4.47m*run} 2.455G) ac 1
Rrfp rfpsrc rfpb 50
Crfp rfpb rfp 100n
Vrfn rfnsrc 0 sin(0 {-4.47m*run} 2.455G)
Rrfn rfnsrc rfnb 50
Crfn rfnb rfn 100n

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

.save v(rfpsrc) v(rfnsrc) v(bbp) v(bbn)
.control
* A 20 ps step reads the gain about 0.06 dB high, 0.06 dB off the noise figure.
tran 20p 80n 0 20p
write noise.raw
set appendwrite
alterparam run=0
alterparam state=1
reset
save onoise_spectrum
noise v(bbp,bbn) vrfp lin 1 1meg 1meg
write noise.raw onoise_spectrum
alterparam state=-1
reset
save onoise_spectrum
noise v(bbp,bbn) vrfp lin 1 1meg 1meg
write noise.raw onoise_spectrum
.endc
.end
