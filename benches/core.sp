* lugmix core alone, conversion gain

* supplies
Vvdd vdd 0 {vdd}
Vvss vss 0 0

* The bias and CMFB cells set the pin common modes and the load gates, as in
* the whole circuit; the DAC reference current goes to a resistor.
.include $ROOT/cells/lugmix_bias.spice
.include $ROOT/cells/lugmix_cmfb.spice
Ibias vdd ibias 50u
Vcm cmsrc 0 1.15
Rcm cmsrc vcmref 1k
Ridac idac vss 10k
Xbias vdd vss ibias rfp rfn lop lon vbtail vbn vbp idac lugmix_bias
Xcmfb vdd vss cms vcmref cmc vbn lugmix_cmfb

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

* gates of the next stage
Coutp outp 0 100f
Coutn outn 0 100f

X1 vdd vss rfp rfn lop lon outp outn cms cmc vbtail vbp lugmix_core

.save v(rfp) v(rfn) v(outp) v(outn) i(vvdd)
.control
* A 20 ps step reads the gain about 0.06 dB above a 10 ps one.
tran 20p 80n 0 20p
write core.raw
.endc
.end
