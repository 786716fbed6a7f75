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

## DAC carries bent at the slow and fast corners

The first DAC drew each bit from one multi-finger device. At ss_cold the 31 to 32 carry
was 2.36 units and at ff_cold 1.60 units, because the kit's corner models shift the
current of a multi-finger device by up to 4 % with nf. Every sink and the reference are
now repeated single-finger copies of one W = 0.5 um, L = 12 um device (72 in all), and
the switch widths scale with the bit weights so that every sink sees the same drain
voltage. The carries are then exact to 0.05 % at all four corners without mismatch.

## MSB matching

With L = 8 um the MSB matched the rest of the array to 0.119 unit (sigma). L = 12 um gave
0.078 unit on the DAC alone. In the whole circuit the 20-sample run at tt
(`signoff sim signoff/lugmix.toml dac --corner tt --samples 20`) gave a sigma of
0.239 mV on the 31 to 32 carry around a mean of 1.92 mV, about 0.12 unit, so the
mismatch of the rest of the chain adds to it. L = 16 um would bring it to about
0.09 unit at the cost of more gate capacitance on the slow DAC reference.

## Comparator offset and speed

A smaller input pair gave an offset sigma of 0.8 to 1.05 mV, so the pair grew to
W = 400 um, L = 1 um (sigma 0.61 mV at tt and 0.57 mV at ss_hot over 20 samples at a 0.55 V
input common mode, in a bench of the comparator alone). With long-channel latch devices
the comparator never decided at ss_cold, because the PMOS and NMOS thresholds add to
more than 1.62 V there and the latch starts in weak inversion. Minimum-length latch
devices fixed it.

## The comparator stalled at ss_cold because the tail replica was too small

At ss_cold the comparator decides in 6.5 ns at a 0.45 V input common mode, 16 ns at
0.55 V, and not within the 25 ns low phase at 0.60 V. An L = 0.5 um, W = 600 um input pair
still failed at 0.66 V. In trim runs at ss_cold many samples never decided and left 11 to
26 mV, because mismatch spread the output common mode from 1.05 to 1.49 V (BBP and BBN
from 0.32 to 0.75 V in an operating point over 10 samples).

An operating point of the whole circuit over 10 samples at ss_cold, with the mismatch of
one group of devices switched off at a time, found the cause. The tail replica
(W = 9 um, L = 0.25 um, about 2.8 mV of V_th sigma) moved the whole 1.6 mA tail against
the fixed loads, and the supply current with it by 0.09 mA (sigma). The CMFB-driven part
of the loads spans only about 0.2 mA in all, and the loop gain of 8 leaves the rest on the
output. Without the replica's mismatch the common-mode sigma fell from
0.18 V to 0.057 V, and no other group moved it by more than a few mV.

The tail halves are now L = 0.5 um, and the replica is W = 48 um, L = 0.5 um at the same
density. A fourth PMOS source of 162.5 uA raises the replica current to 200 uA, so the
tail ratio is 4 and the supply takes 0.19 mA more (2.71 mA at tt). The level-shift
resistor is unchanged, because the tail V_GS barely moved. Over 20 samples at ss_cold the
output common mode now spans 1.04 to 1.17 V and BBP and BBN 0.31 to 0.44 V. In the trim run
(`signoff sim signoff/lugmix.toml trim --corner ss_cold --samples 20`) every step of every
sample decided within 6.1 ns, and the residual stayed between -2.23 and 0.68 mV.

Two larger tails failed. With W = 768 um, L = 1 um the replica matched better (sigma
0.029 V) but the tail's drain capacitance bypassed R_S at the RF. The gain rose to
13.5 dB at tt and compression to 1.39 dB. W = 192 um, L = 1 um kept the capacitance but
ran the tail near triode at ss_hot, and its low output resistance did the same (11.3 dB,
1.26 dB of compression at ss_hot). L = 0.5 um costs 0.12 dB of compression at ss_hot
(0.62 dB) and nothing elsewhere.

## The noise estimate reads the tail's flicker noise

The noise bench freezes the quad in each LO state and runs `.noise` at 1 MHz, flicker
noise included. Frozen, the quad passes the flicker noise of the tail and the Gm pair
straight to the output, where a running mixer would move it up to the LO frequency. The
estimate read 31.5 to 32.9 dB over the corners in the first whole run, and 28.8 to
31.0 dB after the common-mode fix (`signoff run signoff/lugmix.toml` in `.ci/run`,
commits 18637a2 and 702e561, bench noise). Without that flicker term the first cut
read about 23 dB. Both stay above the 16 dB stretch limit, as the loads' own noise
(about 17.5 dB) predicted.

## The system bench at ss_cold

In the first whole run (`signoff run signoff/lugmix.toml`) the system bench met its
rows at tt, ss_hot and ff_cold, but at ss_cold the search walked up to code 60 and left
86.7 mV after write-back, so the bench printed no gain. The search bench, which starts
from the operating point, searched correctly at ss_cold. After the larger tail replica
went in, the same bench at ss_cold searched to code 18 and left -1.90 mV after write-back,
with 9.01 dB of gain (`signoff sim signoff/lugmix.toml system --corner ss_cold`).

## The search ended one code low

The six-step search keeps a bit while DEC is low, so it ended on the largest code below
the comparator's threshold and left a residual from about -1 step to 0. Over CI's 40 trim
samples the residual ran -2.39 to +0.67 mV. The DAC now sinks one more unit from OUTP
while TEST_EN is high. That lowers V(BBP) - V(BBN) by half a step while the comparator
decides, so the search ends on the nearest code. Outside test mode the unit is steered
to VDD and the correction stays (2 CODE - 64) units. In a trim run at tt, code 32 read
1.06 mV lower in test mode than in normal mode, with a 2.07 mV step, which confirms the
sign.

## Trim decisions before settling

