Tian probe case: two-stage transconductance loop with a loaded resistive feedback
.param vac=1 iac=0
G1 0 o1 inp fb 1m
R1 o1 0 100k
C1 o1 0 10p
G2 0 o2 o1 0 2m
R2 o2 0 5k
C2 o2 0 1p
Vprobe x o2 DC 0 AC {vac}
Iprobe 0 x DC 0 AC {iac}
Rf1 x fb 10k
Rf2 fb 0 10k
Rin fb 0 50k
Vinp inp 0 0

* same loop opened at the control of G1, whose returned control voltage is -v(fbo)
G1o 0 o1o ctl 0 1m
Vctl ctl 0 DC 0 AC 1
R1o o1o 0 100k
C1o o1o 0 10p
G2o 0 o2o o1o 0 2m
R2o o2o 0 5k
C2o o2o 0 1p
Rf1o o2o fbo 10k
Rf2o fbo 0 10k
Rino fbo 0 50k

.control
set num_threads=1
set filetype=binary
ac dec 20 1k 10g
write voltage_run.raw v(x) i(vprobe) v(fbo)
alterparam vac=0
alterparam iac=1
reset
ac dec 20 1k 10g
write current_run.raw v(x) i(vprobe)
.endc
.end
