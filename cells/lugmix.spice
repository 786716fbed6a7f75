* lugmix analog top
* The controller (rtl/lugmix_ctrl.sv) is logic; benches join it to D[5:0] and DEC.
.subckt lugmix VDD VSS RFP RFN LOP LON IBIAS VCMREF BBP BBN CLK TEST_EN
+ D0 D1 D2 D3 D4 D5 DEC OUTP OUTN

xbias VDD VSS IBIAS RFP RFN LOP LON VBTAIL VBN VBP IDAC lugmix_bias
xcore VDD VSS RFP RFN LOP LON OUTP OUTN CMS CMC VBTAIL VBP lugmix_core
xcmfb VDD VSS CMS VCMREF CMC VBN lugmix_cmfb
xdac VDD VSS D0 D1 D2 D3 D4 D5 OUTP OUTN IDAC TEST_EN lugmix_dac
xbuf VDD VSS OUTP OUTN BBP BBN VBN lugmix_buf
xcomp VDD VSS BBP BBN CLK TEST_EN DEC lugmix_comp

* estimated wire loads
cw_outp OUTP VSS 20f
cw_outn OUTN VSS 20f
cw_cms CMS VSS 5f
cw_cmc CMC VSS 10f
cw_bbp BBP VSS 15f
cw_bbn BBN VSS 15f
cw_vbn VBN VSS 15f
cw_vbtail VBTAIL VSS 10f
cw_vbp VBP VSS 10f
cw_idac IDAC VSS 5f
cw_clk CLK VSS 20f
cw_test_en TEST_EN VSS 20f
cw_dec DEC VSS 10f
cw_d0 D0 VSS 10f
cw_d1 D1 VSS 10f
cw_d2 D2 VSS 10f
cw_d3 D3 VSS 10f
cw_d4 D4 VSS 10f
cw_d5 D5 VSS 10f
.ends lugmix
