* lugmix_ctrl and the tester's write-back in d_cosim under Icarus, bridged to the analog nodes

* analog to logic
aadc_tester [clk test_en dec trim_step] [tst_clk tst_test_en tst_dec tst_step] lugmix_tester_adc

* controller and tester, bit order as in tb/lugmix_tester_cosim.sv (MSB first)
atester [tst_clk tst_test_en tst_dec tst_step]
+ [tst_d5 tst_d4 tst_d3 tst_d2 tst_d1 tst_d0
+ tst_code5 tst_code4 tst_code3 tst_code2 tst_code1 tst_code0 tst_done
+ tst_trim5 tst_trim4 tst_trim3 tst_trim2 tst_trim1 tst_trim0]
+ lugmix_tester_logic

* logic to analog
* Every dac_bridge output is 0 V at the operating point, so a bench starts from
* VDD = 0 V with uic.
adac_tester [tst_d5 tst_d4 tst_d3 tst_d2 tst_d1 tst_d0
+ tst_code5 tst_code4 tst_code3 tst_code2 tst_code1 tst_code0 tst_done
+ tst_trim5 tst_trim4 tst_trim3 tst_trim2 tst_trim1 tst_trim0]
+ [d5 d4 d3 d2 d1 d0 code5 code4 code3 code2 code1 code0 done
+ trim5 trim4 trim3 trim2 trim1 trim0]
+ lugmix_tester_dac

* The bridges default to 1 ns of delay and edge, so both are given here. The
* d_cosim delay stands for the flops' clock-to-output time.
.model lugmix_tester_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model lugmix_tester_logic d_cosim simulation="ivlng" delay=200p
+ sim_args=["$ROOT/build/rtl/lugmix_tester.vvp"]
.model lugmix_tester_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=100p t_fall=100p
