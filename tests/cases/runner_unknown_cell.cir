runner case: an instance of a subcircuit that no file defines, so ngspice exits non-zero
.include HEADER
.include NETLIST
V1 a 0 1
X1 a b nowhere
R1 b 0 1k
.control
tran 10p 10n 0 10p
write rc.raw v(a)
quit
.endc
.end
