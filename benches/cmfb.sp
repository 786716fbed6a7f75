* lugmix common-mode loop gain bench
* Tian's probe sits in the CMC wire, x on the amplifier side and y on the loads.
* ngspice has no periodic AC analysis, so the LO is held still in two states, each in
* its own copy of the circuit: undriven at its common mode from the bias feeds (all
* four quad devices half on), and switched (LOP 0.3 V above its common mode and LON
* 0.3 V below, forced by a follower of the bias cell's LO common-mode node).

.param vac=1 iac=0

* supplies and references
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Ibias1 vdd ibias1 50u
Ibias2 vdd ibias2 50u
Vcm cmsrc 0 1.15
Rcm1 cmsrc vcmref1 1k
Rcm2 cmsrc vcmref2 1k

* LO undriven in copy 1
Rlop1 lopb1 0 50
Clop1 lopb1 lop1 5p
Rlon1 lonb1 0 50
Clon1 lonb1 lon1 5p

* LO switched in copy 2
Elop lopsrc2 0 x2b.glo 0 1
Vlopdc lopsrc2 lopdc2 -0.3
Rlop2 lopdc2 lop2 50
Elon lonsrc2 0 x2b.glo 0 1
Vlondc lonsrc2 londc2 0.3
Rlon2 londc2 lon2 50

* RF ports terminated
Rrfp1 rfpb1 0 50
Crfp1 rfpb1 rfp1 5p
Rrfn1 rfnb1 0 50
Crfn1 rfnb1 rfn1 5p
Rrfp2 rfpb2 0 50
Crfp2 rfpb2 rfp2 5p
Rrfn2 rfnb2 0 50
Crfn2 rfnb2 rfn2 5p

* trim at mid-code
Vd5 d5 0 {vdd}
Vd0 d0 0 0
Vclk clk 0 0
Vten test_en 0 0

* copy 1
x1b vdd vss ibias1 rfp1 rfn1 lop1 lon1 vbtail1 vbn1 vbp1 idac1 lugmix_bias
x1c vdd vss rfp1 rfn1 lop1 lon1 outp1 outn1 cms1 cmcy1 vbtail1 vbp1 lugmix_core
x1f vdd vss cms1 vcmref1 cmcx1 vbn1 lugmix_cmfb
x1d vdd vss d0 d0 d0 d0 d0 d5 outp1 outn1 idac1 test_en lugmix_dac
x1u vdd vss outp1 outn1 bbp1 bbn1 vbn1 lugmix_buf
x1k vdd vss bbp1 bbn1 clk test_en dec1 lugmix_comp
Cbbp1 bbp1 0 2p
Cbbn1 bbn1 0 2p
Vprobe1 cmcx1 cmcy1 dc 0 ac {vac}
Iprobe1 0 cmcx1 dc 0 ac {iac}

* copy 2
x2b vdd vss ibias2 rfp2 rfn2 lop2 lon2 vbtail2 vbn2 vbp2 idac2 lugmix_bias
x2c vdd vss rfp2 rfn2 lop2 lon2 outp2 outn2 cms2 cmcy2 vbtail2 vbp2 lugmix_core
x2f vdd vss cms2 vcmref2 cmcx2 vbn2 lugmix_cmfb
x2d vdd vss d0 d0 d0 d0 d0 d5 outp2 outn2 idac2 test_en lugmix_dac
x2u vdd vss outp2 outn2 bbp2 bbn2 vbn2 lugmix_buf
x2k vdd vss bbp2 bbn2 clk test_en dec2 lugmix_comp
Cbbp2 bbp2 0 2p
Cbbn2 bbn2 0 2p
Vprobe2 cmcx2 cmcy2 dc 0 ac {vac}
Iprobe2 0 cmcx2 dc 0 ac {iac}

* estimated wire loads, as in the top cell
cw_outp1 outp1 0 20f
cw_outn1 outn1 0 20f
cw_cms1 cms1 0 5f
cw_cmc1 cmcy1 0 10f
cw_outp2 outp2 0 20f
cw_outn2 outn2 0 20f
cw_cms2 cms2 0 5f
cw_cmc2 cmcy2 0 10f

.save v(cmcx1) i(vprobe1) v(cmcx2) i(vprobe2) v(outp1) v(outn1) v(outp2) v(outn2)
.control
op
write cmfb_op.raw v(outp1) v(outn1) v(outp2) v(outn2)
ac dec 40 1k 10G
write cmfb.raw v(cmcx1) i(vprobe1) v(cmcx2) i(vprobe2)
alterparam vac=0
alterparam iac=1
reset
ac dec 40 1k 10G
set appendwrite
write cmfb.raw v(cmcx1) i(vprobe1) v(cmcx2) i(vprobe2)
.endc
.end
