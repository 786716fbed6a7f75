raw reader case: a sine into an RC low-pass, written as binary and ASCII
V1 a 0 DC 0 SIN(0.25 0.5 1e6) AC 1
R1 a b 1k
C1 b 0 159.154943p
.control
set num_threads=1
tran 5n 3u 0 5n
set filetype=binary
write tran_binary.raw v(a) v(b)
set filetype=ascii
write tran_ascii.raw v(a) v(b)
ac dec 10 1k 100meg
set filetype=binary
write ac_binary.raw v(b)
set filetype=ascii
write ac_ascii.raw v(b)
set filetype=binary
write two_plots.raw ac1.v(b)
set appendwrite
write two_plots.raw tran1.v(a)
.endc
.end
