# lugmix

lugmix is a 2.45 GHz double-balanced Gilbert-cell downconversion mixer for the SKY130
process, built for the single-chip radio of a wearable patch. It converts the RF input
straight to baseband and cancels its own DC offset where the offset arises, at the mixer
load. A 6-bit current DAC, mirrored from the mixer's bias, sinks a differential correction
current at the load. In test mode an on-chip binary search sets the DAC code from the
decisions of a StrongARM comparator on the baseband outputs, and the tester writes the
code back on static trim pins. The circuits are hand-written SPICE on the kit's
nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1, and the controller is SystemVerilog.
It runs from 1.62 to 1.98 V over -20 to 85 C.

```
                        VCMREF ─►[cmfb]── CMC ──┐
                                   ▲ CMS         ▼
 LOP, LON ─►┌──────────────── lugmix_core ────────────────┐
 RFP, RFN ─►│ split tail · degenerated Gm pair · LO quad    │── OUTP, OUTN ─►[buf]─► BBP, BBN (2 pF each)
            │ PMOS loads · sense resistors                  │        ▲                 │
            └───────────────────────▲───────────────────────┘        │                 └─►[comp]── DEC ──┐
 IBIAS ─►[bias]── tail, DAC, cmfb, buf, RF and LO common modes         └── sinks ◄──[dac]◄── D[5:0] ──┐  │
 CLK, TEST_EN, TRIM[5:0] ─►[lugmix_ctrl: synchroniser, search, D = TEST_EN ? CODE : TRIM]──────────────┘◄─┘
                                    └─► CODE[5:0], DONE
```

## Results

Every figure below comes from `.ci/run` on a clean clone of commit 63f3200 (`signoff
run` on signoff/lugmix.toml and signoff/lugmix_core.toml). The mixer core is drawn and
every row simulates its extracted netlist (capacitance only), while the bias, CMFB, DAC,
buffer and comparator are schematics with estimated wire loads. The Source column says
which. A range runs over the corners named. The corners are tt (1.8 V, 27 C), ss_cold
(1.62 V, -20 C), ss_hot (1.62 V, 85 C) and ff_cold (1.98 V, -20 C). Open rows stand in
`signoff/pending`.

| Row | Limit | Figure | Bench, corners | Source | Status |
|---|---|---|---|---|---|
| main_tt: whole-circuit gain after power-up and trim | >= 6 dB | 8.22 dB | system, tt | extracted core | met |
| main: the same at every corner | >= 6 dB | 7.71 (ff_cold) to 9.64 dB | system, all four | extracted core | met |
| writeback_offset: offset after write-back, TEST_EN low | <= 6 mV | 0.22 to 0.78 mV (ss_hot) | system, all four | extracted core | met |
| conv_gain: RF pins to 5 MHz baseband | >= 6 dB | 7.71 (ff_cold) to 9.65 dB | gain, all four | extracted core | met |
| compression: drop at -12 dBm | <= 1 dB | 0.23 to 0.71 dB (ss_hot) | compression, all four | extracted core | met |
| dac_step | <= 3 mV | 1.94 to 2.33 mV (ss_hot) | dac, all four | extracted core | met |
| dac_range_top | >= 50 mV | 59.6 (ff_cold) to 70.0 mV | dac, all four | extracted core | met |
| dac_range_bottom | <= -50 mV | -61.5 (ff_cold) to -72.3 mV | dac, all four | extracted core | met |
| residual_offset: after trim, 20 samples at each corner | <= 6 mV | -1.27 to 1.48 mV | trim, ss_cold and ss_hot | extracted core | met |
| untrimmed_offset: before trim, same samples | reported | -17.5 to 22.2 mV | trim, ss_cold and ss_hot | extracted core | reported |
| trim_settling: comparator input at the CLK fall against its settled value | <= 0.1 mV | 0.009 mV (ss_hot) | trim, all corners run | extracted core | met |
| search_cycles: TEST_EN to DONE, +40 and -40 mV | <= 8 cycles | 7.01 cycles | search, all four | extracted core | met |
| search_code: against the best code | <= 1 code | 0 codes | search, all four | extracted core | met |
| cmfb_pm: common-mode loop | >= 55 deg | 72.8 (ff_cold) to 89.0 deg | cmfb, all four | extracted core | met |
| supply_current, LO drive excluded | <= 3.5 mA | 2.72 mA | supply, tt | extracted core | met |
| startup_time: from the end of the 0 V ramp | <= 680 ns | 300 to 563 ns (ss_hot) | startup, all four | extracted core | met |
| startup_drift: over the last 100 ns | <= 1 mV | 0.01 to 0.21 mV | startup, all four | extracted core | met |
| startup_outcm: settled OUTP/OUTN common mode | 1.05 to 1.25 V | 1.074 to 1.121 V | startup, all four | extracted core | met |
| startup_bbcm: settled BBP/BBN common mode | 0.30 to 0.55 V | 0.394 to 0.469 V | startup, all four | extracted core | met |
| core_gain: the core alone, RF pins to OUTP/OUTN | 7 to 12 dB | 8.08 (ff_cold) to 9.22 dB | core, tt, ss_cold, ff_cold | extracted core | met |
| core DRC and LVS | zero errors, matched | clean, matched; 14,547 um2, 1,145 fF of wiring | lugmix_core.toml | layout | met |
| noise_figure: DSB at 1 MHz, an estimate from .noise | <= 16 dB | 27.6 to 29.5 dB | noise, all four | extracted core | stretch, unmet |
| model_gain and iip3 | | not built yet | model | | pending |
| logic_bench, logic_reset and the three flow rows | | not built yet | logic, flow | | pending |

