* lugmix baseband buffer
.subckt lugmix_buf VDD VSS OUTP OUTN BBP BBN VBN

* followers, body on source
* Each needs its own isolated p-well in deep n-well. The p-well diode to the deep n-well
* and its 30 to 50 fF on each of BBP and BBN are left out here. They come in when the
* buffer is drawn and extracted.
* low V_GS keeps the sink out of triode
XMFP VDD OUTP BBP BBP sky130_fd_pr__nfet_01v8 W=80 L=0.15 nf=8 ad=11.6 as=14.5 pd=2.32 ps=22.9
XMFN VDD OUTN BBN BBN sky130_fd_pr__nfet_01v8 W=80 L=0.15 nf=8 ad=11.6 as=14.5 pd=2.32 ps=22.9

* sinks
* 0.3 mA, six times the bias diode
XMSP BBP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=120 L=1 nf=12 ad=17.4 as=20.3 pd=3.48 ps=24.06
XMSN BBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=120 L=1 nf=12 ad=17.4 as=20.3 pd=3.48 ps=24.06
.ends lugmix_buf
