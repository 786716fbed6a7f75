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