Each trim step takes its operating point with the LO at its common mode. Once the LO
runs, the differential input moves to its running value with a time constant of about
4 ns, and at the old CLK fall (14 ns) up to about 1 mV of that move was still to come.
CLK now falls at 30 ns and rises at 50 ns. The settled value cannot be read after the
fall, because at ss_cold the latch's kickback still rings on the input when CLK rises, so
we take it from an exponential fitted to the LO-period means over the 16 ns before the
fall. The trim bench prints the worst difference as `settling_mv`, judged by the
project's row trim_settling (at most 0.1 mV).

## Comparator offset in place

The first in-place offset bench also let CLK fall at 14 ns, and the input's own settling
read as up to 1 mV of offset. With the settled timing the first-cut comparator gave
sigma 0.60 mV at ss_cold and 0.71 mV at ss_hot, with a mean of +0.21 and +0.19 mV, so
the mean missed its 0.2 mV bound at ss_cold. The minimum-length latch devices dominated.
At four times their width (XM3 and XM4 W = 32 um, XM5 and XM6 W = 16 um) the per-sample
offsets changed almost completely, sigma fell to 0.49 and 0.53 mV and the mean to -0.11
and -0.08 mV. A decision on an input very near the threshold now takes up to 15.1 ns at
ss_cold, inside the 25 ns low phase.

## DAC range under mismatch

With a 0.5 uA unit, 4 of 40 mismatch samples at ff_cold and ss_hot fell under 50 mV of
range (lowest 48.8 mV), and the largest step was 2.50 mV. The reference is now seven unit
copies plus a quarter unit (four copies in series), so the unit is 4 uA / 7.25 = 0.55 uA.
Over the same 40 samples the range is at least 53.4 mV and the step at most 2.74 mV.

## Slow start-up of the RF and LO common modes

The new start-up bench missed badly on the first cut. At ss_cold the common modes took
929 ns to settle and still drifted 14 mV per 100 ns, and at ss with low passives they
had not settled within 1 us. The RF and LO gate feeds were 12.5 uA sources charging the
bench's blocking capacitors, and XRX (18.5 kohm) left a 230 ns tail on the LO common mode
even at tt. The feeds now carry 50 uA each, built as four repeated copies of the old
source and diode so that the operating point does not move, XRX is a quarter of its
resistance, and XMPE shrinks to 90.4 um so that the tail replica still carries 200 uA.
VBTAIL stays within 0.4 mV of the first cut. A longer power-on pulse was tried first and
held the outputs near 0.15 V for 300 ns at tt, so it was dropped.

## Extraction raises the RF gain and the compression

The drawn core puts about 60 fF of wiring on each Gm source (SP and SN) against the
10 fF estimate. Most of it is side coupling between drain and source strips inside the
finger layout. That capacitance bypasses more of R_S at 2.455 GHz, so on the extracted
core the gain at tt rose from 7.89 to 8.25 dB and the compression drop at ss_hot from
0.62 to 0.83 dB.

## Conversion gain at ff, 1.62 V, 85 C, low passives

At this crossing the extracted chain gave 5.96 dB against the 6 dB row. With the LO
running R_L was only 62 % of the sense resistance there, because the L = 0.15 um quad
shunted each output with about 4 kohm (about 110 uS of drain conductance a finger at ff
and 85 C, against 65 uS at ss). The quad is now L = 0.2 um and the sense resistors
L = 16.5 um. Three attempts were run on the extracted core:

| Quad L / sense L (um) | Gain at ff_hot_low (dB) | ff_hot_rc_high gain / drop (dB) | ss_hot gain / drop (dB) |
|---|---|---|---|
| 0.15 / 20 (before) | 5.96 | 9.33 / 0.57 | 10.17 / 0.83 |
| 0.2 / 18 | 7.10 | 11.12 / 1.00 | 10.18 / 0.86 |
| 0.2 / 17 | 6.73 | 10.77 / 0.91 | 9.83 / 0.76 |
| 0.2 / 16.5 (kept) | 6.54 | 10.59 / 0.87 | 9.65 / 0.71 |

The remaining spread comes mostly from the resistor corner. At res high the tail's V_DS,
set by 12.5 uA through the bias cell's level-shift resistor, falls below V_DSAT, so the
tail halves' output conductance lowers the effective R_S and G_m rises where R_S does.
A level-shift current that does not grow with the resistor corner would remove most of
that spread. It has not been tried.

## Output common mode at ff, 1.62 V, 85 C, high passives

At this crossing the start-up bench settled the output common mode at 1.042 V, below the
1.05 V minimum of startup_outcm, and took 680.8 ns against 680 ns. The CMFB loop gain was
only about 3, so the mismatch between the tail current and the fixed load current moved
the common mode about 110 mV below VCMREF there. Most of the CMFB pair's gain was lost in
its degeneration resistors (L = 4 um, several times 1/g_m of the pair). We shortened them
to L = 1.5 um, which keeps enough degeneration to flatten the 3 MHz peak. The common
mode's distance from VCMREF at this crossing fell from 108 to 83 mV.

| Run (L = 1.5 um, final core) | Figures |
|---|---|
| `signoff sim signoff/crossings/lugmix_crossings.toml startup --corner ff_hot_rc_high` | output CM 1.067 V, start-up 651.8 ns |
| the same at ss_cold_rc_low | output CM 1.221 V, start-up 658.0 ns (677 ns before) |
| the same at ff_hot_low | output CM 1.119 V, BBP/BBN CM 0.534 V, start-up 461.6 ns |
| `signoff sim signoff/lugmix.toml cmfb` at tt, ss_cold, ss_hot, ff_cold | phase margin 69.7, 86.9, 79.4 and 66.8 deg (72.8 deg at ff_cold before) |
| `signoff sim signoff/crossings/lugmix_crossings.toml cmfb` at ff_hot_low, ss_cold_rc_low, ff_hot_rc_high | 74.9, 101.0 and 84.8 deg |

## Runs for the design review

These runs answer the review findings R1 to R6. Each ran once on the schematic, with
the cells as they stood before the larger tail replica went in (commit 8b8a65f), and was
not repeated after it.

