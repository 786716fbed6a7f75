* lugmix trim comparator, PMOS-input StrongARM with an SR latch
* Junction areas are those of layout/lugmix_comp.tcl as extracted.
.subckt lugmix_comp VDD VSS BBP BBN CLK TEST_EN DEC

* clock gate
* RST is high while CLK is high or TEST_EN is low. The tail is then off and every
* internal node is held at VSS, so nothing but leakage flows outside test mode.
* Every logic device is one finger of at least 2 um, which leaves room for a supply bus
* and a signal contact over each diffusion in the drawing.
XGENP ENB TEST_EN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGENN ENB TEST_EN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGNP1 NR1 CLK VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGNP2 EVAL ENB NR1 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGNN1 EVAL CLK VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGNN2 EVAL ENB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGRP RST EVAL VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGRN RST EVAL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail gate, RST delayed by two inverters
* The tail turns on only after the reset switches on XP and XN have opened. While both
* were driven by RST, the pair's current flowed through the closing switches for a
* moment, and the switches' mismatch set 0.28 mV of the offset sigma at ss_cold.
XGDP EVD RST VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGDN EVD RST VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGTP TG EVD VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGTN TG EVD VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail and input pair
* 800 um2 a side. At 400 um2 the pair set 0.34 mV of the offset sigma at ss_cold, the
* largest part. L = 1 um because at ss_cold and 1.62 V the pair sees only about 1.05 V
* of source-gate voltage and runs in weak inversion. The tail switch grew with the pair,
* so that the drains charge at about the same rate.
XMT TAIL TG VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=0.15 nf=8 ad=5.28 as=6.44 pd=34.64 ps=43.22
XM1 XP BBP TAIL VDD sky130_fd_pr__pfet_01v8 W=800 L=1 nf=40 ad=116 as=127.6 pd=811.6 ps=892.8
XM2 XN BBN TAIL VDD sky130_fd_pr__pfet_01v8 W=800 L=1 nf=40 ad=116 as=127.6 pd=811.6 ps=892.8

* regenerative latch
* ON rises when V(BBP) > V(BBN). Minimum length keeps the thresholds low, since
* |Vtp| + Vtn exceeds VDD at ss_cold and regeneration starts in weak inversion.
* Widths are four times the first cut's 8 and 4 um, whose threshold mismatch set most
* of the offset in place (sigma 0.60 mV at ss_cold and 0.71 mV at ss_hot, mean
* +0.21 mV over 20 samples).
XM3 OP ON XP VDD sky130_fd_pr__pfet_01v8 W=32 L=0.15 nf=8 ad=5.28 as=6.44 pd=34.64 ps=43.22
XM4 ON OP XN VDD sky130_fd_pr__pfet_01v8 W=32 L=0.15 nf=8 ad=5.28 as=6.44 pd=34.64 ps=43.22
XM5 OP ON VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=4 ad=2.64 as=3.8 pd=17.32 ps=25.9
XM6 ON OP VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=4 ad=2.64 as=3.8 pd=17.32 ps=25.9

* reset switches
* The pair's channel charge pulls XP and XN below VSS as evaluation starts, which
* turns XR1 and XR2 on backwards until the drains recover. L = 0.5 um and 4 um2 cut
* their share of the offset sigma at ss_cold from 0.18 to 0.05 mV. XR3 and XR4 carry
* no such current and stay small.
XR1 XP RST VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR2 XN RST VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR3 OP RST VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR4 ON RST VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output buffers and SR latch
XBSP SB ON VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBSN SB ON VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBRP RB OP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBRN RB OP VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLQP1 Q SB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLQP2 Q QB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLQN1 Q SB LQ VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLQN2 LQ QB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLBP1 QB RB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLBP2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLBN1 QB RB LB VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLBN2 LB Q VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDP DEC QB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDN DEC QB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends lugmix_comp
