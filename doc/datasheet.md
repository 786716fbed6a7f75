# lugmix datasheet

lugmix is a 2.45 GHz double-balanced Gilbert-cell mixer for SKY130 (sky130A) that converts
the RF input straight to baseband. It cancels its own DC offset at the mixer load, where the
offset arises. A 6-bit current DAC, mirrored from the mixer's bias, sinks a differential
correction of (2·CODE - 64) units at the load, so code 32 corrects nothing. In production
test the on-chip controller finds the code by a binary search on the decisions of a
StrongARM comparator at the baseband outputs, and the tester writes the code back on the
static TRIM pins. A source follower on each side drives the next stage.

The IP comes in two parts. The analog top `lugmix` (cells/lugmix.spice) holds the mixer
core, the bias cell, the common-mode feedback (CMFB) amplifier, the DAC, the buffer and the
comparator. The controller `lugmix_ctrl` (rtl/lugmix_ctrl.sv) is logic and holds the
TEST_EN synchroniser, the search and the DAC input select.

## Block diagram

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

Every bias current is mirrored from IBIAS, the DAC unit included, so the DAC unit tracks
the mixer's bias. The core, the DAC and the comparator are drawn, and the pictures below
show them as `make layout-png` draws them from the GDS that `make layout` builds.

![Mixer core layout](lugmix_core_layout.png)

![DAC layout](lugmix_dac_layout.png)

![Comparator layout](lugmix_comp_layout.png)

## Pins

| Pin | Part | Direction | Function |
|---|---|---|---|
| VDD, VSS | both | supply | supply and ground |
| RFP, RFN | lugmix | analog input | RF input, AC-coupled off chip, common mode set on chip |
| LOP, LON | lugmix | analog input | LO input, AC-coupled off chip, common mode set on chip |
| IBIAS | lugmix | analog input | bias current into the pin, sunk by an NMOS diode, the only reference |
| VCMREF | lugmix | analog input | common-mode reference for OUTP and OUTN |
| BBP, BBN | lugmix | analog output | baseband outputs of the source followers |
| OUTP, OUTN | lugmix | analog test | mixer load nodes ahead of the followers, for injecting a load-current imbalance in test |
| CLK | both | digital input | search clock, needed only while TEST_EN is high |
| TEST_EN | both | digital input | asynchronous, high for the trim search |
| TRIM[5:0] | lugmix_ctrl | digital input | static trim code, used while TEST_EN is low |
| CODE[5:0] | lugmix_ctrl | digital output | search result, valid while DONE is high |
| DONE | lugmix_ctrl | digital output | high when the search has finished |
| D5 to D0 | both | internal | DAC code, from lugmix_ctrl output D[5:0] to the lugmix pins of the same name |
| DEC | both | internal | comparator decision, from lugmix to lugmix_ctrl, high when V(BBP) > V(BBN) |

A higher code makes V(BBP) - V(BBN) more positive. CLK and TEST_EN go to both parts, because
the comparator evaluates while CLK is low and draws no static current while TEST_EN is low.

## Operating conditions

Every figure below was characterised under these conditions, which are also how the
testbenches drive the IP.

| Parameter | Min | Typ | Max | Unit | Notes |
|---|---|---|---|---|---|
| Supply voltage VDD | 1.62 | 1.8 | 1.98 | V | |
| Temperature | -20 | 27 | 85 | °C | |
| IBIAS | | 50 | | µA | current into the pin |
| VCMREF | | 1.15 | | V | through 1 kΩ |
| LO frequency | | 2.45 | | GHz | |
| LO amplitude | | 0.3 | | V | peak per side (EMF), antiphase, from 50 Ω per side through 5 pF |
| RF frequency | | 2.455 | | GHz | 5 MHz baseband |
| RF source | | | | | 50 Ω per side through 5 pF |
| RF available power | | -40 | -12 | dBm | from the 100 Ω differential source |
| Baseband load | | 2 | | pF | per output, to VSS |
| CLK | | 20 | | MHz | 50 % duty, 100 ps edges, through 50 Ω, 0 V to VDD |
| TEST_EN | | | | | 0 V to VDD, 100 ps edges, through 50 Ω |

## Electrical characteristics

