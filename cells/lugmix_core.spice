* lugmix mixer core
.subckt lugmix_core VDD VSS RFP RFN LOP LON OUTP OUTN CMS CMC VBTAIL VBP

* tail halves
* 0.8 mA each at a V_DS of 0.2 to 0.27 V, so low V_DSAT. L = 0.5 um lets the
* replica match them. A longer or wider tail bypasses R_S at the RF and fails
* compression at ss_hot.
XMT1 SP VBTAIL VSS VSS sky130_fd_pr__nfet_01v8 W=192 L=0.5 nf=16 ad=27.84 as=31.32 pd=4.64 ps=29.22
XMT2 SN VBTAIL VSS VSS sky130_fd_pr__nfet_01v8 W=192 L=0.5 nf=16 ad=27.84 as=31.32 pd=4.64 ps=29.22

* degenerated pair
* R_S sets G_m near 2.6 mS at the RF, 2.3 mS at DC
XRS SP SN VSS sky130_fd_pr__res_high_po W=5.73 L=9.5
* gm well above 2/R_S at a V_DSAT near 0.1 V
XMG1 DP RFP SP VSS sky130_fd_pr__nfet_01v8 W=64 L=0.15 nf=8 ad=9.28 as=11.6 pd=2.32 ps=18.9
XMG2 DN RFN SN VSS sky130_fd_pr__nfet_01v8 W=64 L=0.15 nf=8 ad=9.28 as=11.6 pd=2.32 ps=18.9

* switching quad
* switches fully on 0.6 V differential LO. L = 0.2 um because at 0.15 um the quad's
* drain conductance at ff and 85 C brought R_L down to 62 % of the sense resistance.
* A longer quad costs V_DSAT. L = 0.3 um compressed 1.12 dB at ss_hot on the schematic.
XMQ1 OUTP LOP DP VSS sky130_fd_pr__nfet_01v8 W=32 L=0.2 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.74
XMQ2 OUTN LON DP VSS sky130_fd_pr__nfet_01v8 W=32 L=0.2 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.74
XMQ3 OUTN LOP DN VSS sky130_fd_pr__nfet_01v8 W=32 L=0.2 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.74
XMQ4 OUTP LON DN VSS sky130_fd_pr__nfet_01v8 W=32 L=0.2 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.74

* loads
* fixed part, low V_SDSAT for headroom and large area for matching
XMLF1 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=755 L=1 nf=35 ad=112.6 as=112.6 pd=32.01 ps=32.01
XMLF2 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 W=755 L=1 nf=35 ad=112.6 as=112.6 pd=32.01 ps=32.01
* CMFB part at the density of the CMFB diodes
XMLC1 OUTP CMC VDD VDD sky130_fd_pr__pfet_01v8 W=100 L=1 nf=5 ad=17.4 as=17.4 pd=21.74 ps=21.74
XMLC2 OUTN CMC VDD VDD sky130_fd_pr__pfet_01v8 W=100 L=1 nf=5 ad=17.4 as=17.4 pd=21.74 ps=21.74

* sense resistors
* sets R_L together with the load and quad r_o. L = 16.5 um because the longer quad
* raised the gain most at ff, 85 C and res high, where L = 18 um compressed 1.0 dB.
XRSEN1 OUTP CMS VSS sky130_fd_pr__res_high_po W=2.85 L=16.5
XRSEN2 CMS OUTN VSS sky130_fd_pr__res_high_po W=2.85 L=16.5

* LO filter
XCOP OUTP VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCON OUTN VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25

.ends lugmix_core