| Finding | Command | Printed figures |
|---|---|---|
| R1 | `signoff sim signoff/lugmix.toml dac --corner tt` and `signoff sim signoff/lugmix.toml trim --corner tt --samples 3` | dac bench with the LO running: mean step 1.943 mV, largest 1.959 mV. Code-to-code step in the last two trim transients (`search_step_mv`): 1.823 to 1.967 mV, within 6.2 % of the dac bench |
| R2, R3 | `signoff sim signoff/lugmix.toml gain --corner ss_cold` and the same for `compression` | gain_db 9.054, drop_db 0.455, V(OUTP) from 0.765 to 1.405 V at -12 dBm |
| R2 | a copy of the compression deck with device saves, ss_cold, `--schematic` | V_DS - V_DSAT at the -12 dBm peaks: tail +129 mV, pair +67 mV, quad -36 mV while conducting, PMOS loads +70 mV |
| R4 | a scratch AC bench of the Gm pair with its tail halves and the bias cell, drains held at 0.517 V, tt | G_m 2.314 mS at DC and 2.615 mS at 2.455 GHz (+1.06 dB, 14 degrees of lead) |
| R5 | `signoff sim signoff/lugmix.toml search --corner tt` (TEST_EN 0.2 ns before a rising edge) | done_cycles 7.009, code_error 1 |
| R6 | `signoff sim signoff/lugmix.toml dac --corner tt --samples 20` | sigma of the carry steps: 0.106 mV (7 to 8), 0.160 (15 to 16), 0.128 (23 to 24), 0.239 (31 to 32), 0.131 (39 to 40), 0.154 (47 to 48), 0.129 mV (55 to 56); the 31 to 32 carry ran from 1.395 to 2.347 mV around a mean of 1.92 mV |

The output stack holds at 1.62 V and ss_cold. The drop at -12 dBm is 0.46 dB against the
1 dB limit. The quad enters triode by 36 mV at the combined LO and RF peaks, where the
pair drain reaches 0.77 V while V(OUTP) falls to 0.765 V. The R6 run also shows that the
whole circuit's mismatch moves the step from 1.55 to 2.07 mV, so one sample reached only
46.5 mV of range at code 63. The dac rows run without mismatch and do not see this.

## Runs for the review of the first cut

These runs answer findings F1 to F6. Unless a row says otherwise, they ran on the
extracted core with the other blocks as schematics. The F1, F2 and F4 runs were made
while the quad's change to L = 0.2 um was under way, and were not repeated after it. The
CI run of commit 63f3200 gives the trim and dac rows on the final core (residual -1.27
to 1.48 mV, dac range at least 59.6 mV, step at most 2.33 mV).

