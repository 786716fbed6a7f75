* lugmix comparator decision time at +1 mV and -1 mV

* supplies
Vvdd vdd 0 {vdd}
Vvss vss 0 0

* inputs about the BBP/BBN common mode, through the buffer's output resistance
* (180 ohm at ss_cold) and the next stage's 2 pF
* The first cycle at -1 mV sets DEC low, so that the second (+1 mV) and the third
* (-1 mV) each make DEC change. The input moves in the middle of the reset phase.
.param vcm=0.42 vin=1m
Vbbp bbpsrc 0 pwl(0 {vcm - vin/2} 55n {vcm - vin/2} 56n {vcm + vin/2} 105n {vcm + vin/2} 106n {vcm - vin/2})
Vbbn bbnsrc 0 pwl(0 {vcm + vin/2} 55n {vcm + vin/2} 56n {vcm - vin/2} 105n {vcm - vin/2} 106n {vcm + vin/2})
Rbbp bbpsrc bbp 180
Rbbn bbnsrc bbn 180
Cbbp bbp 0 2p
Cbbn bbn 0 2p

* 20 MHz clock from 50 ohm with 100 ps edges, low from 20, 70 and 120 ns
Vclk clksrc 0 pulse({vdd} 0 20n 100p 100p 24.9n 50n)
Rclk clksrc clk 50
Vten test_en 0 {vdd}

* DEC into the controller's input and its wire
Cdec dec 0 10f

X1 vdd vss bbp bbn clk test_en dec lugmix_comp

.control
save v(vdd) v(clk) v(dec) v(bbp) v(bbn) v(x1.xp) v(x1.xn)
tran 10p 146n 0 10p
write comp_decision.raw v(vdd) v(clk) v(dec) v(bbp) v(bbn) v(x1.xp) v(x1.xn)
.endc
.end
