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

Every figure below comes from one `signoff run signoff/lugmix.toml` in `.ci/run` on a
clean clone of commit 702e561, on the schematic (no layout is extracted yet). Each row
names its bench, and a range runs over the corners named. The corners are tt (1.8 V,
27 C), ss_cold (1.62 V, -20 C), ss_hot (1.62 V, 85 C) and ff_cold (1.98 V, -20 C). Open
rows stand in `signoff/pending`.

| Row | Limit | Figure | Bench, corners | Status |
|---|---|---|---|---|
| main_tt: whole-circuit gain after power-up and trim | >= 6 dB | 7.97 dB | system, tt | met |
| main: the same at every corner | >= 6 dB | 7.46 (ff_cold) to 9.88 dB | system, all four | met |
| writeback_offset: offset after write-back, TEST_EN low | <= 6 mV | 0.47 to 1.90 mV (ss_cold) | system, all four | met |
| conv_gain: RF pins to 5 MHz baseband | >= 6 dB | 7.46 (ff_cold) to 9.88 dB | gain, all four | met |
| compression: drop at -12 dBm | <= 1 dB | 0.18 to 0.65 dB (ss_hot) | compression, all four | met |
| dac_step | <= 3 mV | 1.71 to 2.23 mV (ss_hot) | dac, all four | met |
| dac_range_top | >= 50 mV | 52.8 (ff_cold) to 67.3 mV | dac, all four | met |
| dac_range_bottom | <= -50 mV | -54.5 (ff_cold) to -69.5 mV | dac, all four | met |
| residual_offset: after trim, 20 samples at each corner | <= 6 mV | -2.39 to 0.67 mV | trim, ss_cold and ss_hot | met |
| untrimmed_offset: before trim, same samples | reported | -11.3 to 14.0 mV | trim, ss_cold and ss_hot | reported |
| search_cycles: TEST_EN to DONE, +40 and -40 mV | <= 8 cycles | 7.01 cycles | search, all four | met |
| search_code: against the best code | <= 1 code | 1 code | search, all four | met |
| cmfb_pm: common-mode loop | >= 55 deg | 65.5 (ff_cold) to 81.8 deg | cmfb, all four | met |
| supply_current, LO drive excluded | <= 3.5 mA | 2.71 mA | supply, tt | met |
| noise_figure: DSB at 1 MHz, an estimate from .noise | <= 16 dB | 28.8 to 31.0 dB | noise, all four | stretch, unmet |
| model_gain and iip3 | | not built yet | model | pending |
| logic_bench, logic_reset and the three flow rows | | not built yet | logic, flow | pending |

With +25 mV injected at the load, the system bench at tt searches to code 19 and leaves
-0.47 mV after the code is written back on TRIM.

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
| rtl/ | the controller |
| tb/ | the controller with the tester's write-back, wrapped for d_cosim |
| measure/ | Python measurements behind the benches |
| tests/ | pytest for the measurements, with tests/cases, tests/fixtures and tests/faults |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design notes and the design review table |
