runner case: a measure on a vector that does not exist, which ngspice reports and then exits 0
.include HEADER
.include NETLIST
V1 a 0 1
R1 a 0 1k
.control
tran 10p 10n 0 10p
meas tran level find v(nowhere) at=5n
write rc.raw v(a)
quit
.endc
.end
