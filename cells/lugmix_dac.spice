* lugmix offset DAC, binary-weighted sinks steered to the mixer load
.subckt lugmix_dac VDD VSS D0 D1 D2 D3 D4 D5 OUTP OUTN IDAC TEST_EN
* Junction areas and perimeters are those of the drawn devices (layout/lugmix_dac.tcl).

* reference diode
* Thirty-six unit copies and a half unit (two copies in series) share the current from
* IDAC. At the operating point IDAC carries 24.8 uA and a unit 0.679 uA at tt (0.653 uA
* at ss_cold, 0.689 uA at ff_cold). That centres the step and range between their
* limits over the corners and under mismatch.
* Every sink and the reference are copies of one single-finger unit, as the corner
* models of the kit move the current of a multi-finger device by up to 4 % with nf and
* would bend the major carries at ss and ff. L = 12 um holds the MSB within
* 0.1 unit (sigma) of the rest of the array.
XMREF0 IDAC IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMREF1 IDAC IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMREF2 IDAC IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMREF3 IDAC IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMREF4 IDAC IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMREF5 IDAC IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMREF6 IDAC IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMREF7 IDAC IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMREF8 IDAC IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMREF9 IDAC IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMREF10 IDAC IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMREF11 IDAC IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMREF12 IDAC IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMREF13 IDAC IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMREF14 IDAC IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMREF15 IDAC IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMREF16 IDAC IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMREF17 IDAC IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMREF18 IDAC IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMREF19 IDAC IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMREF20 IDAC IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMREF21 IDAC IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMREF22 IDAC IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMREF23 IDAC IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMREF24 IDAC IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMREF25 IDAC IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMREF26 IDAC IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMREF27 IDAC IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMREF28 IDAC IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMREF29 IDAC IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMREF30 IDAC IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMREF31 IDAC IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMREF32 IDAC IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMREF33 IDAC IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMREF34 IDAC IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMREF35 IDAC IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMREF36A IDAC IDAC RH VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMREF36B RH IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* weighted sinks
XMS0_0 S0 IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS1_0 S1 IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS1_1 S1 IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS2_0 S2 IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS2_1 S2 IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS2_2 S2 IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS2_3 S2 IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS3_0 S3 IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS3_1 S3 IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS3_2 S3 IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS3_3 S3 IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS3_4 S3 IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS3_5 S3 IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS3_6 S3 IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS3_7 S3 IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS4_0 S4 IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS4_1 S4 IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS4_2 S4 IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS4_3 S4 IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS4_4 S4 IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS4_5 S4 IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS4_6 S4 IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS4_7 S4 IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS4_8 S4 IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS4_9 S4 IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS4_10 S4 IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS4_11 S4 IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS4_12 S4 IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS4_13 S4 IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS4_14 S4 IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS4_15 S4 IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS5_0 S5 IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS5_1 S5 IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS5_2 S5 IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS5_3 S5 IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS5_4 S5 IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS5_5 S5 IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS5_6 S5 IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS5_7 S5 IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS5_8 S5 IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS5_9 S5 IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS5_10 S5 IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS5_11 S5 IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS5_12 S5 IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS5_13 S5 IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS5_14 S5 IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS5_15 S5 IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS5_16 S5 IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS5_17 S5 IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS5_18 S5 IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS5_19 S5 IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS5_20 S5 IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS5_21 S5 IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS5_22 S5 IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS5_23 S5 IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS5_24 S5 IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS5_25 S5 IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS5_26 S5 IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS5_27 S5 IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS5_28 S5 IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS5_29 S5 IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS5_30 S5 IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS5_31 S5 IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* fixed unit, always on OUTP
XMSF SF IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCF OUTP VDD SF VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* test-mode half step
* While TEST_EN is high one more unit sinks from OUTP and lowers V(BBP) - V(BBN) by half
* a step, so the search ends on the code nearest zero rather than the one below it.
* Outside test mode the unit is steered to VDD, so the trim code alone sets the output.
XMST ST IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMTO OUTP TT ST VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMTV VDD TB ST VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTBP TB TEST_EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTBN TB TEST_EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTTP TT TB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTTN TT TB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* steering pairs
* A set bit sinks from OUTN. An on switch runs as a cascode over its sink, and the
* switches scale with the weights so that every sink sees the same drain voltage.
XMP0 OUTP DB0 S0 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN0 OUTN DT0 S0 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP1 OUTP DB1 S1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
XMN1 OUTN DT1 S1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
XMP2 OUTP DB2 S2 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=4 ad=0.29 as=0.435 pd=3.16 ps=4.74
XMN2 OUTN DT2 S2 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=4 ad=0.29 as=0.435 pd=3.16 ps=4.74
XMP3 OUTP DB3 S3 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=8 ad=0.58 as=0.725 pd=6.32 ps=7.9
XMN3 OUTN DT3 S3 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=8 ad=0.58 as=0.725 pd=6.32 ps=7.9
XMP4 OUTP DB4 S4 VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=16 ad=1.16 as=1.305 pd=12.64 ps=14.22
XMN4 OUTN DT4 S4 VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=16 ad=1.16 as=1.305 pd=12.64 ps=14.22
XMP5 OUTP DB5 S5 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=32 ad=2.32 as=2.465 pd=25.28 ps=26.86
XMN5 OUTN DT5 S5 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=32 ad=2.32 as=2.465 pd=25.28 ps=26.86

* bit drivers, minimum-size inverters
XIP0 DB0 D0 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN0 DB0 D0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XJP0 DT0 DB0 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XJN0 DT0 DB0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIP1 DB1 D1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN1 DB1 D1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XJP1 DT1 DB1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XJN1 DT1 DB1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIP2 DB2 D2 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN2 DB2 D2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XJP2 DT2 DB2 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XJN2 DT2 DB2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIP3 DB3 D3 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN3 DB3 D3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XJP3 DT3 DB3 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XJN3 DT3 DB3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIP4 DB4 D4 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN4 DB4 D4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XJP4 DT4 DB4 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XJN4 DT4 DB4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIP5 DB5 D5 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN5 DB5 D5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XJP5 DT5 DB5 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XJN5 DT5 DB5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends lugmix_dac
