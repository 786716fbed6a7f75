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

RESULTS_TABLE

## Running it

Two commands do everything, from a clone with the tools below installed:

| Command | What it does |
|---|---|
| `make main` | Runs the whole circuit at typical: the system bench powers lugmix up from 0 V, runs the trim search with the controller in d_cosim, writes the code back on TRIM and converts a -40 dBm tone. It prints the figures. |
| `make test` | Builds the controller, runs the measurement tests (pytest), then `signoff run` on each configuration in `signoff/`. |

`signoff` is the project's sign-off tool and must be on the PATH. Only a run whose last
line is SIGNOFF PASS is signed off. While rows are still open the verdict is SIGNOFF
OPEN, and `signoff/pending` lists each open item with its reason.

The project needs ngspice 45 with XSPICE and d_cosim (Icarus's libvvp), Icarus Verilog,
the sky130A PDK under `$PDK_ROOT`, GNU make, and Python 3.11 with numpy, scipy and pytest.
`.ci/run` installs the Python and Debian packages.

## Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the analog top `lugmix.spice` |
| benches/ | ngspice decks, the trim command, and the controller and tester glue |
| rtl/ | the controller and its d_cosim wrapper |
| measure/ | Python measurements behind the benches |
| tests/ | pytest for the measurements, with tests/cases, tests/fixtures and tests/faults |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design notes and the design review table |
