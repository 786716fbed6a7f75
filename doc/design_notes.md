# Design notes

Each entry is a failure met while building lugmix, with its cause and the fix. Figures
name the run that made them.

## The controller stays silent after a second transient

In a scratch deck the controller ran a full search in a first `tran`, and after an
`alter` a second `tran` in the same ngspice process never raised DONE and read CODE as 0.
d_cosim starts its Icarus engine once for the process, so a second analysis finds it
finished. We run both searches of the search bench (+40 mV, then -40 mV) in one transient,
with TEST_EN dropped between them, and give every bench that uses the controller exactly
one `tran`.

## The write-back built from XSPICE gates stopped the transient

The first system bench latched CODE into TRIM with XSPICE `d_dff`, `d_xor` and `d_and`
models and a `dac_bridge`. At tt the transient stopped with "timestep too small" at
550.5 ns, just as the TRIM bridge began to switch after DONE (`signoff sim
signoff/lugmix.toml system --corner tt`). It stopped there with 10 fF on every bridged
node and with four times slower gates too, while a PWL source switching the same TRIM
nodes at the same instant ran through. We moved the tester's latch into the Icarus engine
as a bench-side wrapper around the controller (`tb/lugmix_tester_cosim.sv`), so TRIM
still enters the controller on its own pins and only the bridges cross into ngspice.

## A mirror-load CMFB amplifier could not reach the load gate

The first CMFB amplifier was the classic five-transistor OTA with a PMOS mirror load.
At ss and 1.62 V the CMFB half of the loads needs CMC near 0.35 V, and the mirror's
output cannot swing that far below VDD because the L = 1 um PMOS threshold is near 1 V
there. We kept the five transistors but made both PMOS loads diodes, so CMC sits at the
same current density as the loads it drives and tracks them over the corners. The price
is a low loop gain (about 8), so the output common mode sits 70 mV low at ss_hot.

## A 3 MHz peak in the common-mode loop gain

The first cmfb run read a phase margin that made no sense (416 degrees, unwrapped from a
peak near 3 MHz). VBP and VBTAIL coupled into the loop through the gate-drain
capacitance of the large loads. A MIM capacitor across the tail replica's level-shift
resistor, resistive degeneration of the CMFB pair and a slightly larger output capacitor
removed the peak (72.8 degrees at tt, `signoff sim signoff/lugmix.toml cmfb --corner tt`).

## The tail replica fell into triode at ss_hot

With the tail V_DS target near 0.17 V the replica entered triode at ss_hot, the tail
current fell and the output common mode dropped to 0.93 V. The target V_DS was raised to
about 0.25 V, which the stack below the quad can still afford.

## Start-up detectors that stayed on

Two versions of the bias cell's start-up help latched on after power-up. The first
detector's low level sat at its own source voltage. The second used weak L = 20 um NMOS
pull-downs, which drew 18 to 71 uA at ss_hot in these models. The final cell takes its
inverter sources from the replica nodes, mirrors the pull-downs from VBN, and uses a
power-on RC pulse for the RF and LO common modes instead of detectors. Each was checked
off after settling at all four corners.

## The common modes settle slowly from 0 V

From VDD = 0 V the RF and LO common modes need 600 to 700 ns at tt, because the 12.5 uA
replica currents must charge the bench's 5 pF blocking capacitors. The power-on pulse
brought this down from several microseconds. We did not raise the replica currents in
this cut. Instead the system bench starts the search at 750 ns, and the search bench,
which has no start-up to show, starts from the operating point.

## The noise bench saw no noise vectors

`.save` of the output nodes blocked the noise vectors, so the first noise run read
nothing. The bench now saves `onoise_spectrum`. We also checked that the poly resistors
make noise in these models (6.54 nV/rtHz for 2.58 kOhm, the thermal value).
