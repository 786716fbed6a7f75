runner case: a 1 V step into an RC low-pass, tau 1 ns
.include HEADER
.include NETLIST
V1 a 0 pulse(0 1 1n 1p 1p 100n 200n)
R1 a b 1k
C1 b 0 1p
.control
tran 10p 10n 0 10p
write rc.raw v(a) v(b)
quit
.endc
.end
