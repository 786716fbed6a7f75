* lugmix start-up bench: VDD ramped from 0 V, no operating point
.include $ROOT/cells/lugmix.spice

.param tramp=20n

* supplies and references
Vvdd vdd 0 pwl(0 0 {tramp} {vdd})
Vvss vss 0 0
Ibias vdd ibias pwl(0 0 {tramp} 50u)
Vcm cmsrc 0 pwl(0 0 {tramp} 1.15)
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

* trim at mid-code, test mode off, clock idle
* D5 is driven high from a driver on the same ramping supply.
Vd5 d5src 0 pwl(0 0 {tramp} {vdd})
Rd5 d5src d5 50
Vlow lowsrc 0 0
Rd4 lowsrc d4 50
Rd3 lowsrc d3 50
Rd2 lowsrc d2 50
Rd1 lowsrc d1 50
Rd0 lowsrc d0 50
Rclk lowsrc clk 50
Rten lowsrc test_en 50

* next stage
Cbbp bbp 0 2p
Cbbn bbn 0 2p

X1 vdd vss rfp rfn lop lon ibias vcmref bbp bbn clk test_en d0 d1 d2 d3 d4 d5 dec outp outn lugmix

.control
save v(outp) v(outn) v(bbp) v(bbn) i(vvdd)
tran 5p 1000n 0 20p uic
write startup.raw v(outp) v(outn) v(bbp) v(bbn) i(vvdd)
.endc
.end
