* lugmix DAC feed and unit current at the operating point
.include $ROOT/cells/lugmix.spice

* supplies and references
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Ibias vdd ibias 50u
Vcm cmsrc 0 1.15
Rcm cmsrc vcmref 1k

* LO and RF held at their bias
Vlop lopsrc 0 0
Rlop lopsrc lopb 50
Clop lopb lop 5p
Vlon lonsrc 0 0
Rlon lonsrc lonb 50
Clon lonb lon 5p
Vrfp rfpsrc 0 0
Rrfp rfpsrc rfpb 50
Crfp rfpb rfp 5p
Vrfn rfnsrc 0 0
Rrfn rfnsrc rfnb 50
Crfn rfnb rfn 5p

* code 32, test mode off
Vd0 d0 0 0
Vd1 d1 0 0
Vd2 d2 0 0
Vd3 d3 0 0
Vd4 d4 0 0
Vd5 d5 0 {vdd}
Vclk clk 0 0
Vten test_en 0 0

Cbbp bbp 0 2p
Cbbn bbn 0 2p

X1 vdd vss rfp rfn lop lon ibias vcmref bbp bbn clk test_en d0 d1 d2 d3 d4 d5 dec outp outn lugmix

.control
op
let idac = @m.x1.xbias.xmpi.msky130_fd_pr__pfet_01v8[id]
let feed = @m.x1.xbias.xmpd1.msky130_fd_pr__pfet_01v8[id] + @m.x1.xbias.xmpd2.msky130_fd_pr__pfet_01v8[id]
let unit_fixed = @m.x1.xdac.xmsf.msky130_fd_pr__nfet_01v8[id]
let unit_lsb = @m.x1.xdac.xms0_0.msky130_fd_pr__nfet_01v8[id]
let unit_msb = @m.x1.xdac.xms5_0.msky130_fd_pr__nfet_01v8[id]
let unit_ref = @m.x1.xdac.xmref0.msky130_fd_pr__nfet_01v8[id]
let half_ref = @m.x1.xdac.xmref36a.msky130_fd_pr__nfet_01v8[id]
write dac_unit.raw idac feed unit_fixed unit_lsb unit_msb unit_ref half_ref
.endc
.end