| Finding | Command | Printed figures |
|---|---|---|
| F1 | `signoff sim signoff/lugmix.toml trim --corner ss_cold,ss_hot` (CI's seed, 20 samples a corner) | residual -1.600 to +1.150 mV at ss_cold, -1.659 to +1.439 mV at ss_hot, worst 1.66 mV |
| F1 | the same with `--seed 4242` | residual -2.055 to +1.578 mV at ss_cold, -1.813 to +1.740 mV at ss_hot, worst 2.05 mV |
| F1 | `signoff sim signoff/lugmix.toml search --corner tt` | code_error 0, done_cycles 7.009 |
| F2 | `make comp-offset` (`signoff sim signoff/mismatch/lugmix.toml comp_offset --corner ss_cold,ss_hot --samples 20`), first-cut latch | sigma 0.595 / 0.712 mV, mean +0.210 / +0.186 mV |
| F2 | the same, latch four times wider | sigma 0.491 / 0.533 mV, mean -0.105 / -0.082 mV |
| F2 | the same on the final design (commit 2490626), with `-j 8` | sigma 0.490 / 0.538 mV, mean -0.051 / -0.038 mV |
| F3 | the two F1 trim runs | settling_mv at most 0.058 mV (CI seed) and 0.047 mV (seed 4242) |
| F3 | `signoff sim signoff/lugmix.toml trim --corner tt --samples 2`, final commit | settling_mv 0.0014 to 0.0054 mV, residual -1.77 to +0.24 mV |
| F4 | `make dac-mismatch` (`dac_codes`, ff_cold and ss_hot, 20 samples each), 0.5 uA unit on the schematic core | range_top 48.78 to 70.74 mV (4 of 40 under 50 mV), step at most 2.50 mV |
| F4 | the same, 0.55 uA unit | range at least +53.44 / -55.08 mV, step at most 2.741 mV |
| F5 | `env HOME= make main` in a clean clone, with a Python that had no numpy or scipy | the packages installed, then main_tt 7.97 dB, writeback_offset 0.47 mV, exit 0 (on the schematic core, before this step's changes) |
| F6 | `signoff sim signoff/lugmix.toml startup --corner tt,ss_cold,ss_hot,ff_cold`, new bias, core before the quad change | start-up 417, 300, 561 and 488 ns; output CM 1.112, 1.119, 1.071 and 1.101 V; supply 2.72, 2.63, 2.71 and 2.76 mA |

## Crossings

`make crossings` runs gain, compression, dac, cmfb, startup and one nominal trim sample
through signoff/crossings/lugmix_crossings.toml, which CI does not run. ss_cold is the
slow and cold crossing. The other three are ff_hot_low (ff, 1.62 V, 85 C, passives low),
ss_cold_rc_low (ss, 1.62 V, -20 C, passives low) and ff_hot_rc_high (ff, 1.62 V, 85 C,
passives high). The table gives the last run of each case and the design it ran on.

| Case | ss_cold | ff_hot_low | ss_cold_rc_low | ff_hot_rc_high | Design |
|---|---|---|---|---|---|
| gain (dB) | 9.03 | 6.54 | 7.38 | 10.59 | final core |
| compression drop (dB) | 0.51 | 0.27 | 0.45 | 0.87 | final core |
| dac step (mV), range (mV) | 2.448, +72.5 / -74.9 | 1.824, +56.2 / -58.0 | 1.923, +58.3 / -60.3 | 2.319, +70.9 / -73.1 | ff_hot_low and ff_hot_rc_high on the final design, the others before the DAC centring |
| cmfb_pm (deg) | 86.9 | 74.9 | 101.0 | 84.8 | final design |
| start-up (ns), output CM (V) | 300, 1.119 | 462, 1.119 | 658, 1.221 | 652, 1.067 | ss_cold on the final core before the CMFB change, the others on the final design |
| trim, nominal residual (mV) | 0.49 | 0.32 | 0.40 | 0.38 | new bias, core before the quad change |

Before the fixes above, the gain at ff_hot_low was 5.96 dB, the start-up at
ss_cold_rc_low did not settle within 1 us, and at ff_hot_rc_high the output common mode
sat at 1.042 V. The gain, compression, dac and trim cases were not rerun at the
crossings after the CMFB change.

## Comparator offset bench on the final design

`signoff sim signoff/mismatch/lugmix.toml comp_offset --corner ss_cold`, run on commit
bc335b6 (final core and quad), was stopped by its time-out before all 20 samples ended,
so no statistics were printed. Of the samples that had finished, sample 10 gave an
offset of -0.742 mV (bracket 0.078 mV, decision 6.9 ns), and sample 1 failed with "DEC
disagrees with the latch": DEC at the CLK rise did not match the latch outputs in one of
its eight transients. The cause has not been found, so the F2 figures above (sigma 0.49
and 0.53 mV) stand only for the design they ran on.

The bench was run again on commit 2490626, after the CMFB change, with every sample of a
corner in parallel (`signoff sim signoff/mismatch/lugmix.toml comp_offset --corner ss_cold
--samples 20 -j 8`, then the same at ss_hot). All 40 samples ended, in about 6 minutes a
corner, and none failed the latch check.

| Corner | offset sigma (mV) | offset mean (mV) | decision (ns) |
|---|---|---|---|
| ss_cold | 0.490 | -0.051 | 5.6 to 16.1 |
| ss_hot | 0.538 | -0.038 | 3.3 to 4.3 |

Why sample 1 disagreed on bc335b6 is still not known. The slowest decision in the new
run is again sample 1 at ss_cold (16.1 ns), which points to a near-metastable decision
of the SR latch in that sample, but this was not checked.


## The worst TEST_EN phase

The search bench first raised TEST_EN 0.2 ns before a rising CLK edge, taken as the
worst phase. The worst is in fact just after a falling edge, because the first
synchroniser flop takes the falling edge and then waits a whole cycle. That gives 7.5
cycles to DONE against 7.0. A sweep of the TEST_EN phase in the logic bench gives 6.5 to
7.5 cycles. The search bench now raises TEST_EN 0.2 ns after a falling edge
(`signoff sim signoff/lugmix.toml search --corner tt`: done_cycles 7.501, code_error 0).

## Logic bench and reset test in Icarus

The first logic bench run counted 2602 failures, all unknown outputs, while D, CODE and
DONE were known. Icarus 13 returns 1 from `$isunknown` on the concatenation
`{d, code, done}` here, so the benches reduce the bits with `^` and compare the result
with `1'bx`. In the first reset test a `case` on a string plusarg printed `VVP ERROR:
%cmp/u operand width mismatch` and the run still finished, so the cases are now chosen
with `$test$plusargs`, and the bench's parser fails any log with an error line.

A copy of the controller with a synchronous search reset was run once through the reset
test and was caught (56,020 and 679 unknown outputs, and no DONE). The routed netlist
from the flow was run once through the logic bench and the reset test with the PDK's
functional cell models and 10 ps unit delays. Its first run failed 7 checks of the
TEST_EN drop, which looked 10 ps after TEST_EN fell, before the clear had passed through
the cells. The check now looks 1 ns after the drop, and the netlist passes. That
netlist run is not part of a bench.

The logic bench does not catch a first synchroniser flop on the rising edge, because the
zero-delay RTL then gives 7.998 cycles. The search bench, with the transistor delays,
covers that case.

## The real-number model

The model bench (`benches/model.py`) takes G_m, V_3 and k_sw from the core with its bias
and CMFB and the LO held static, R_L and the output pole from a test current into OUTP
and OUTN with the LO running, and A_buf and the DAC step from the followers and the DAC
alone. It then runs benches/gain.sp itself on the transistors. The first runs gave these
findings (`signoff sim signoff/lugmix.toml model --corner C`).

| Corner | gm_dc_ms / gm_rf_ms | k_sw | R_L (kohm) | model / chain gain (dB) |
|---|---|---|---|---|
| tt | 2.239 / 2.738 | 0.957 | 1.643 | 8.373 / 8.226 |
| ss_cold | 2.098 / 2.755 | 0.964 | 1.788 | 9.215 / 9.022 |
| ss_hot | 2.125 / 2.914 | 0.949 | 1.841 | 9.817 / 9.648 |
| ff_cold | 2.624 / 2.956 | 0.960 | 1.418 | 7.831 / 7.713 |

The G_m at 2.455 GHz is 1.0 to 2.7 dB above the DC value, so a model built on the DC G_m
would miss the 1 dB row at three corners. k_sw reads about 0.95 rather than the 0.8 of
the budget. It is the quad's fundamental weight from 17 static LO voltages, and this
static estimate probably accounts for the model's steady 0.12 to 0.19 dB excess.

The first model compressed far less than the transistors. Its drop at -12 dBm came
from the pair alone (0.10 to 0.15 dB), while the compression bench reads 0.23 to 0.71 dB,
because the quad's and the loads' headroom dominate. The load run now also drives 100
and 200 uA of test current, about the output swing at -12 dBm, and a cubic fitted to the
output amplitudes gives V_3 of the output node, which the model applies after the pole.

| Corner | V_3 out (V) | model drop at -12 dBm (dB), pair alone / with output | IIP3 (dBm), pair alone / with output |
|---|---|---|---|
| tt | 4.82 | 0.10 / 0.19 | 7.64 / 4.49 |
| ss_hot | 3.09 | 0.15 / 0.48 | 5.78 / 0.49 |
| ff_cold | 6.99 | 0.11 / 0.15 | 7.10 / 5.67 |

The model still compresses less than the compression bench (0.27, 0.71 and 0.23 dB at
these corners), probably because a test current at the outputs leaves out the RF
swing on the quad's sources. Its IIP3 and -1 dB point remain optimistic.

The first buffer and DAC deck kept the 10 kohm resistor that takes the bias cell's DAC
reference current in the decks without a DAC. With the DAC present, the resistor took
that current instead of the DAC's reference diode, so the DAC step read 1e-5 mV. The
buffer and DAC deck now leaves it out.

With the sense resistors drawn at half length (the planted fault), R_L at tt falls from
1.643 to 0.964 kohm and the model's gain from 8.373 to 3.766 dB, against 3.620 dB on the
transistors, so model_gain still holds and conv_gain fails at every corner (3.01 to
5.19 dB).

## A planted fault that no longer applied

The CMFB change above moved the lines next to the amplifier's inputs, and the patch of
the cmfb_inputs_swapped fault no longer applied. `.ci/run` on a clean clone of commit
9fd952d failed there (faults: "1 out of 1 hunk FAILED"), while every row was met. The
patch was remade against the new cell, and tests/test_fault_patches.py now tries each
fault patch on a copy of the files it edits, so a stale patch shows in pytest.

## Idle time in the RF gain benches

The gain, compression, noise and core benches each ran 300 ns and fitted one 5 MHz period
from 100 ns. Their waveforms show the baseband settled well before that. Fitting the same
runs from 40, 50 and 60 ns moves the figures by less than 0.001 dB, so the fit now starts at
50 ns and the transients end at 250 ns, a sixth less simulated time at the same 10 ps step.
The figures below are the 300 ns runs of `signoff sim` at 10 ps, read from 100 ns and from
50 ns.

| Bench, corner | Figure | From 100 ns | From 50 ns |
|---|---|---|---|
| gain, tt | gain_db | 8.2255 | 8.2262 |
| gain, ss_cold | gain_db | 9.0220 | 9.0226 |
| compression, tt | drop_db | 0.2590 | 0.2596 |
| compression, ss_hot | drop_db | 0.7077 | 0.7123 |
| core, tt | gain_db | 8.6095 | 8.6102 |
| core, ss_cold | gain_db | 9.2607 | 9.2645 |

The compression drop at ss_hot moves by 0.005 dB against its 0.29 dB margin. Between 40 and
60 ns it stays within 0.0004 dB, so the shift comes from the window's place, not from
settling.

## The search bench injected 40 mV only at tt

The search bench used one load-current imbalance, 24.7 uA, at every corner. The offset
that a current makes follows the load resistance and the buffer's gain, so the same
current made +34.6/-32.7 mV at ff_cold and +45.1/-42.9 mV at ss_hot (read back from the
codes and steps of the CI run). The bench is now a command bench, benches/search.py. At
each corner it first runs code 32 in normal mode from the operating point, 40 ns on a
20 ps step, with no current and with 24.7 uA of each sign. The mean over the last 24 LO
periods gives the offset, and the trial current is scaled to 40 mV for each sign. The
sized currents are run again the same way, and the distance of the two offsets from
+40 and -40 mV is printed (row search_injection, at most 0.5 mV). Then benches/search.sp
runs both searches with the sized currents in its own ngspice process, because d_cosim
allows one transient.

The search deck now starts with CLK high, so the first falling edge comes at 25 ns, and
every slot is shorter (1011 ns against 1151 ns in all). The step is 20 ps against 5/10 ps.
The offsets at the written-back code and the code above are the means over the last 12
LO periods of their 30 ns slots. Runs of `signoff sim signoff/lugmix.toml search`, CPU
time of the whole command (user and system, extraction included):

| Run | Current (uA) | Injected (mV) | Cycles | Code +40 / best | Code -40 / best | Residual at the code, + / - (mV) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt, bench before the change (commit a63a460), 10 ps | 24.7 | not printed | 7.5014 | 13 / 13 | 50 / 50 | not printed | 1027 |
| tt, sized, new timeline on 10 ps | 25.417 | +40.000 / -40.000 | 7.5013 | 13 / 13 | 51 / 51 | +0.275 / +0.551 | 864 |
| tt, sized, 20 ps | 25.417 | +40.000 / -40.000 | 7.5015 | 13 / 13 | 51 / 51 | +0.285 / +0.561 | 613 |
| ff_cold, sized, 20 ps | 29.332 | +39.999 / -39.999 | 7.5014 | 11 / 11 | 53 / 53 | -0.083 / +0.728 | 616 |

The step at the code is 2.11 mV at tt and 1.92 mV at ff_cold. The old current made
about 38.9 mV at tt (24.7/25.417 of 40 mV, since the offset is linear in the current
to within 1 uV here), about half a step less, so the -40 mV search ending one code
higher is expected. Both searches land on the best code in every run. Against the same
deck on a 10 ps step, the 20 ps step moves the cycles by 0.0002 and the residuals by
0.01 mV, with the same codes, so the search bench keeps 20 ps.

## CMFB fault caught on the cmfb bench

The cmfb_inputs_swapped fault was caught only by startup_outcm, so CI ran the 1000 ns
start-up transient at every corner for it. The cmfb bench now also writes its operating
point, and bench_cmfb prints the output common mode of both LO states (row cmfb_outcm,
the same 1.05 to 1.25 V window as startup_outcm). With the inputs swapped the loop turns
positive, the operating point latches the outputs to a rail, and the loop has no phase
margin to print, so the bench prints the common mode alone. Runs of `signoff sim
signoff/lugmix.toml cmfb` on 23 December 2026, with the cells of commit a63a460, and the
fault patch applied to a copy of the clone:

| Corner | outcm_v clean, undriven / switched (V) | cmfb_pm clean (deg) | outcm_v with the fault (V) | CPU clean / fault (s) |
|---|---|---|---|---|
| tt | 1.129 / 1.120 | 69.7 | 0.190 | 14.4 / 15.9 |
| ss_cold | 1.133 / 1.124 | 86.9 | 0.179 | 13.6 / 13.6 |
| ss_hot | 1.101 / 1.086 | 79.4 | 0.219 | 16.0 / 12.6 |
| ff_cold | 1.121 / 1.113 | 66.8 | 1.822 | 17.6 / 14.0 |

The fault now costs about a minute of CPU time at four corners against four start-up
runs (388 s each at tt on a 20 ps step).

## Start-up and supply benches on a 20 ps step

Both benches print levels, so we tried a 20 ps maximum step against the 10 ps one at tt
(`signoff sim signoff/lugmix.toml startup` and `supply` on 23 December 2026, cells of
commit a63a460, CPU time of the whole run).

| Figure | 10 ps | 20 ps | Limit |
|---|---|---|---|
| startup_time_ns | 373.9 | 375.1 | 680 |
| startup_drift_mv | 0.059 | 0.062 | 1 |
| outcm_v | 1.1237 | 1.1234 | 1.05 to 1.25 |
| bbcm_v | 0.4711 | 0.4708 | 0.3 to 0.55 |
| idd_ma (start-up) | 2.7164 | 2.7167 | |
| CPU, start-up (s) | 750 | 388 | |
| supply idd_ma, 150 ns | 2.7166 | 2.7168 | 3.5 |
| CPU, supply 150 ns (s) | 144 | 62 | |

The start-up run keeps its 1000 ns. Its output common mode still creeps from 1.130 V at
300 ns to 1.1234 V at 1000 ns, so a run cut to 800 ns would move startup_drift from 0.06
to about 0.28 mV and the settling time by some 35 ns. The supply current, averaged over
12 LO periods, is within 3 uA of its final value 20 ns after the operating point, so the
supply run now stops at 100 ns and its 196-period mean starts at 20 ns. That reads
2.7177 mA for 41 s of CPU time.

## Trim bench at a 20 ps step

The trim bench used a 10 ps maximum step. Its figures are levels averaged over whole LO
periods, so we ran the nominal sample at ss_cold at 10 ps and at 20 ps
(`signoff sim signoff/lugmix.toml trim --corner ss_cold --samples 0`, with the print step
equal to the maximum step). The 10 ps deck is the one of commit f6a32d6, and the 20 ps
deck that of commit 74fd980. Both runs took DEC low in step 1 and high in steps 2 to 6,
and ended on code 32.

| Figure | 10 ps | 20 ps | Limit |
|---|---|---|---|
| untrimmed_mv | 0.473191 | 0.486597 | reported |
| residual_mv | 0.473191 | 0.486597 | at most 6 |
| search_step_mv | 2.23488 | 2.23504 | |
| settling_mv | 0.00737953 | 0.00723862 | at most 0.1 |
| decision_ns | 5.455 | 5.446 | |
| CPU, user + system (s) | 309.5 | 172.8 | |

The largest shift is 0.013 mV on the offsets, 0.2 % of the residual's limit, so the bench
now runs at 20 ps. The CPU times are from a machine about 2.2 times slower than the one
that runs CI, with other simulations sharing it. The mismatch samples and ss_hot were
not run at 20 ps before the change.

## Idle time in the system bench

The system bench keeps its 10 ps maximum step, because its main figure is an RF gain, so
its cost follows the simulated time. The waveforms of a run at tt
(`signoff sim signoff/lugmix.toml system --corner tt` on commit 74fd980) showed two idle
stretches after the search. DONE rose at 1100.3 ns and TRIM held code 20 from 1100.3 ns,
but TEST_EN fell only at 1150 ns. After the tone started at 1210 ns, a gain fitted from
1230 ns was within 0.0003 dB of the one from 1250 ns, and one from 1225 ns within
0.0012 dB. The write-back itself had settled to 0.002 mV by 20 ns after the TEST_EN
fall, so the 19 ns before the offset mean stay.

TEST_EN now falls at 1110 ns, while CLK is still high, rather than on the 1150 ns CLK
rise. The offset is still the mean over 100 LO periods that ends where the tone starts
(now 1170 ns), 19 ns after the fall, and the gain is fitted over one IF period from
1195 ns, 25 ns after the tone starts. The run ends at 1396 ns instead of 1451 ns. The
power-up from 0 V and the search timing are unchanged.

| Figure | 1451 ns run | 1396 ns run |
|---|---|---|
| done_cycles | 7.0094 | 7.0094 |
| code / trim_code | 20 / 20 | 20 / 20 |
| offset_before_mv | 24.8122 | 24.8122 |
| offset_mv | -0.54183 | -0.53994 |
| writeback_offset_mv | 0.54183 | 0.53994 |
| gain_db | 8.22544 | 8.22568 |
| time points | 145377 | 139858 |
| CPU, user + system (s) | 1235.9 | 1057.2 |

The second run is commit 564df80. Both runs shared the machine with other simulations,
and the first had more of them, so its CPU time is inflated. The count of time points, 4 %
lower, is the fairer measure of the saving. Only tt was run. The 25 ns wait for the tone
was judged at tt alone. The output's time constant runs from about 3.5 to 4.5 ns over
the corners, so 25 ns anywhere is worth at least 19 ns at tt, and at tt the gain was
within 0.0012 dB by 15 ns.

Most of the run is still the wait before the search. The offset before the search,
averaged over 100 LO periods, was within 0.004 mV of its final value by 500 ns at tt.
The search still starts at 750 ns because the project's start-up row (at most 680 ns
after the ramp) is tied to it, and the longest start-up in CI was 535 ns.

## The fixed loads' centroids sat half a part apart

The PMOS loads were drawn in the order A B B A A C D B B A A B, where A makes XMLF1, B
makes XMLF2 and C and D are the CMFB loads. By the parts' positions that put the two
fixed loads' gate centroids 5.14 um apart, while the script's comment claimed a fifth of
a pitch. A gradient that changes after trim was then not cancelled.

The row is now A B B B A C D A A A B B. With an even pitch that order would still leave
the centroids 1.02 um apart, because the C and D pair is wider than one part, so LA1 and
LB5 are placed 2.56 um further out. `layout/part_centroids.py` reads every part's gate
(diffusion under poly) back from the GDS and prints the centroids, and
tests/test_part_centroids.py fails on the built GDS above 1 um. On the GDS that
`make layout` built on 2026-12-23 (commit cb7fe2d), both loads have 754.95 um2 of gate
with the centroids at x = 0.000 um and y = 68.785 um.

`signoff run signoff/lugmix_core.toml` on the same tree ended SIGNOFF PASS in 375 s of
CPU (188 s of wall time). The core bench also carries the new DAC feed of the bias cell
(below), so its figures move with both changes.

| Figure | CI run of 2dab6ef | Redrawn core, cb7fe2d |
|---|---|---|
| DRC | no violation | no violation |
| LVS | match | 17 devices and 12 ports match |
| Wiring capacitance | 1,145 fF | 1,164 fF |
| core_gain at ff_cold / tt / ss_cold | 8.08 / 8.61 / 9.26 dB | 8.06 / 8.57 / 9.21 dB |
| Planted fault quad_gate_wrong_lo | caught by lvs | caught by lvs |

## The DAC unit was 0.67 uA, not 0.55 uA

The DAC reference was fed by XMPI (W = 4 um), a copy of the PMOS diode XMPD (W = 50 um).
The two widths fall in different bins of the kit's models, so XMPI gave 4.86 uA at tt
instead of 4 uA, the unit was 0.67 uA rather than the 0.55 uA these notes gave, and the
mirror ratio moved by 8 % over the corners.

XMPD is now two 25 um fingers and XMPI a third copy of the same finger, so the feed is
about half of XMPD's current at every corner. The DAC's reference is 36 unit copies and a
half unit (two copies in series), for a unit near 0.68 uA. The `dac_unit` operating point
(`signoff sim signoff/mismatch/lugmix.toml dac_unit --corner tt,ss_cold,ff_cold`, code 32,
commit 2c031cc, 12 s of CPU) measures what the circuit carries:

| Corner | XMPD (uA) | IDAC (uA) | IDAC / XMPD | Unit (uA) | IDAC in units |
|---|---|---|---|---|---|
| tt | 50.00 | 24.77 | 0.4954 | 0.679 | 36.48 |
| ss_cold | 48.68 | 23.89 | 0.4907 | 0.653 | 36.57 |
| ff_cold | 50.40 | 25.10 | 0.4980 | 0.689 | 36.43 |

The fixed unit, the LSB and an MSB copy agree to 0.01 %. The feed ratio now moves by
1.5 % over these corners. XMPI draws 20 uA more than before, yet the supply bench at tt
(`signoff sim signoff/lugmix.toml supply --corner tt`, commit 8aea43b, 87 s of CPU) reads
2.715 mA against 2.72 mA in CI's run of 2dab6ef. The bias cell's other mirrors were not
compared device by device, so where the difference went is not known.

`signoff sim signoff/lugmix.toml dac --corner tt` on commit cb7fe2d read a largest step of
2.162 mV, a mean step of 2.140 mV, and ranges of +66.35 and -68.47 mV (CI's tt figures of
2dab6ef were 2.13 mV and +65.5 mV).

## A 20 ps step for the dac bench

The dac bench ran at tt with a 10 ps and a 20 ps maximum step (commit cb7fe2d, the 20 ps
run from a copy of the deck). Every limited figure agreed to within 0.03 % of its limit,
and the longer step saved 44 % of the CPU time, so benches/dac.sp now uses 20 ps.

| Figure | 10 ps | 20 ps | Limit |
|---|---|---|---|
| step_mv | 2.1624 | 2.1630 | ≤ 3 |
| range_top_mv | 66.351 | 66.351 | ≥ 50 |
| range_bottom_mv | -68.474 | -68.477 | ≤ -50 |
| carry_31_mv | 2.1624 | 2.1630 | |
| offset_code32_mv | 0.379 | 0.390 | |
| CPU (user + sys) | 898 s | 504 s | |

## DAC mismatch with the new feed

`make dac-mismatch` (here `signoff sim -j 3 signoff/mismatch/lugmix.toml dac_codes
--samples 20`, CI's seed) ran on commit 2c031cc, started 2026-12-23 at 23:36 UTC, with
20 samples at ff_cold and 20 at ss_hot. It took 7,945 s of CPU and 46 minutes of wall
time on three cores. Every sample met the three mismatch rows.

| Figure | ff_cold | ss_hot | Limit |
|---|---|---|---|
| Largest of the 15-16, 31-32 and 47-48 steps (mV) | 1.769 to 2.267 | 2.291 to 2.753 | ≤ 3 |
| Mean step (mV) | 1.769 to 1.944 | 2.257 to 2.409 | |
| 31 to 32 carry (mV) | 1.436 to 2.267, sigma 0.183 | 1.990 to 2.753, sigma 0.167 | |
| Range, code 32 to 63 (mV) | 54.76 to 60.15 | 69.88 to 74.59 | ≥ 50 |
| Range, code 32 to 0 (mV) | -62.29 to -56.69 | -77.18 to -72.33 | ≤ -50 |

The smallest range (ff_cold, sample 1) keeps 9.5 % above its limit and the largest step
(ss_hot, sample 13) 8.2 % below its own, so the unit sits near the middle of what the two
rows allow. The earlier run with the 7.25-unit reference, on the schematic core, gave at
least +53.44 and -55.08 mV and at most 2.741 mV.

## The system bench on a 20 ps step, and trim at 40 ps

The system bench is the costliest deck after trim. Its gain window is one IF period at the
end of a 1396 ns run, and everything before it is levels, so we tried it on a 20 ps maximum
step at tt (`signoff sim signoff/lugmix.toml system --corner tt`, 10 ps run from the system
bench's idle-time section above):

| Figure | 10 ps | 20 ps |
|---|---|---|
| done_cycles | 7.0094 | 7.0095 |
| code / trim_code | 20 / 20 | 20 / 20 |
| offset_before_mv | 24.8122 | 24.823 |
| writeback_offset_mv | 0.53994 | 0.52965 |
| gain_db | 8.22568 | 8.2887 |
| CPU (s) | 1057 (shared machine) | 523 |

The gain reads 0.063 dB high at 20 ps, the same error the gain bench shows at that step,
against the main rows' margin of 1.7 dB. The system bench now runs at 20 ps, and the gain
bench keeps 10 ps, so conv_gain still gives the gain at the finer step.

Trim was also run at 40 ps at ss_cold (`--samples 0`), 93 s of CPU against 173 s at 20 ps.
The decisions and the step held (2.2359 mV), but the offsets moved from 0.4732 mV at 10 ps
and 0.4866 mV at 20 ps to 0.5412 mV. That error of 0.07 mV is about a seventh of the typical
residual, which is the headline figure, so trim stays at 20 ps.

## CI cost

`.ci/run` on a clean clone of commit 1a3a3c2, with an empty HOME, on this 8-core machine
printed 3441 s of wall time and 23674 s user plus 155 s system, 397.1 CPU-minutes. Both
configurations ended SIGNOFF PASS. The run of the signed-off design, commit 2dab6ef, took 2110 s and
about 207 CPU-minutes on an earlier machine. The table gives each bench's CPU-minutes, from
the run folders' times (`python3 doc/bench_cost.py build/signoff/lugmix
build/signoff/lugmix_core` in the CI clone for the new run), and the CPU seconds of the
same bench alone at one corner on this machine before and after its cut, from the runs
recorded in the sections above.

| Bench | Run of 2dab6ef (min) | Run of 1a3a3c2 (min) | Alone here, before and after (s) |
|---|---|---|---|
| trim (44 runs) | 70 | 149.4 | ss_cold nominal, 310 at 10 ps, 173 at 20 ps |
| system | 26 | 46.3 | tt, 1236 (1451 ns, 10 ps), 523 (1396 ns, 20 ps) |
| search | 22 | 40.2 | tt, 1027 before, 613 after |
| dac | 17 | 34.8 | tt, 898 at 10 ps, 504 at 20 ps |
| model | 10 | 30.1 | not run alone |
| compression | 9 | 27.7 | tt and ss_hot at 300 ns, 1020 for the two |
| start-up | 18 | 22.8 | tt, 750 at 10 ps, 388 at 20 ps |
| noise | 5 | 14.6 | not run alone |
| gain | 5 | 14.3 | tt at 300 ns, 174 |
| sense-resistor fault (gain, 4 corners) | 5 | 10.1 | |
| flow | not given | 4.2 | |
| core (signoff/lugmix_core.toml) | not given | 2.9 | |
| CMFB fault | 17 (start-up, 4 corners) | 0.5 (cmfb, 4 corners) | |
| supply, cmfb, logic and the other faults | not given | 2.0 | supply at tt, 144 before, 41 after |
| all | about 207 | 399.8 | |

The two machines differ. The benches of commit a63a460, run alone here, took 2.3 to 3.5
times their share of the 2dab6ef run (gain 174 s against about 75 s a corner, search
1027 s against about 330 s, dac 898 s against about 255 s), and under CI's load of eight
runs at once a run here takes up to a third more CPU than alone. Scaled by those ratios,
this run would cost roughly 115 to 170 CPU-minutes on the earlier machine, so the budget
would likely be missed there too, by less. Every cut bench
costs 40 to 70 % less than before on this machine, but the printed total misses the budget
of 110 CPU-minutes and 30 minutes of wall time, so the budget stands in `signoff/pending`.
Three attempts are recorded above: the 20 ps step and the idle-time cuts on every bench
whose figures are levels, the system bench on 20 ps, and trim at 40 ps, which was dropped
because it moved the residual offset by 0.07 mV. Trim is now 38 % of the total, at about
3.4 CPU-minutes a Monte Carlo sample under load. A second `.ci/run` on a clean clone of commit 18ef67c,
whose changes since 1a3a3c2 are docs and signoff/pending, took 3347 s and 384.1
CPU-minutes, ended SIGNOFF PASS on both configurations, and printed the same figures. The next candidates are a search that runs
its six steps as one transient from one operating point, and the sense-resistor fault on
the core's own bench, which takes 45 s a corner.

## Start-up slower at ss_hot and ff_cold with the new DAC feed

In the CI run of commit 1a3a3c2 the start-up time reads 339 ns at tt, 443 ns at ff_cold,
522 ns at ss_cold and 635 ns at ss_hot, against 286 to 535 ns in the run of 2dab6ef. The
drift over the last 100 ns at ss_hot rose from at most 0.16 mV to 0.46 mV. Every start-up
row is still met, but startup_time keeps only 45 ns of its 680 ns.

The 20 ps step is not the cause. The start-up bench at 10 ps, `signoff sim
signoff/lugmix.toml startup --corner ss_hot` and `--corner ff_cold` on the same tree, reads
634.69 ns and 442.86 ns, the CI figures to the digit. The circuit changes since 2dab6ef are
the DAC feed, which now draws 24.8 uA from the bias cell's PMOS diode against 4.86 uA
before, and the redrawn load row. Two runs of the same bench at ss_hot on copies of commit
dca97e0 separate them. With the bias and DAC cells of a63a460 the start-up reads 534.69 ns
and the drift 0.161 mV, the old figures. With the old layout script and the new cells it
reads 634.69 ns and 0.462 mV. The DAC feed is the cause. How the extra feed current slows
the common modes has not been traced yet, and it must be before the power-down mode, whose
wake-up time rests on the same settling.

## The README commands from a fresh clone

`make main` now builds the controller and the core's GDS before the system bench. From a
fresh clone of commit 5fbddb6, run with an empty HOME and no other environment than PATH
and the kit's variables, it took 428 s of wall time and 7.1 CPU-minutes, and printed
gain_db 8.251, code 20 and writeback_offset_mv 0.822 at tt. `make test` is what `.ci/run`
calls, and its times are in the CI cost section above.

`make main` ran again from a fresh clone of commit 0877088 with an empty HOME. A CI run
was loading the machine at the same time, so it took 796 s of wall time and 12.5
CPU-minutes, and it printed the same figures.