With +25 mV injected at the load, the system bench at tt searches to code 20 and leaves
-0.54 mV after the code is written back on TRIM. The planted faults (a quad gate joined
to the wrong LO net in the layout, caught by LVS, and the CMFB amplifier's inputs
exchanged, caught by startup_outcm) both turn their item from passing to failing. That
CI run took 1604 s on 8 cores.

Outside CI, the crossings of process, supply, temperature and passives, the DAC and
comparator mismatch runs and the first-cut review runs are recorded in
`doc/design_notes.md`. At ff, 1.62 V, 85 C with high passives the settled output common
mode is 1.042 V, 8 mV under the startup_outcm minimum, and that case stands in
`signoff/pending`.

## Running it

Two commands do everything, from a clone with the tools below installed:

| Command | What it does |
|---|---|
| `make main` | Runs the whole circuit at typical: the system bench powers lugmix up from 0 V, runs the trim search with the controller in d_cosim, writes the code back on TRIM and converts a -40 dBm tone. It prints the figures. |
| `make test` | Builds the controller and the core's GDS, runs the measurement tests (pytest), then `signoff run` on each configuration in `signoff/`. |

Both install the Python packages they import (numpy, scipy and pytest) on first use.
Runs too long for CI are make targets of their own, and their figures are recorded in
`doc/design_notes.md`:

| Target | What it runs |
|---|---|
| `make crossings` | each block's shortest bench at the crossings of process, supply, temperature and passives (signoff/crossings/) |
| `make mismatch` | the DAC's range and carries, and the comparator's offset in place, over 20 samples at two corners each (signoff/mismatch/) |
| `make layout-png` | the layout picture doc/lugmix_core_layout.png from the GDS |

`signoff` is the project's sign-off tool and must be on the PATH. Only a run whose last
line is SIGNOFF PASS is signed off. While rows are still open the verdict is SIGNOFF
OPEN, and `signoff/pending` lists each open item with its reason.

The project needs ngspice 45 with XSPICE and d_cosim (Icarus's libvvp), Icarus Verilog,
Magic and KLayout with KLayout's Python module (`$PYTHON_EXE`), the sky130A PDK under
`$PDK_ROOT`, GNU make, and Python 3.11. `.ci/run` also installs the Debian packages.

## Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the analog top `lugmix.spice` |
| benches/ | ngspice decks, the trim command, and the controller and tester glue |
| rtl/ | the controller |
| tb/ | the controller with the tester's write-back, wrapped for d_cosim |
| measure/ | Python measurements behind the benches |
| layout/ | the core's Magic script, which places the kit's generated devices |
| tests/ | pytest for the measurements, with tests/cases, tests/fixtures and tests/faults |
| signoff/ | the configurations (lugmix.toml for the rows, lugmix_core.toml for the drawn core), the locked limits, the pending list, and the configurations outside CI |
| doc/ | design notes and the design review table |
