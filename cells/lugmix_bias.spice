* lugmix bias
.subckt lugmix_bias VDD VSS IBIAS RFP RFN LOP LON VBTAIL VBN VBP IDAC

* reference
* takes the 50 uA reference
XMREF IBIAS VBN VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=2 ad=2.9 as=5.8 pd=0.58 ps=21.16
* filters the mirror gate
XRVBN IBIAS VBN VSS sky130_fd_pr__res_high_po W=1.41 L=20

* PMOS reference
XMN1 VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* two 25 um fingers at the fixed loads' density, repeated so that XMPI can be a third
* copy of the same finger
XMPD1 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=25 L=1 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMPD2 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=25 L=1 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58

* PMOS sources
* 50 uA each into the RF and LO replicas, as four units of the 12.5 uA source so
* that each replica diode keeps its density. The bench's blocking caps on the pins
* charge from these feeds, and 12.5 uA took over 1 us at ss_cold.
XMPA1 GRF VBP VDD VDD sky130_fd_pr__pfet_01v8 W=12.5 L=1 nf=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
XMPA2 GRF VBP VDD VDD sky130_fd_pr__pfet_01v8 W=12.5 L=1 nf=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
XMPA3 GRF VBP VDD VDD sky130_fd_pr__pfet_01v8 W=12.5 L=1 nf=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
XMPA4 GRF VBP VDD VDD sky130_fd_pr__pfet_01v8 W=12.5 L=1 nf=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
XMPB VBTAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 W=12.5 L=1 nf=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
XMPC1 GLO VBP VDD VDD sky130_fd_pr__pfet_01v8 W=12.5 L=1 nf=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
XMPC2 GLO VBP VDD VDD sky130_fd_pr__pfet_01v8 W=12.5 L=1 nf=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
XMPC3 GLO VBP VDD VDD sky130_fd_pr__pfet_01v8 W=12.5 L=1 nf=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
XMPC4 GLO VBP VDD VDD sky130_fd_pr__pfet_01v8 W=12.5 L=1 nf=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
* the rest of the replica's 200 uA, for its area. 2.9 um above the 87.5 uA that the
* sum asks for, because XMPA and XMPC lose that much to their small V_SD, and the
* output common mode follows VBTAIL at about 30 mV per mV.
XMPE D VBP VDD VDD sky130_fd_pr__pfet_01v8 W=90.4 L=1 nf=7 ad=14.98 as=14.98 pd=15.23 ps=15.23
* 25 uA into the DAC reference
* A narrower device falls in another width bin of the kit's models, and W = 4 um gave
* 4.86 uA at tt and a ratio that moved by 8 % over the corners.
XMPI IDAC VBP VDD VDD sky130_fd_pr__pfet_01v8 W=25 L=1 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58

* tail replica
* tail density at the sum of the replica currents. Its V_th mismatch moves the
* whole tail current against the fixed loads, so it needs the area.
XMTR D VBTAIL VSS VSS sky130_fd_pr__nfet_01v8 W=48 L=0.5 nf=4 ad=6.96 as=10.44 pd=1.16 ps=25.74
* drops V_GS minus the wanted tail V_DS
XRLV VBTAIL D VSS sky130_fd_pr__res_high_po W=1.41 L=165
* makes the replica a plain diode above a few MHz, so the tail gate stays quiet
XCLV VBTAIL D sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* RF common mode
* pair density, repeated rather than drawn with fingers, because a four-finger
* diode sat 12 mV lower at ss_cold
XMPR1 GRF GRF D VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPR2 GRF GRF D VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPR3 GRF GRF D VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPR4 GRF GRF D VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRF1 GRF RFP VSS sky130_fd_pr__res_high_po W=1.41 L=15
XRF2 GRF RFN VSS sky130_fd_pr__res_high_po W=1.41 L=15

* LO common mode
* quad density
XMQR1 GLO GLO X VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQR2 GLO GLO X VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQR3 GLO GLO X VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQR4 GLO GLO X VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pair V_DS above the tail replica, a quarter of the first cut's value at four times
* the current. Its resistance times the 10 pF of LO blocking caps was a 230 ns tail.
XRX X D VSS sky130_fd_pr__res_high_po W=1.41 L=19.3
* keeps the LO feed stiff while the pins charge
XCX X D sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XRL1 GLO LOP VSS sky130_fd_pr__res_high_po W=1.41 L=15
XRL2 GLO LON VSS sky130_fd_pr__res_high_po W=1.41 L=15

* start-up kicks
* The load gates couple VBP up with VDD, and the NMOS mirror alone would take
* 200 ns to pull it down. XMKP1 helps while a detector at the diode's own density
* still sees VBP above its target.
* VBP detector, several times the weak pull-down at the target
XMKD1 K1 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* about 1 uA
XMKW1 K1 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKI1 K2 K1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKW2 K2 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKP1 VBP K2 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* A power-on pulse, about as long as the RC below, pulls the RF and LO common
* modes up through resistors. They may overshoot, since the replica diodes sink far
* more than they source and pull the pins back within a few tens of ns.
XRPOR VDD POR VSS sky130_fd_pr__res_high_po W=0.69 L=117
XCPOR POR VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XMKS2 KRF POR VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRKRF KRF GRF VSS sky130_fd_pr__res_high_po W=1.41 L=8
XMKS3 KLO POR VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRKLO KLO GLO VSS sky130_fd_pr__res_high_po W=1.41 L=6

* estimated wire loads
CWD D VSS 10f
CWGRF GRF VSS 5f
CWGLO GLO VSS 5f
CWX X VSS 5f
.ends lugmix_bias
