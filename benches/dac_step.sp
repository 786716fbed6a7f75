* lugmix offset DAC alone, every code step into a fixed load

Vvdd vdd 0 {vdd}
Vvss vss 0 0

* reference feed at its operating value
Iidac vdd idac 24.8u

* Outputs held at the mixer's output common mode. 1.6 kohm per side is about
* the mixer's own load, which turns one code (two units) into 2.14 mV.
Vop opsrc 0 1.1
Rop opsrc outp 1.6k
Von onsrc 0 1.1
Ron onsrc outn 1.6k

* code inputs, the bits of the nearest whole number to V(code)
.func bit(x, weight) {floor(floor(x + 0.5) / weight) - 2 * floor(floor(x + 0.5) / (2 * weight))}
Vcode code 0 0
Bd0 d0 0 V = {vdd} * bit(v(code), 1)
Bd1 d1 0 V = {vdd} * bit(v(code), 2)
Bd2 d2 0 V = {vdd} * bit(v(code), 4)
Bd3 d3 0 V = {vdd} * bit(v(code), 8)
Bd4 d4 0 V = {vdd} * bit(v(code), 16)
Bd5 d5 0 V = {vdd} * bit(v(code), 32)
Vten test_en 0 0

X1 vdd vss d0 d1 d2 d3 d4 d5 outp outn idac test_en lugmix_dac

* One DC sweep over the codes, each point starting from the one before. A counter
* in time needed more than 20 ns a code before the output settled.
.save v(code) i(vop) i(von)
.control
dc vcode 0 63 1
write dac_step.raw
.endc
.end
