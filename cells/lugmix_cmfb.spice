* lugmix output common-mode amplifier
.subckt lugmix_cmfb VDD VSS CMS VCMREF CMC VBN

* 0.1 mA, twice the bias diode
XMT TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=1 nf=4 ad=5.8 as=8.7 pd=1.16 ps=21.74
XM1 CMC VCMREF S1 VSS sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=2 ad=2.9 as=5.8 pd=0.58 ps=21.16
XM2 XD CMS S2 VSS sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=2 ad=2.9 as=5.8 pd=0.58 ps=21.16
* Light degeneration flattens the loop gain's 3 MHz peak. At L = 4 um the loop gain
* of about 3 left the output common mode 108 mV low at ff, 1.62 V, 85 C, high passives.
XRD1 S1 TAIL VSS sky130_fd_pr__res_high_po W=1.41 L=1.5
XRD2 S2 TAIL VSS sky130_fd_pr__res_high_po W=1.41 L=1.5
* diode at the load density, so CMC tracks the loads
XMD1 CMC CMC VDD VDD sky130_fd_pr__pfet_01v8 W=50 L=1 nf=5 ad=8.7 as=8.7 pd=11.74 ps=11.74
XMD2 XD XD VDD VDD sky130_fd_pr__pfet_01v8 W=50 L=1 nf=5 ad=8.7 as=8.7 pd=11.74 ps=11.74

* estimated wire loads
CWTAIL TAIL VSS 5f
CWXD XD VSS 5f
.ends lugmix_cmfb