The table is written by doc/datasheet.py from one sign-off run, named in its first line.
Limits are the specification's, except those marked (project), which the project sets for
itself around the specification's rows. The Source column says what each figure was
simulated on, that is the extracted blocks that it names with the others as schematics, the
real-number model, the RTL in Icarus, the controller's routed netlist, or the drawn
layout. Stretch rows gate nothing.

Min and Max cover the four corners in the table, none of which is fast and hot. At ff,
1.62 V, 85 °C with low passives (ff_hot_low in signoff/crossings/lugmix_crossings.toml)
the crossings run recorded in doc/design_notes.md ("Crossings", and "Output common mode at
ff, 1.62 V, 85 C, high passives") gives 6.54 dB of conversion gain at -40 dBm from its gain
case and a baseband common mode of 0.534 V at BBP and BBN from its startup case. That run
simulated the extracted core with the DAC and comparator as schematics, the gain case before
the CMFB amplifier's degeneration resistors were shortened. Neither case has been repeated
on the drawn DAC and comparator.

<!-- begin generated electrical: doc/datasheet.py, edit the generator -->
Generated by doc/datasheet.py from the `signoff run` of commit f634ea4 on signoff/lugmix.toml, signoff/lugmix_core.toml, signoff/lugmix_comp.toml and signoff/lugmix_dac.toml. In this run signoff/lugmix.toml ended SIGNOFF PASS, signoff/lugmix_core.toml ended SIGNOFF PASS, signoff/lugmix_comp.toml ended SIGNOFF PASS and signoff/lugmix_dac.toml ended SIGNOFF PASS. Transistor rows simulate the extracted core, DAC and comparator (capacitance only), and the bias, CMFB and buffer are schematics with estimated wire loads. Min and Max run over every corner and sample that the row names, and Typ is the tt value. A row that is not run or pending has no figure in this run.

Corners:

| Corner | Process | VDD (V) | Temperature (°C) | Passives |
|---|---|---|---|---|
| tt | tt | 1.8 | 27 | typical |
| ss_cold | ss | 1.62 | -20 | high |
| ss_hot | ss | 1.62 | 85 | high |
| ff_cold | ff | 1.98 | -20 | low |

**Conversion**

| Parameter | Conditions | Corners | Min | Typ | Max | Unit | Limit | Source | Status |
|---|---|---|---|---|---|---|---|---|---|
| Whole-circuit gain after power-up, trim and write-back | -40 dBm, typical corner | tt |  | 8.24 |  | dB | ≥ 6 | extracted core, DAC and comparator, RTL in d_cosim | met |
| Whole-circuit gain after power-up, trim and write-back | -40 dBm | tt, ss_cold, ss_hot and ff_cold | 7.71 | 8.24 | 9.62 | dB | ≥ 6 | extracted core, DAC and comparator, RTL in d_cosim | met |
| Conversion voltage gain, RF pins to 5 MHz baseband | -40 dBm at 2.455 GHz | tt, ss_cold, ss_hot and ff_cold | 7.74 | 8.24 | 9.61 | dB | ≥ 6 | extracted core, DAC and comparator | met |
| Gain drop at -12 dBm below small-signal gain | -40 and -12 dBm | tt, ss_cold, ss_hot and ff_cold | 0.219 | 0.261 | 0.684 | dB | ≤ 1 | extracted core, DAC and comparator | met |
| Core gain, RF pins to OUTP and OUTN | core with bias and CMFB | tt, ss_cold and ff_cold | 8.11 | 8.63 | 9.29 | dB | 7 to 12 (project) | extracted core | met |
| DSB noise figure at 1 MHz, an estimate from .noise | quad frozen in each LO state | tt, ss_cold, ss_hot and ff_cold | 27.6 | 29.0 | 29.4 | dB | ≤ 16 | extracted core, DAC and comparator | stretch, missed |

**Offset and trim**

| Parameter | Conditions | Corners | Min | Typ | Max | Unit | Limit | Source | Status |
|---|---|---|---|---|---|---|---|---|---|
| Largest DAC step at the output | LO running | tt, ss_cold, ss_hot and ff_cold | 1.90 | 2.17 | 2.49 | mV | ≤ 3 | extracted core, DAC and comparator | met |
| DAC range, code 32 to 63 | LO running | tt, ss_cold, ss_hot and ff_cold | 58.4 | 66.4 | 73.2 | mV | ≥ 50 | extracted core, DAC and comparator | met |
| DAC range, code 32 to 0 | LO running | tt, ss_cold, ss_hot and ff_cold | -75.8 | -68.6 | -60.3 | mV | ≤ -50 | extracted core, DAC and comparator | met |
| Residual output offset after trim | mismatch | ss_cold and ss_hot, 20 samples each | -1.48 |  | 1.61 | mV | ≤ 6 | extracted core, DAC and comparator | met |
| Output offset before trim, code 32 | mismatch | ss_cold and ss_hot, 20 samples each | -16.1 |  | 14.3 | mV | reported | extracted core, DAC and comparator | stretch, reported |
| Offset after write-back on TRIM, magnitude | load imbalance injected | tt, ss_cold, ss_hot and ff_cold | 0.248 | 0.772 | 0.843 | mV | ≤ 6 (project) | extracted core, DAC and comparator, RTL in d_cosim | met |
| Injected offset against +40 and -40 mV, magnitude | sized at each corner, code 32 | tt, ss_cold, ss_hot and ff_cold | 0.000298 | 0.000298 | 0.00112 | mV | ≤ 0.5 (project) | extracted core, DAC and comparator | met |
| TEST_EN to DONE | +40 and -40 mV injected | tt, ss_cold, ss_hot and ff_cold | 7.50 | 7.50 | 7.50 | cycles | ≤ 8 | extracted core, DAC and comparator, RTL in d_cosim | met |
| Searched code against the best code | +40 and -40 mV injected | tt, ss_cold, ss_hot and ff_cold | 0 | 1.00 | 1.00 | codes | ≤ 1 | extracted core, DAC and comparator, RTL in d_cosim | met |
| Comparator input at the CLK fall against its settled value | every search step | tt, ss_cold, ss_hot and ff_cold | 0.000502 | 0.00242 | 0.0123 | mV | ≤ 0.1 (project) | extracted core, DAC and comparator | met |

**Supply, bias and start-up**

| Parameter | Conditions | Corners | Min | Typ | Max | Unit | Limit | Source | Status |
|---|---|---|---|---|---|---|---|---|---|
| Supply current, LO drive excluded | normal mode, LO running | tt |  | 2.72 |  | mA | ≤ 3.5 | extracted core, DAC and comparator | met |
| Common-mode loop phase margin |  | tt, ss_cold, ss_hot and ff_cold | 67.4 | 69.8 | 87.5 | ° | ≥ 55 | extracted core, DAC and comparator | met |
| Output common mode at OUTP and OUTN | operating point, LO undriven and switched | tt, ss_cold, ss_hot and ff_cold | 1.09 | 1.12 | 1.13 | V | 1.05 to 1.25 (project) | extracted core, DAC and comparator | met |
| Start-up time after the supply ramp | common modes within 5 mV | tt, ss_cold, ss_hot and ff_cold | 243 | 243 | 619 | ns | ≤ 680 (project) | extracted core, DAC and comparator, RTL in d_cosim | met |
| Common-mode drift from 900 to 1000 ns | search clock idle | tt, ss_cold, ss_hot and ff_cold | 0.0138 | 0.0138 | 0.401 | mV | ≤ 1 (project) | extracted core, DAC and comparator, RTL in d_cosim | met |
| Output common mode at OUTP and OUTN | settled | tt, ss_cold, ss_hot and ff_cold | 1.09 | 1.13 | 1.13 | V | 1.05 to 1.25 (project) | extracted core, DAC and comparator, RTL in d_cosim | met |
| Baseband common mode at BBP and BBN | settled | tt, ss_cold, ss_hot and ff_cold | 0.404 | 0.473 | 0.483 | V | 0.3 to 0.55 (project) | extracted core, DAC and comparator, RTL in d_cosim | met |

**Model**

| Parameter | Conditions | Corners | Min | Typ | Max | Unit | Limit | Source | Status |
|---|---|---|---|---|---|---|---|---|---|
| Model conversion gain error against the extracted core | same corner, magnitude | tt, ss_cold, ss_hot and ff_cold | 0.122 | 0.162 | 0.210 | dB | ≤ 1 | model | met |
| IIP3 | two tones, optimistic (see the gain plot) | tt, ss_cold, ss_hot and ff_cold | 0.535 | 3.98 | 6.04 | dBm | ≥ 0 | model | stretch, met |

**Logic**

| Parameter | Conditions | Corners | Min | Typ | Max | Unit | Limit | Source | Status |
|---|---|---|---|---|---|---|---|---|---|
| Controller bench failures | offsets swept across the range | tt |  | 0 |  | failures | ≤ 0 | RTL in Icarus | met |
| Outputs unknown after reset |  | tt |  | 0 |  | outputs | ≤ 0 | RTL in Icarus | met |
| Routing violations | stock OpenROAD flow | tt |  | 0 |  | violations | ≤ 0 | routed netlist | met |
| Worst setup slack | slow and fast corners, 5 % derate | tt |  | 6.43 |  | ns | ≥ 0 | routed netlist | met |
| Worst hold slack | slow and fast corners, 5 % derate | tt |  | 0.240 |  | ns | ≥ 0 | routed netlist | met |

**Other rows**

| Parameter | Conditions | Corners | Min | Typ | Max | Unit | Limit | Source | Status |
|---|---|---|---|---|---|---|---|---|---|
| Comparator alone: slower of the decisions at +1 mV and -1 mV about 0.42 V, CLK to DEC (extracted) |  | tt, ss_cold and ff_cold | 2.40 | 3.41 | 8.22 | ns | ≤ 12.5 (project) | extracted comparator | met |
| DAC alone: largest step of the differential output current over codes 0 to 63, in mean steps (extracted DAC) |  | tt, ss_cold and ff_cold | 1.00 | 1.00 | 1.00 | units | ≤ 1.02 (project) | extracted DAC | met |

**Layout**

| Parameter | Conditions | Corners | Min | Typ | Max | Unit | Limit | Source | Status |
|---|---|---|---|---|---|---|---|---|---|
| Core DRC, kit deck | no violation |  |  |  |  |  |  | layout | met |
| Core LVS against cells/lugmix_core.spice | 17 devices and 12 ports match |  |  |  |  |  |  | layout | met |
| Core area |  |  |  | 15,131 |  | µm² |  | layout | reported |
| Core wiring capacitance, extracted |  |  |  | 1,164 |  | fF |  | layout | reported |
| DAC DRC, kit deck | no violation |  |  |  |  |  |  | layout | met |
| DAC LVS against cells/lugmix_dac.spice | 146 devices and 12 ports match |  |  |  |  |  |  | layout | met |
| DAC area |  |  |  | 15,640 |  | µm² |  | layout | reported |
| DAC wiring capacitance, extracted |  |  |  | 1,039 |  | fF |  | layout | reported |
| Comparator DRC, kit deck | no violation |  |  |  |  |  |  | layout | met |
| Comparator LVS against cells/lugmix_comp.spice | 37 devices and 7 ports match |  |  |  |  |  |  | layout | met |
| Comparator area |  |  |  | 9,761 |  | µm² |  | layout | reported |
| Comparator wiring capacitance, extracted |  |  |  | 1,157 |  | fF |  | layout | reported |
<!-- end generated electrical -->

## Plots

<!-- begin generated plots: doc/datasheet.py, edit the generator -->
![Gain against input power](lugmix_gain.png)

Conversion gain against available input power at tt. The line is the model's sweep, whose input -1 dB point is -5.31 dBm. The model takes its compression from the Gm pair and from the output node driven by a test current, which leaves out the RF swing on the quad, so it compresses less than the transistors and its -1 dB point is optimistic. The points are the compression bench's two levels on the extracted core, DAC and comparator. From the `signoff run` of commit f634ea4 on signoff/lugmix.toml, signoff/lugmix_core.toml, signoff/lugmix_comp.toml and signoff/lugmix_dac.toml.

![Output offset against code](lugmix_dac_offset.png)

Differential output offset against trim code at tt, from the dac bench's raw file on the extracted core, DAC and comparator, with the LO running. From the `signoff run` of commit f634ea4 on signoff/lugmix.toml, signoff/lugmix_core.toml, signoff/lugmix_comp.toml and signoff/lugmix_dac.toml.

![Offset before and after trim](lugmix_trim_offset.png)

Output offset before trim and the residual after trim in every mismatch sample of the trim bench at ss_cold and ss_hot, 20 samples each, on the extracted core, DAC and comparator with the transistor comparator deciding. From the `signoff run` of commit f634ea4 on signoff/lugmix.toml, signoff/lugmix_core.toml, signoff/lugmix_comp.toml and signoff/lugmix_dac.toml.
<!-- end generated plots -->

## Production trim

The offset is trimmed once, on the tester, with the LO running at its operating amplitude
and the RF port terminated without signal, because the LO sets the offset that is trimmed
and an RF tone would reach the comparator as baseband. The search runs on CLK while
TEST_EN is high. After it the tester holds the code on TRIM[5:0] for normal operation.

1. Power up with TEST_EN low, the LO running and the RF port terminated. Wait for the common
   modes to settle (the start-up rows in the table). The system testbench asserts TEST_EN
   730 ns after the end of its 20 ns supply ramp.
2. Run CLK and assert TEST_EN. The DAC takes CODE at once, and CODE starts at 100000.
3. The controller sets one bit per CLK cycle, MSB first, and keeps it while DEC is low.
   DONE rises with the last step.
4. Latch CODE[5:0] while DONE is high and drive it on TRIM[5:0].
5. Drop TEST_EN. The DAC takes TRIM at once, and CODE, DONE and the search reset.

While TEST_EN is high the DAC sinks one more unit (half a step) from OUTP, so the search
ends on the code nearest to zero offset and not on the one below it. That unit goes to VDD
when TEST_EN is low, and the correction is then (2·TRIM - 64) units.

| Event | Timing | Set by |
|---|---|---|
| CLK | 20 MHz, 50 % duty. The controller takes DEC on the rising edge, and the comparator decides while CLK is low | benches, RTL |
| TEST_EN rise | any phase to CLK. The first synchroniser flop takes the falling edge | RTL |
| Search start | the first rising edge after that falling edge | RTL |
| DONE rise | on the sixth rising edge after the search starts, 6.5 to 7.5 CLK periods after TEST_EN depending on its phase. The limit is 8 periods (row search_cycles) | RTL, search bench |
| CODE valid | from the DONE rise until TEST_EN falls. During the search CODE shows the trial codes | RTL |
| TRIM set-up | TRIM must hold the latched code before TEST_EN falls. The system testbench drives TRIM from the DONE rise and drops TEST_EN 10 ns later, while CLK is still high | system bench |
| TEST_EN fall | resets the search asynchronously: DONE falls and CODE returns to 100000. D follows TRIM without a clock | RTL |
| Output valid | the system testbench averages the offset after write-back (row writeback_offset) from 19 ns to 60 ns after TEST_EN falls | system bench |

A TEST_EN rise just after a falling CLK edge gives the longest wait, 7.5 periods, and the
search testbench raises TEST_EN 0.2 ns after a falling edge for that reason.

## Application notes

**LO drive.** The switching quad is characterised with a 0.3 V peak sine per side from
50 Ω, and no other LO amplitude was run. The gain and the offset both depend on it. The LO
must be AC-coupled, because the bias cell sets the LO common mode with a replica that tracks
the threshold voltage. At power-up the on-chip feeds charge the coupling capacitors, so a
larger capacitor than the 5 pF of the testbenches lengthens start-up. Trim with the LO that
will run in the application, since its feedthrough and switching products are part of the
offset that the trim cancels.

**RF coupling.** The RF pins are gates and present a high impedance, so the pins see almost
the whole source EMF. Available power is that of the 100 Ω differential source, which makes
-12 dBm a 0.225 V peak differential EMF, and the gain is taken from the differential pin
voltage to the differential baseband voltage. Couple each side through a capacitor (5 pF in
the testbenches), because the common mode is set on chip. Terminate the port without signal
during trim.

**VCMREF.** The CMFB amplifier holds the common mode of OUTP and OUTN near VCMREF. Its input
is a gate, and the testbenches drive 1.15 V through 1 kΩ. That value sits in the middle of
the output swing window at the slow corner and 1.62 V, and no other value was run.
BBP and BBN sit one follower V_GS lower, and the next stage must accept that common mode
(row startup_bbcm). The loop gain of the CMFB is low, so the output common mode moves
somewhat with process and temperature (row startup_outcm).

**Follower wells.** The followers that drive BBP and BBN have their body tied to their
source, so on SKY130 each one sits in its own isolated p-well inside a deep n-well. Each
p-well then has a diode to the deep n-well and about 30 to 50 fF on its output (an
estimate). The buffer is still a schematic, so neither is in the figures above. Both will
be drawn and extracted with the buffer's layout.

**IBIAS.** Every current in the IP is mirrored from IBIAS, so the gain, the supply current
and the DAC step all scale with it. A code trimmed at one IBIAS holds only at that IBIAS.
