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
bench keeps 10 ps, so conv_gain still gives the gain at the finer step. (The gain bench
later moved to 20 ps, and the system bench to 40 ps with a spline under its gain window,
in the sections on shorter signal benches and on start-up below.)

Trim was also run at 40 ps at ss_cold (`--samples 0`), 93 s of CPU against 173 s at 20 ps.
The decisions and the step held (2.2359 mV), but the offsets moved from 0.4732 mV at 10 ps
and 0.4866 mV at 20 ps to 0.5412 mV. That error of 0.07 mV is about a seventh of the typical
residual, which is the headline figure, so trim stays at 20 ps.

## Start-up read from the system bench, and 40 ps steps for the cosimulated benches

### ngspice cut trtol to 1 in both cosimulated decks

The system and search decks hold XSPICE devices (the tester's bridges and the d_cosim
controller), and ngspice then reduces trtol from 7 to 1 for the whole circuit. It says so
in the log ("Reducing trtol to 1 for xspice 'A' devices"). On a 20 ps step that did not
show, because the step was at its maximum anyway. On a 40 ps step at tt the truncation
error then cut most steps to 25 to 30 ps, with rejected points and more Newton iterations.
The first try of the system bench at 40 ps (commit b05b2a8's deck with only the step
changed, `signoff sim signoff/lugmix.toml system --corner tt`) took 44,392 time points
instead of 70,215 and 394 s of CPU instead of 413 s. Both decks now start their control
block with `pre_set xtrtol=7`, which gives the XSPICE devices the default trtol, and the
40 ps steps are then taken as asked (41,402 points for the 1646.5 ns system run).

### The gain fit read the RF tone low on a coarse step

The tone fit interpolates linearly between the raw file's time points. At 2.455 GHz that
reads the RF amplitude at the pins 0.07 dB low on a 20 ps step and 0.28 dB low on 40 ps,
so the gain reads high by as much. This is the 0.063 dB that the 20 ps system bench read
above the 10 ps one ("The system bench on a 20 ps step"). The system bench now puts the
gain window on a 2 ps grid through a cubic spline before it calls `conversion_gain`, which
leaves less than 0.001 dB on a synthetic tone at 40 ps (tests/test_bench_system.py). The
gain bench fits on its own points at 20 ps, where the same error reads the gain about
0.06 dB high (next section).

### Start-up from the system bench's power-up

Before its search starts, the system bench runs the same power-up from 0 V as the start-up
bench, with the same ramp, LO and references. It differs by the +25 mV load imbalance
(which is differential) and by the trim code arriving from the tester's bridges instead of
50 ohm drivers. Over the first 750 ns its BBP/BBN common mode sat 0.035 to 0.041 mV above
the start-up bench's at tt and at ss_hot. Once the comparator is clocked, it rises by 2 to
3 mV, so the start-up figures cannot be read during the search. The start-up bench takes
its settled values over the 49 LO periods before 1000 ns and its drift against the same
means 100 ns earlier, and at ss_hot the common mode still creeps by 0.46 mV over that
100 ns. Reading at 750 ns would move startup_drift far more than 0.02 mV.

The system bench therefore keeps CLK and TEST_EN low until 1000 ns. TEST_EN rises at
1000.3 ns, 0.2 ns ahead of the first CLK rise, DONE rises at 1350.8 ns, the tone starts
at 1420.5 ns and the run ends at 1646.5 ns. The start-up figures (startup_time_ns,
startup_drift_mv, outcm_v, bbcm_v and the settle times and drifts of each common mode)
are printed by the system bench, and the four start-up rows in signoff/lugmix.toml now
read system.*. The start-up bench leaves CI. benches/startup.sp stays for the crossings
configuration and `make crossings`. The supply current of the power-up is not printed by
the system bench, because its VDD current includes half the injected imbalance. The
supply bench gives that figure.

Runs of `signoff sim signoff/lugmix.toml system --corner tt` and `--corner ss_hot` and
`startup` at the same corners, commit b05b2a8 before and the deck of commit fec6a5d after.
The before and after runs shared the machine with other simulations, at about the same
load.

| Figure | tt before | tt after | ss_hot before | ss_hot after | 2 % of the limit |
|---|---|---|---|---|---|
| gain_db | 8.2510 | 8.2384 | 9.6202 | 9.6207 | 0.12 dB |
| writeback_offset_mv | 0.8217 | 0.7756 | 0.4414 | 0.3911 | 0.12 mV |
| done_cycles | 7.0095 | 7.0099 | 7.0092 | 7.0099 | |
| code / trim_code | 20 / 20 | 20 / 20 | 20 / 20 | 20 / 20 | |
| offset_before_mv | 24.874 | 24.931 | 27.927 | 28.000 | |
| startup_time_ns | 338.78 | 338.78 | 634.69 | 635.10 | 13.6 ns |
| startup_drift_mv | 0.01011 | 0.01043 | 0.46222 | 0.46210 | 0.02 mV |
| outcm_v | 1.1251 | 1.1253 | 1.0946 | 1.0947 | 0.025 V |
| bbcm_v | 0.47243 | 0.47265 | 0.43311 | 0.43324 | 0.011 V |
| time points, system + start-up | 70,215 + 50,016 | 41,402 | 70,176 + 50,016 | 41,387 | |
| CPU, system + start-up (s) | 472 + 362 | 385 | 436 + 377 | 295 | |

Before the change, the start-up figures come from the start-up bench and the rest from
the system bench. The writeback offset moves by 0.05 mV at both corners. It is the mean
of the differential output after the write-back, and most of the move comes from the
40 ps step (a 25 ps run with the search from 1049.8 ns read 0.813 mV at tt). Every figure moves by
less than 2 % of its row's limit. The system bench and the start-up bench together cost
54 % less at tt and 64 % less at ss_hot.

At ff_cold, where the main gain is lowest, only the new deck was run (commit fec6a5d). It
read gain_db 7.7206, code 21, writeback_offset_mv 0.840, startup_time_ns 443.27 and
startup_drift_mv 0.0175. The README's CI figures give 7.75 dB as the lowest main gain, and
the start-up bench at ff_cold read 442.86 ns at 10 ps ("Start-up slower at ss_hot and
ff_cold"). No before run at ff_cold was made on this commit, so the gain's move there
(about 0.03 dB against the CI figure) is not a same-tree comparison.

Along the way, the same timeline at 20 ps (search from 1049.8 ns, run to 1696 ns) read
every system figure as before to the fourth digit and the start-up figures within
0.0002 mV and 0.4 ns, and at 25 ps with trtol at 1 it read the gain 0.047 dB high at tt
and 0.050 dB high at ss_hot, before the spline.

### The search bench on 40 ps, with TEST_EN falling after DONE

TEST_EN rises 0.2 ns after a CLK fall, so DONE can rise only just after a CLK rise,
7.5 cycles after TEST_EN at every corner (or 8.5 cycles, which fails search_cycles). The
deck held TEST_EN for 8.5 cycles "so a late DONE is still measured", but a DONE at 8.5
cycles rises 0.2 to 0.3 ns after that edge, so it was never measured. TEST_EN now falls
10 ns after a 7.5-cycle DONE. The 30 ns slots for the written-back code and the code above
stay. The second search starts 5 ns after the injection flips (15 ns before), which leaves
more than 100 ns of settling before its first decision. The deck ends at 921 ns instead
of 1011 ns. The search deck runs on a 40 ps step with trtol 7, and the sizing runs, whose
injection is a difference of two offsets at the same step, on 40 ps too.

Runs of `signoff sim signoff/lugmix.toml search`, commit b05b2a8 before and commit
c9411cf after:

| Figure | tt before | tt after | ff_cold before | ff_cold after |
|---|---|---|---|---|
| done_cycles | 7.5014 | 7.5019 | 7.5012 | 7.5018 |
| code_error | 0 | 0 | 0 | 0 |
| codes +40 / -40 (best) | 13 / 50 (13 / 50) | 13 / 50 (13 / 50) | 11 / 53 (11 / 53) | 11 / 53 (11 / 53) |
| injection_error_mv | 0.000148 | 0.000234 | 0.00050 | 0.000492 |
| time points, sizing + search deck | 10,070 + 51,257 | 5,065 + 23,398 | | 23,439 (deck) |
| CPU (s) | 441 | 212 | 406 | 223 |

The tt pair ran side by side at the same load, the ff_cold pair at a similar one. An
ss_hot pair was also run, but on a tree that was not checked to be commit b05b2a8, so it
is left out. The sized currents move by 0.05 % and every row's figure by less than 2 % of
its limit. The whole bench costs 52 % less at tt. The residuals at the written-back code
move by up to 0.07 mV at tt, which places the zero crossing no differently.

### What was left

The targets of about 180 s a corner for the system and start-up benches together and
120 s for the search bench, both alone on this machine, were not reached. Measured under
load, system and start-up went from 834 to 385 s at tt and the search bench from 441 to
212 s. The cost now follows the time points again: the system bench takes 41,400 points
at 40 ps, and 1000 ns of it is the power-up that the start-up rows need. A 25 ps step
with trtol 1 was tried for the system bench (347 s at tt, 68,636 points) and dropped for
the 40 ps step with trtol 7. Neither the supply nor the cmfb bench was changed. The supply
bench (100 ns from the operating point at 20 ps) and the cmfb bench (an operating point
and two AC sweeps) cost a few tens of seconds at one corner.

A 40 ns gain window from 25 ns after the tone, as the gain bench now fits (next section),
would end the system run at 1486 ns. At tt it read 8.2359 dB against 8.2384 dB and saved
10 s of 280 s of CPU (the two runs side by side), so the system bench keeps its whole IF
period.

## Shorter signal benches: part of an IF period, a stepped input and coarser steps

The gain, compression, noise and core benches each fitted one whole 200 ns IF period from
50 ns, so every run was 250 ns long, and compression ran two of them. A fit of known
frequency does not need a whole period. `tone_fit_part` in measure/tone.py fits a dc term
and the tone over any window, with chosen harmonics as further terms, and refuses a window
whose normalised basis has a condition number above 100 (a bare tone reaches that at
25 ns). Whatever the fit does not model (ripple, the last settling, a harmonic left out)
reaches the amplitude multiplied by about that condition number, so the window and its
terms were chosen on the runs themselves. `conversion_gain` keeps its whole-period
default, which the system bench calls, and takes a window as a new option.

The baseline runs are `signoff sim signoff/lugmix.toml BENCH --corner C` on a copy of
commit b05b2a8, and the new ones the same command on commit 3a911b3 (commit
given where it differs). The CPU seconds are user plus system of each whole `signoff sim`,
on this 8-core machine shared with other simulations, so the load differed between runs.
The time points (rows of the raw file) do not depend on load and are the better measure.

### Gain, core and noise

A 40 ns window from 40 ns reads the -40 dBm gain 0.006 to 0.008 dB below the whole-period
fit. About 0.004 dB of that is LO on the RF pins (2.95 uV against the 8.72 mV tone), which
only whole periods of the 5 MHz beat cancel. The transients now stop at 80 ns. At 80 ns
the gain, core and noise benches also afford a 20 ps step, which reads the gain about
0.06 dB high, as it did on the system bench.

| Bench, corner | Figure | Before (250 ns, 10 ps) | 80 ns, 10 ps | 80 ns, 20 ps | Limit |
|---|---|---|---|---|---|
| gain, tt | gain_db | 8.1883 | 8.1811 | 8.2447 | ≥ 6 |
| gain, ff_cold | gain_db | 7.6909 | 7.6846 | 7.7431 | ≥ 6 |
| core, tt | gain_db | 8.5725 | 8.5650 | 8.6291 | 7 to 12 |
| core, ff_cold | gain_db | 8.0567 | 8.0497 | 8.1084 | 7 to 12 |
| noise, tt | nf_db | 29.025 | | 28.962 | ≤ 16 (stretch) |
| noise, ss_cold | nf_db | 29.051 | | 28.983 | |
| noise, ss_hot | nf_db | 27.687 | | 27.619 | |
| noise, ff_cold | nf_db | 29.411 | | 29.353 | |

| Bench, corner | Time points before / after | CPU before / after (s) |
|---|---|---|
| gain, tt | 25008 / 4008 | 164.5 / 23.5 (44.2 at 10 ps) |
| gain, ff_cold | 25008 / 4008 | 141.4 / 28.2 (39.9 at 10 ps) |
| core, tt | 25008 / 4008 | 58.7 / 12.1 |
| core, ff_cold | 25008 / 4008 | 64.9 / 13.1 |
| noise, tt | 25010 / 4008 | 171.6 / 34.1 |
| noise, ss_cold | 25008 / 4008 | 165.7 / 32.5 |
| noise, ff_cold | 25008 / 4008 | 134.6 / 28.3 |

The largest moves are 0.056 dB of conv_gain (limit share 0.12 dB), 0.057 dB of core_gain
(0.24 dB) and 0.068 dB of the noise figure (0.32 dB). The gain bench at ss_cold and
ss_hot reads 9.0526 and 9.6145 dB. The core's out_cm_v and idd_ma are now means over the
40 ns window and moved by 1 mV and 1 uA at tt. The noise bench keeps Sparse.

### Compression in one transient

The -12 dBm tone is clipped, and over 40 ns no set of harmonic terms fitted it to better
than 0.05 dB. Over half an IF period the odd harmonics are orthogonal to one another, and a
fit with the 3rd, 5th and 7th harmonics reads the -12 dBm gain within 0.008 dB of the
whole-period fit at tt and ss_hot wherever the window falls (0.05 and 0.15 dB off without
them). The bench therefore runs one transient. The RF is -40 dBm to 80.24 ns (197 RF
periods), where a second source in series with each leg adds the rest of the -12 dBm tone
in phase, and the small-signal gain is fitted over 40 to 80 ns. A trial run to 250 ns
showed the -12 dBm gain within 0.002 dB of its settled value 20 ns after the step (0.03 to
0.04 dB off after 10 ns), so the large-signal window is 105 to 205 ns. The swing figures
take V(OUTP) and the dc-corrected V(OUTN) over that half period, since the differential
tone repeats inverted after half a period. The run is on a 20 ps step, which raises both
gains by about 0.06 dB and moves the drop by less than 0.01 dB.

| Corner | Figure | Before (two 250 ns runs, 10 ps) | One 205 ns run, 10 ps | One 205 ns run, 20 ps |
|---|---|---|---|---|
| tt | gain_small_db / gain_large_db | 8.1883 / 7.9257 | 8.1811 / 7.9261 | 8.2447 / 7.9871 |
| tt | drop_db | 0.26259 | 0.25506 | 0.25758 |
| tt | vout_min / vout_max (V) | 0.8300 / 1.4156 | 0.8301 / 1.4155 | 0.8296 / 1.4154 |
| ss_hot | gain_small_db / gain_large_db | 9.5564 / 8.8656 | 9.5474 / 8.8677 | 9.6145 / 8.9311 |
| ss_hot | drop_db | 0.69080 | 0.67968 | 0.68339 |
| ss_hot | vout_min / vout_max (V) | 0.7539 / 1.4013 | 0.7550 / 1.4008 | 0.7539 / 1.4003 |
| both | time points | 50016 | 20508 | 10258 |
| tt | CPU (s) | 270.4 | 122.5 | 48.2 |
| ss_hot | CPU (s) | 211.5 | 99.9 | 58.9 |

The drop moves by 0.0050 dB at tt and 0.0074 dB at ss_hot (limit share 0.02 dB). At
ss_cold and ff_cold it reads 0.50274 and 0.21506 dB.

doc/datasheet.py reads the two input levels of the gain plot from `.param rf_amp` and an
`alterparam rf_amp` line of the compression deck. The deck now gives them as `rf_amp` and
`rf_large` on its `.param` line, so that reader must follow.

### DAC codes

Every figure of the dac bench is a difference of code levels, so a code does not need
15 ns. Reading each level over the last 4 LO periods rather than 12, a 12 ns slot moves
the figures by 0.016 mV at most, estimated from the 15 ns run at tt (the 31 to 32 carry
settles slowest). The codes are now 12 ns each, read over their last 4 LO periods, on a
40 ps step. The first runs stopped at ss_hot with "Timestep too small" at 146 ns, the 7 to
8 carry, where the edges of d0 to d3 coincide. Each bit now switches 7 ps after the one
below it, and the runs below are of that deck.

| Corner | Figure | Before (15 ns, 20 ps) | 12 ns, 40 ps | Limit |
|---|---|---|---|---|
| tt | step_mv | 2.1630 | 2.1636 | ≤ 3 |
| tt | range_top_mv / range_bottom_mv | 66.351 / -68.477 | 66.385 / -68.477 | ≥ 50 / ≤ -50 |
| ff_cold | step_mv | 1.8954 | 1.9068 | ≤ 3 |
| ff_cold | range_top_mv / range_bottom_mv | 58.386 / -60.233 | 58.425 / -60.241 | ≥ 50 / ≤ -50 |
| ss_hot | step_mv | 2.4418 | 2.4515 | ≤ 3 |
| ss_hot | range_top_mv / range_bottom_mv | 73.221 / -75.612 | 73.239 / -75.591 | ≥ 50 / ≤ -50 |
| tt, ss_hot | time points | 50887 | 21463, 21435 | |
| tt, ff_cold, ss_hot | CPU (s) | 262.2, 330.0, 319.3 | 161.2, 164.9, 166.6 | |

The step moves by at most 0.011 mV (limit share 0.06 mV) and the ranges by at most
0.039 mV (1 mV). At ss_cold the new deck reads a 2.3551 mV step and +69.45 and -71.757 mV. offset_code32_mv, which no row reads, moves by up to 0.02 mV.

### Model

The chain run is benches/gain.sp itself, now 80 ns long and fitted as the gain bench is.
Its step stays at 10 ps, because a 20 ps step moves the chain and not the block runs: with
both the load runs and the chain on 20 ps the gain error at ss_cold fell from 0.198 to
0.133 dB. The model script therefore turns the gain deck's 20 ps tran into 10 ps and fails
if the deck has no such line.

| Corner | Figure | Before | After | Limit |
|---|---|---|---|---|
| tt | gain_error_db (model / chain dB) | 0.15117 (8.3395 / 8.1883) | 0.15832 (8.3395 / 8.1811) | ≤ 1 |
| tt | iip3_dbm | 4.4636 | 4.4636 | ≥ 0 (stretch) |
| ss_cold | gain_error_db (model / chain dB) | 0.19805 (9.1896 / 8.9915) | 0.20494 (9.1896 / 8.9846) | ≤ 1 |
| ss_cold | iip3_dbm | 2.0586 | 2.0586 | |
| both | chain time points | 25008 | 8008 | |
| tt, ss_cold | CPU (s) | 330.8, 272.2 | 177.0, 173.8 | |

Run side by side at tt, so under the same load, the model bench of commit b05b2a8 took
310.0 s and commit 3a911b3's 212.5 s. That run still had a shorter Icarus power sweep, later
dropped (below), which saved about 8 s. The compression bench, run side by side the same
way at tt, took 272.6 s before and 76.1 s after, so its fixed costs (the operating point
and the reading of the models) make it 0.28 of the old one rather than the 0.21 its time
points give.

Tried on the model and dropped:
- The small-current load run over half a 25 MHz period (stop at 40 ns). R_L held
  (+0.014 % at tt, +0.08 % at ss_cold), but V_3 of the output, which rests on amplitudes a
  few hundredths of a percent apart, fell 1.4 % at ss_cold, and the IIP3 there by 0.090 dB
  against its 0.1 dB allowance.
- The pair's V_3 transients on 5 ps instead of 2 ps. V_3 fell from 1.810 to 1.761 V at tt.
- The model's power sweep over half an IF period. The sweep's gains moved by up to
  0.02 dB and p1db by 0.01 dB for some 6 s of Icarus time.

### The sense-resistor fault

The fault halves the sense resistors, so it halves R_L, and it was caught by conv_gain on
four gain runs. It is now caught by core_gain on the core's own bench in
signoff/lugmix_core.toml, where the gain falls to 3.40 to 4.82 dB against the 7 dB limit
(`signoff run signoff/lugmix_core.toml -j 1`, SIGNOFF PASS, both faults caught). The patch
is unchanged and still moves R_L in the model's load run. Its three core runs cost 12 to 16 s of CPU
each, against 141 to 164 s for each of the four gain runs before.

### Totals

Each bench was run once more at tt beside its old version, the two at once, so that both
saw the same load (`signoff sim ... --corner tt`, old deck from a copy of commit
b05b2a8). The model's new run still had the shorter power sweep that was dropped, about
8 s less than the final bench.

| Bench at tt | Old (s) | New (s) | Ratio | Time points, old / new |
|---|---|---|---|---|
| gain | 163.2 | 30.3 | 0.19 | 25008 / 4008 |
| compression | 272.6 | 76.1 | 0.28 | 50016 / 10258 |
| dac | 294.1 | 152.5 | 0.52 | 50887 / 21463 |
| model | 312.0 | 212.5 | 0.68 (about 0.71 final) | chain 25008 / 8008 |
| noise | 167.6 | 50.2 | 0.30 | 25010 / 4008 |
| core | 88.9 | 16.2 | 0.18 | 25008 / 4008 |

The CPU ratios sit above the time-point ratios because each run has fixed costs (the
operating point, reading the models, the .noise runs on Sparse) and a 20 or 40 ps step
takes more Newton iterations a point. With the CPU seconds a corner that the CI cost
section gives for each bench alone (gain 105, compression 200, dac 255, model 220, noise
108 and core 30 s, core at three corners), the six benches fall from about 3640 to about
1610 CPU seconds, 44 %, short of the 40 % aimed at. The model is now the largest of them,
and its block runs (the load runs and the pair's V_3 transients) were left as they were,
because the shorter versions tried above moved the IIP3 or V_3 too far.

The sense-resistor fault cost four gain runs, 4 x 163 s beside the others here, and now
costs three core runs of about 16 s, 7 % of that.

## Trim in one transient, tried and dropped

We tried each trim sample as one transient from one operating point, with the code,
TEST_EN and CLK changed by `alter` at paused time points (`stop when time = T` and
`resume`), and each step's CLK high time sized to the code change before it. We compared it with the deck of
commit b05b2a8 (eight transients, 20 ps) on the nominal sample
(`signoff sim signoff/lugmix.toml trim --corner C --samples 0`). The CPU times are user
plus system seconds of the whole `signoff sim`, taken side by side on a shared machine
under a load of about six runs, so only ratios within one pair mean anything. ngspice's
own counts (`rusage all`) do not depend on the load.

| Figure, ss_cold | b05b2a8, 20 ps | one transient, 40 ps | Limit |
|---|---|---|---|
| untrimmed_mv | 0.49424 | 0.54928 | reported |
| residual_mv | 0.49424 | 0.55203 | at most 6 |
| final_code | 32 | 32 | |
| search_step_mv | 2.2443 | 2.2464 | |
| settling_mv | 0.0073639 | 0.0065971 | at most 0.1 |
| decision_ns | 5.546 | 5.63 | |
| time points | 18808 | 7035 | |
| Newton iterations | about 61500 | 27173 | |
| CPU under load (s) | 163.8 | 85.7 | |

At ss_hot the 40 ps run read 0.58857, 0.59241, 0.00893 mV and 3.39 ns against 0.53891,
0.53891, 0.00946 mV and 3.35 ns. Every figure moved by less than 2 % of its limit, but
the 40 ps step failed elsewhere, as below.

### The cost is Newton iterations, and a 40 ps step needs more of them

A plain 60 ns transient of the trim deck at ss_cold took 3.84 iterations a time point at
40 ps and 3.27 at 20 ps, so halving the points saves only 41 % of the device evaluations.
Looser tolerances hardly help: `reltol=2e-3`, `abstol=1e-10` or `vntol=1e-5` changed the
iteration count of a 40 ns run by 2 % at most. The fixed cost of a run (parsing and the
operating point) is about 2.4 s.

### The LO-period means beat with a 40 ps step

At 40 ps a time point falls every 0.098 LO periods, so the phase of the samples slips by
a fifth of a step each period and the LO-period means carry a beat of about 2 ns period
and 0.01 mV amplitude. That is the whole residual of the settling fit in steps 2 to 6
(0.007 to 0.009 mV rms, against the fit's 0.01 mV bound). On ss_hot mismatch sample 1
the fit of step 1 failed at 0.0208 mV rms (`--samples 3`).

A step of exactly one eleventh of the LO period (37.1 ps) removes the beat (steps 2 to 6
then fit to 0.0001 to 0.002 mV rms), but it makes the offsets depend on where the time
grid sits in the LO period, and a breakpoint moves the grid. At ss_cold the untrimmed
offset read 0.5783 mV and the residual 0.4856 mV, both at code 32 in normal mode, against
0.4942 mV for both at 20 ps. We dropped that step.

### A stale CLK corner in step 1

The deck's own CLK pulse (falling at 30 ns, rising at 50 ns) had already scheduled its
corners when `alter` replaced it. ngspice still put a time point at 50 ns and restarted
its integration there, in the middle of step 1's fit window. That made a bump of 0.02 to
0.05 mV at 40 ps, which is what failed the fit on sample 1 (0.004 mV at 20 ps). Giving the
initial CLK pulse its edges after the end of the run removed it.
At 20 ps the step-1 fit residual of sample 1 fell from 0.0017 to 0.0003 mV rms.

| Figure | 20 ps, old CLK pulse | 20 ps, CLK edges after the run |
|---|---|---|
| ss_cold untrimmed_mv | 0.49424 | 0.49387 |
| ss_cold residual_mv | 0.49668 | 0.49668 |
| ss_cold settling_mv | 0.0062513 | 0.006573 |
| ss_cold final_code | 32 | 32 |
| ss_hot sample 1 untrimmed_mv | 1.45859 | 1.45593 |
| ss_hot sample 1 residual_mv | -0.975476 | -0.975477 |
| ss_hot sample 1 final_code | 31 | 31 |
| ss_hot sample 1 settling_mv | 0.0104585 | 0.010458 |
| ss_hot untrimmed_mv | 0.53891 (b05b2a8) | 0.53872 |
| ss_hot residual_mv | 0.53891 (b05b2a8) | 0.54235 |
| ss_hot settling_mv | 0.0094586 (b05b2a8) | 0.0085825 |
| ss_hot decision_ns | 3.3458 (b05b2a8) | 3.35 |

The untrimmed offset moves by up to 0.003 mV because the old 30 ns corner also fell inside
its window, in the deck of b05b2a8 too.

### Step 2 at ff_cold

At ff_cold the 16-code change before step 2 moves the output common mode by about 23 mV,
which settles more slowly than the differential output and pulls it through a second,
slower mode. The differential input undershoots, rises to about 0.02 mV above its final
value some 20 ns after the change, and is still creeping back at the CLK fall. An
exponential fitted to that hump extrapolates about 0.03 mV too far (the fit sits on its
30 ns bound), so settling_mv at ff_cold read 0.0278 mV at 40 ps against 0.0004 mV in the
deck of b05b2a8, where every step started from its own operating point. At 20 ps it
read 0.0303 mV, so the step size is not the cause. A longer CLK high
in step 2 helps only slowly, because the common mode's tail is long:

| Step 2 CLK high at ff_cold | settling2_mv |
|---|---|
| 34 ns, 20 ps | 0.0303 |
| 42 ns, 37.1 ps | 0.0166 |
| 50 ns, 20 ps | 0.0085 |
| 58 ns, 20 ps | 0.0061 |

The row holds (at most 0.1 mV), but the figure moved by far more than 2 % of its limit.
Bringing it back within 0.002 mV of 0.0004 mV takes either well over 60 ns in step 2 at
every corner or a settled value that does not rest on one exponential over the last 16 ns.

### How short can a sample be

The settling figure is about 1.5 times the input's remaining exponential at the CLK fall,
and it must stay within 0.002 mV of its earlier value (0.0074 mV at ss_cold, 0.0095 mV at
ss_hot). That pins the remaining lag near 4 to 6 uV, so each step needs about
tau ln(A / 5 uV), with tau 3.7 to 4 ns and A the change before the step (1.1 mV for
TEST_EN, then 36, 18, 9, 4.5 and 2.2 mV). The CLK high times of 22, 34, 34, 31, 28 and
25 ns already meet that to within a nanosecond a step.

The rest can be cut, as a trial deck at ss_cold showed (6637 time points and 25594
iterations against 7047 and 27173):

- The untrimmed offset's window can end at 28 ns. Its mean is within 0.0015 mV of the
  one ending at 36 ns at ss_cold and at ss_hot.
- CLK can rise 0.8 ns after the first time point at which a latch output passes half
  the supply, found by `stop when v(x1.xcomp.op) > VDD/2` (and `on`). DEC follows the
  latch within 0.46 ns.
- The residual can settle for 16 ns in place of 20. Its mean then reads within 0.005 mV
  at ss_cold and 0.008 mV at ss_hot of the 20 ns one.

A sample is then about 250 ns of simulated time. At 40 ps that is about 24000
iterations, or roughly 35 s of CPU alone here, and at 20 ps about 70 s. A run of 30 s
needs about 205 ns at 40 ps, which the settling figure does not allow.

The one-transient deck saves little at 20 ps, because the settling figure holds each step
near the old 30 ns, and at ff_cold it moves trim_settling by 15 times its 2 % share. The
40 ps step leaves the settling fit no margin on the mismatch samples. So the trim bench
keeps its eight transients from their own operating points, on a 20 ps step, with the
KLU solver as its only saving. A settled value that does not rest on one exponential, and
the latch-triggered CLK rise, are what a later cut would start from.

## How many simulations at once

The CPU seconds of one simulation on this 8-core machine depend on how many run beside it.
Copies of the trim deck of commit b05b2a8 at ss_cold (KLU, 40 ps, run straight in ngspice
from one run folder each) took these user CPU seconds each:

| Runs at once | CPU seconds of each |
|---|---|
| 1 | 47.7 |
| 2 | 46.3, 46.9 |
| 3 | 53.9 to 61.9 |
| 4 | 57.0 to 60.6 |
| 8 | 83.7 to 108.1 (mean 97.8) |

Eight at once cost twice the CPU of one alone, four about 1.24 times. The cost reference
shows the same at a smaller scale (a 100 ns copy of it took 15 to 20 s alone and 17 to
27 s eight at once), which is why the CI run of commit 1a3a3c2 cost 397 CPU-minutes here
against 104.8 on another machine whose reference runs about twice as fast. `make signoff`
therefore runs at most four simulations at once (`JOBS`, the smaller of four and the
core count), which on a two-core machine is two.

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

## CI cost in reference units

`.ci/run` now runs `.ci/cost_reference.sp` (a 101-stage ring oscillator on the kit's tt
models, 400 ns on a 20 ps step, one thread) alone before the tests and prints CI's CPU
seconds over the reference's. On a clean clone of commit a6b91f6, with an empty HOME and
`../shared` beside it, both configurations ended SIGNOFF PASS. The reference took
61.0 CPU seconds (one simulation of another job was still running beside it; alone it took
53.3 and 53.9 s earlier the same day), and the whole run took 3302 s of wall time and
12658 CPU seconds, 207.4 reference units (236 against a 53.6 s reference). The
run of commit 1a3a3c2, eight simulations at once, had cost 23,829 CPU seconds, about 440
units on the same machine. The table is `python3 doc/bench_cost.py --reference-cpu 61.0
build/signoff/lugmix build/signoff/lugmix_core` in the CI clone (run-folder spans, so the
flow, which uses two cores, reads low).

| Configuration | Bench | Runs | Minutes | Units |
|---|---|---|---|---|
| lugmix | trim | 44 | 112.8 | 110.9 |
| lugmix | system | 4 | 27.5 | 27.0 |
| lugmix | search | 4 | 21.2 | 20.8 |
| lugmix | model | 4 | 17.8 | 17.5 |
| lugmix | dac | 4 | 12.2 | 12.0 |
| lugmix | compression | 4 | 5.3 | 5.2 |
| lugmix | flow | 2 | 5.2 | 5.2 |
| lugmix | noise | 4 | 2.9 | 2.9 |
| lugmix | gain | 4 | 1.8 | 1.7 |
| lugmix | supply | 1 | 0.9 | 0.8 |
| lugmix | cmfb | 4 | 0.6 | 0.6 |
| lugmix | fault cmfb_inputs_swapped: cmfb | 4 | 0.4 | 0.4 |
| lugmix | fault trim_bits_reversed: logic | 1 | 0.1 | 0.1 |
| lugmix | logic | 1 | 0.1 | 0.1 |
| lugmix | fault cmfb_inputs_swapped: extraction | 1 | 0.1 | 0.1 |
| lugmix | extraction | 1 | 0.0 | 0.0 |
| lugmix_core | core | 3 | 0.7 | 0.7 |
| lugmix_core | fault sense_resistors_half_length: core | 3 | 0.6 | 0.5 |
| lugmix_core | drc | 1 | 0.2 | 0.2 |
| lugmix_core | extraction | 1 | 0.1 | 0.1 |
| lugmix_core | fault sense_resistors_half_length: extraction | 1 | 0.1 | 0.0 |
| lugmix_core | fault quad_gate_wrong_lo: extraction | 1 | 0.0 | 0.0 |
| all | all | | 210.5 | 206.9 |

The budget of 100 units is missed, and trim alone is 110.9 units, so it stands in
`signoff/pending` as `ci_cost_units`. The three attempts recorded in the sections above:

1. KLU in every configuration but the noise bench; the gain, core and noise benches on
   80 ns with a 40 ns part-period fit and a 20 ps step; compression in one 205 ns
   transient; the dac codes at 12 ns on 40 ps; start-up read from the system bench; the
   system, search and supply decks on 40 ps with trtol 7; the sense-resistor fault on the
   core's own bench; at most four simulations at once. These are in the run above.
2. The trim search in one transient from one operating point, on 20 ps. It took 26 %
   fewer time points, and moved trim_settling at ff_cold from 0.0004 to 0.0303 mV, far
   past its 2 % share. Dropped.
3. The trim bench on 40 ps, in both forms. The settling fit failed on an ss_hot mismatch
   sample (0.021 mV rms against its 0.01 mV bound), and a step of one eleventh of the LO
   period moved the offsets by up to 0.08 mV. Dropped.

The supply bench on 40 ps (2.7165 against 2.7164 mA at tt, 40 against 27 s) was run but
is not in this landing. A later cut would start from a settled value of the trim input
that does not rest on one exponential, so that the one-transient search keeps its
settling figure at ff_cold, and from the latch-triggered CLK rise. `make main` from a fresh clone of commit 2edeb0b, with an empty HOME and
no other environment than PATH and the kit's variables, took 322 s of wall time and
exited 0 (gain_db 8.2384, code 20 at tt). Not run: a CI on two cores.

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

## The DAC drawn

layout/lugmix_dac.tcl draws cells/lugmix_dac.spice from the kit's generators, in the
style of the core's script, and writes build/gds/lugmix_dac.gds in the same Magic run. The
block is 281 um by 56 um (15,640 um2 by signoff's area figure). It has three parts side by
side: the unit array, the steering row, and the bit drivers.

### Unit array

Every unit device is the same single-finger nfet_01v8 (W = 0.5 um, L = 12 um), which the
generator draws 12.58 um wide and 1.38 um tall. The array is 7 columns by 23 rows at a
13.5 um column pitch and a 1.8 um row pitch. The outer ring of sites (56 units) holds
dummies with every terminal in metal1 on the tap ring. The 105 sites inside it hold the
103 units of the schematic and two spare dummies. A p-tap row runs across the array
between rows 5 and 6 and between rows -5 and -6. Those rows stand 0.6 um further out to
make room for it, symmetrically, because without the tap rows the middle of the array was
more than 15 um from a tap (LU.2).

We number columns c = -2 to 2 and rows r = -10 to 10 from the centre. A site on an axis is
used together with its mirror image, (0, r) with (0, -r), and a site off the axes with all
four of (+-c, +-r). Every group is therefore symmetric about the centre in both directions,
and a linear gradient in x or y cancels in every carry and in the unit's ratio to the
reference. The plan for the upper half is below. The lower half is its mirror image.

| Row | c = 0 (pair) | c = +-1 (quad) | c = +-2 (quad) |
|---|---|---|---|
| 10 | XMREF36A (XMREF36B at row -10) | bit 5 | reference |
| 9 | bit 4 | bit 4 | bit 3 |
| 8 | reference | reference | bit 5 |
| 7 | bit 5 | bit 5 | reference |
| 6 | reference | bit 3 | bit 4 |
| 5 | bit 4 | reference | bit 5 |
| 4 | reference | bit 5 | reference |
| 3 | bit 5 | bit 4 | bit 2 |
| 2 | reference | reference | bit 5 |
| 1 | bit 1 | bit 5 | reference |

Row 0 holds, from c = -2 to c = 2, a spare dummy, the fixed unit XMSF, bit 0 (XMS0_0) at
the centre, the test-mode unit XMST, and a spare dummy. The MSB's 32 units sit in 2 axis
pairs and 7 quads spread over rows 1 to 10 and all five columns. The fixed and test-mode
units are single units, so they can't be centred. They sit one column either side of the
centre, where a gradient moves them least.

Each unit's strips are taken to metal3 tracks over its own column by short metal2 stubs
at the middle of the unit, and its gate by a via stack on the top gate strap. The tracks
run down to one metal2 bus a net under the array. In a column the order of tracks is RH,
IDAC, VSS, then the bit lines from ST to S5, so that the bit lines sit at the drain end
(S5 nearest) and VSS separates them from IDAC. A track is drawn only in the columns that
use its net, and only up to the net's top unit there.

`python3 -m layout.dac_centroids` reads every unit's gate (diffusion under poly) back from
the GDS, checks that every one of the 161 sites has the same gate area and that each group
has its number of units, and prints each group's gate centroid against the centroid of the
whole array. tests/test_dac_centroids.py fails on the built GDS above 0.01 um. On the GDS
of commit fb2c93c every group (the 38 reference devices and bits 0 to 5) reads an offset
of 0.0000 um in x and y.

### Steering row and drivers

The steering switches stand in one row of L = 0.5 um fingers, W = 0.5 um each as in the
schematic, to the right of the array with a dummy at each end and their own tap ring.
From the array outwards the order is XMTO, XMTV, XMCF, then XMP0 and XMN0 up to XMP5 and
XMN5. Each pair's sources go down to one collector and on to its bus in metal3, each
device's drains up to a collector and one jog, and each gate out beside its device on
metal2 to its gate line. OUTP and OUTN are two metal3 buses over the row. Every drain jog
crosses both of them, and a VSS line in metal3 runs on each side of the pair. The 14
inverters of the bit drivers and of TEST_EN stand at the far right, NMOS below the gate
lines and PMOS above them. Their gates and outputs cross between the two rows, so they
have a p-tap band below the NMOS and an n-tap band above the PMOS rather than rings.

The small bits stand nearest the array, the MSB nearest its drivers. A small bit's node is
discharged only by its own few units, so every fF on it lengthens the settling after a
code change (see below).

### Junction areas and the estimated wire loads

The schematic's ad, as, pd and ps were already those of the generators' drawing. For every
device the extracted netlist (`signoff extract signoff/lugmix_dac.toml lugmix_dac`,
commit fb2c93c), summed over the fingers that Magic splits a device into, gives the same
figures as cells/lugmix_dac.spice. The schematic is therefore unchanged apart from a line
that says so. No device size changed.

| Device | ad (um2) | as (um2) | pd (um) | ps (um) |
|---|---|---|---|---|
| Unit sink or reference (W = 0.5, L = 12) | 0.145 | 0.145 | 1.58 | 1.58 |
| XMP5 or XMN5 (W = 16, nf = 32) | 2.32 | 2.465 | 25.28 | 26.86 |
| XMP4 or XMN4 (W = 8, nf = 16) | 1.16 | 1.305 | 12.64 | 14.22 |
| XMP0, XMN0, XMCF, XMTO, XMTV | 0.145 | 0.145 | 1.58 | 1.58 |
| Driver NMOS (W = 0.5) | 0.145 | 0.145 | 1.58 | 1.58 |
| Driver PMOS (W = 1) | 0.29 | 0.29 | 2.58 | 2.58 |

The estimated wire loads CWS5 and CWREF (10 fF each on S5 and IDAC) have left the cell,
since the extracted netlist carries the wiring.

### The DAC alone: dac_step

benches/dac_step.sp feeds IDAC from a 24.8 uA source, holds OUTP and OUTN at 1.1 V through
1.6 kohm each (about the mixer's own load), keeps TEST_EN low, and sweeps every code from 0
to 63 in one DC sweep. measure/bench_dac_step.py takes the differential sink current
I(OUTN) - I(OUTP) at each code and divides every step by the mean step,
(I(63) - I(0)) / 63. It prints the largest step (`step_units`, the row's figure), the
smallest, the 15-16, 31-32 and 47-48 carries, and the mean step in uA. It fails when the
current falls with the code, when the sweep is not codes 0 to 63 in order, and on a
missing or garbled raw file (tests/test_bench_dac_step.py).

The row dac_step_units in signoff/lugmix_dac.toml allows at most 1.02 units. Without
mismatch the drawn DAC's steps are one unit to within 0.003 % at all three corners, while
any unit wired to the wrong bit reads about 2 units. The whole circuit's dac_step limit
(3 mV against 2.14 mV a step, about 1.4 units) keeps the rest of the margin for mismatch.

`signoff sim -j 1 signoff/lugmix_dac.toml dac_step --corner C`, commit fb2c93c, extracted
DAC (commit a86374a, which only rewrote the deck's bit sources, reads the same at tt):

| Figure | tt | ss_cold | ff_cold |
|---|---|---|---|
| step_units (row, at most 1.02) | 1.0000175 | 1.0000003 | 1.0000118 |
| step_smallest_units | 0.9999653 | 0.9999995 | 0.9999760 |
| carry_15_units | 1.0000032 | 0.9999999 | 1.0000022 |
| carry_31_units | 1.0000165 | 1.0000003 | 1.0000118 |
| carry_47_units | 1.0000048 | 1.0000001 | 1.0000033 |
| mean_step_ua | 1.35945 | 1.35621 | 1.36079 |
| Wall time of the run | 8.1 s | 12.0 s | 8.4 s |

The schematic at tt (`--schematic`, same commit) gives 1.0000195 units and the same mean
step, so the wiring does not move the static steps.

#### A transient counter was dropped

The first dac_step ran a binary counter from pulse sources, 20 ns a code, and averaged the
last 5 ns of each slot. It took 34 s at tt, and the steps read 0.966 to 1.026 units because
the output had not settled. Then each code got its own `op` after an `alter` of the D
sources, which took 27 s because ngspice started every operating point afresh with gmin
stepping. The bench now forms D0 to D5 from one swept source (`dc vcode 0 63 1`) through
behavioural sources, which drive only the inverter gates of the bit drivers, and each point
starts from the one before.

### DRC and a coupling on the first cut

The first cut (commit 5907285) matched LVS at once but failed DRC:

| Rule | Count | Cause | Fix |
|---|---|---|---|
| LU.2 (Magic) | 70 | the middle of the array more than 15 um from a tap | a p-tap row across the array on each side of the middle, rows beyond it 0.6 um further out |
| m1.6 (KLayout), met1.6 (Magic) | 28, 84 | the drivers' unused gate contact pads (0.067 um2 of metal1) | each pad grown to 0.099 um2 |

In the same cut OUTN had 7.4 fF to the VDD gate line just above it and OUTP only 0.6 fF,
while OUTP saw more of the ring below. A VSS line in metal3 on each side of the two
buses now gives both about 21 fF to VSS and under 1 fF to VDD.

### The planted layout fault

tests/faults/dac_msb_units_on_bit4.patch plans the axis pair of MSB units at rows 3 and
-3 as bit 4, so bit 5 keeps 30 units and bit 4 gets 18. It applies with `git apply
--check`. In a copy of the tree with the patch applied and the script run, `signoff
extract signoff/lugmix_dac.toml lugmix_dac` failed: "XMS4_0 is nfet_01v8 W=8 L=12 in the
schematic and W=9 L=12 in the layout; XMS5_0 is nfet_01v8 W=16 L=12 in the schematic and
W=15 L=12 in the layout".

### Sign-off run

`signoff run signoff/lugmix_dac.toml -j 1` on commit 9776257 ended SIGNOFF PASS. DRC
(the KLayout deck and Magic) found no violation, LVS matched 146 devices and 12 ports,
the row passed at all three corners, and the planted fault was caught by LVS.

| Figure | Value |
|---|---|
| LVS | 146 devices and 12 ports match |
| lugmix_dac.area_um2 | 15,640 |
| lugmix_dac.wiring_fF | 1,039 |
| dac_step_units at tt / ss_cold / ff_cold | 1.0000170 / 1.0000003 / 1.0000123 |
| Planted fault dac_msb_units_on_bit4 | caught by lvs |

## Settling of the drawn DAC at a major carry

With the drawn DAC of commit a86374a in the whole circuit, the dac bench read a step of
3.21 mV at tt against 2.16 mV on the schematic DAC, and missed the 3 mV limit. We had put
this down to IDAC's coupling to the bit nodes. The runs below show that the gate lines
of the steering switches set the carry error, and that IDAC's coupling does not. The
gate lines are now drawn so that neighbours move the same way at a major carry, and the
step at tt is 2.51 mV. At ss_hot the drawn DAC still misses the limit (3.27 mV against
2.44 mV on the schematic).

### How it was measured

The counter deck of the earlier notes (not part of the project) feeds the DAC as
dac_step does and counts from 0 to 63 at 20 ns a code. It ran as `signoff sim -j 1
CONFIG counter --corner tt` from a scratch configuration with the DAC's corners. For
every code change we take the differential current 19.9 ns into the slot as final, and
read the last time that the current is more than 0.1 or 0.01 unit (1.359 uA) away from
it. IDAC's dip is now the lowest value that IDAC reaches in the slot, against its value
just before the change.

Note that the earlier notes read the dip 1 ns after the change. The schematic's dip
reaches 1.30 mV at 0.3 ns and is over by 0.75 ns, so their 0.03 mV was a reading after
its recovery.

The whole circuit ran in a scratch copy of the tree in which only lugmix_dac was given
its layout key in signoff/lugmix.toml (`signoff sim -j 1 signoff/lugmix.toml dac
--corner C`, about 5 minutes at tt).

### IDAC's coupling is not the cause

Each trial changed one kind of shape in a scratch copy of layout/lugmix_dac.tcl and was
read with `signoff extract signoff/lugmix_dac.toml lugmix_dac`. LVS matched in every
one.

| Trial | IDAC to S5 (fF) | IDAC to all bit nodes (fF) |
|---|---|---|
| Drawing of a86374a | 19.0 | 52.1 |
| Unit gates contacted at the top only (`botc 0`) | 16.1 | 42.0 |
| Same, with a metal2 VSS strip over every gate strap | 12.3 | 28.0 |
| Same, with a VSS line between the IDAC and S5 buses | 9.4 | 24.7 |
| Same, with a metal2 VSS sheet over each column, cleared 0.3 um round every other net | 8.9 | 19.0 |

About 13 fF came from the bottom gate straps and from the metal3 tracks over the top
straps, and 3 fF from the IDAC and S5 buses side by side. The rest, about 0.3 fF a
unit, sits at the unit itself, between its drain strip and the end of its own gate.

With the full sheet the counter deck read an IDAC dip of 1.26 mV at the 31-32 carry,
the schematic's figure, but the output settled no faster (5.32 ns to 0.1 unit at worst),
and the error at the 31-32 carry was the same 14 to 19 units from 0.5 to 1.5 ns. IDAC's
dip lowers every unit's current alike, which cancels in the differential output at
code 32. The sheet also added 26 fF from S5 to VSS, so it was dropped.

To find what does matter, we added groups of the extracted capacitances to the
schematic DAC in scratch copies and ran the whole circuit's dac bench at tt.

| Schematic DAC with | step_mv | carry_31_mv |
|---|---|---|
| Nothing added (earlier run, not repeated) | 2.16 | |
| S0 to S5 to VSS (26.9 fF on S5 down to 4.1 fF on S0) | 2.186 | 2.186 |
| S0 to S5 to IDAC (19.0 fF on S5 down to 1.7 fF on S0) | 2.182 | 2.182 |
| Gate lines to OUTP and OUTN (4.4 fF from DB5 and DT5, less for the lower bits) | 2.171 | 2.171 |
| Each gate line's whole wiring, to VSS (32 to 43 fF a line) | 2.352 | 2.352 |
| Gate line to gate line (188 fF in all) | 2.301 | 2.301 |
| Gate lines' and bit nodes' whole wiring, to VSS | 2.418 | 2.418 |

Only the gate lines move the step. In the drawing every neighbour in the channel of
gate lines swung against the other at a carry (DT0 beside DB0, DB0 beside DT1, and so
on), which doubles the effect of 10 to 16 fF between them. With slow edges, DB5 has
fallen before DT5 has risen, and for about 1 ns at tt both MSB switches are nearly off.
S5 then falls from 0.954 V to 0.699 V and recovers in 2 to 3 ns, which the baseband's
2 pF holds into the next code as a one-sided glitch of about 20 unit-ns. In the
schematic the same dip of S5 is over in 0.5 ns.

### What was changed

| Commit | Change |
|---|---|
| 09cceb9 | Gate lines 0.3 um wide at a 1.8 um pitch (0.5 um at 0.9 um before). The channel still ends below the top of the array, so the block keeps its 15,640 um2. |
| 748f7c0 | The DT lines of bits 0 to 4 placed together, and their DB lines together, so that at a major carry neighbours move the same way |
| 9776257 | TT and TB, which stand still in normal use, between the groups, and VDD on top: DT0 to DT4, TT, DB0 to DB4, DT5, TB, DB5, VDD from the steering row upwards |

A second trial (botc 0 at the units, bit tracks at 0.3 um, and a VSS line between every
two buses under the array) took S5 to S4 from 28.5 to 16.6 fF but S5 to VSS from 26.9 to
41.5 fF, and read 3.3767 mV in the whole circuit at tt. It was dropped.

### Results

Whole circuit, dac bench, lugmix_dac extracted and every other block but the core from
its schematic:

| Drawing | Corner | step_mv | carry_15_mv | carry_31_mv | carry_47_mv | step_min_mv |
|---|---|---|---|---|---|---|
| Schematic DAC (earlier run, not repeated) | tt | 2.16 | | | | |
| a86374a | tt | 3.2064 | 2.9448 | 3.2064 | 2.7294 | 1.1213 |
| 09cceb9 | tt | 2.9225 | 2.6831 | 2.9225 | 2.5345 | 1.3934 |
| 748f7c0 | tt | 2.6235 | 2.3918 | 2.6235 | 2.2824 | 1.6700 |
| 9776257 | tt | 2.5074 | 2.3756 | 2.5074 | 2.2639 | 1.7993 |
| Schematic DAC | ss_hot | 2.4444 | 2.3877 | 2.4444 | 2.3794 | 2.1844 |
| 748f7c0 | ss_hot | 3.5358 | 2.9121 | 3.5358 | 2.7182 | 1.2484 |
| 9776257 | ss_hot | 3.2729 | 2.8767 | 3.2729 | 2.6773 | 1.5256 |

The drawn DAC is under the 3 mV limit at tt and still misses it at ss_hot, by 0.27 mV at
the 31-32 carry.

Counter deck at tt:

| Figure | Schematic | a86374a | 9776257 |
|---|---|---|---|
| Worst time to stay within 0.1 unit | 1.25 ns (31-32) | 5.02 ns (7-8) | 4.32 ns (39-40) |
| Worst time to stay within 0.01 unit | 19.8 ns (15-16) | 8.32 ns (12-13) | 7.62 ns (4-5) |
| IDAC dip at the 31-32 carry | 1.30 mV | 2.97 mV | 2.48 mV |
| IDAC dip at the 15-16 / 47-48 carries | 0.49 / 0.50 mV | 0.90 / 1.13 mV | 0.96 / 1.12 mV |

The schematic's slow tail to 0.01 unit is a drift of under 0.008 unit over the slot,
not a settling after the edge.

On 9776257 `signoff run signoff/lugmix_dac.toml -j 1` ended SIGNOFF PASS: DRC clean in
Magic and the KLayout deck, LVS matched, and the planted fault caught by LVS.
dac_step_units reads 1.0000170 at tt, 1.0000003 at ss_cold and 1.0000123 at ff_cold,
and every group's gate centroid still reads an offset of 0.0000 um.

### Wiring capacitance of the main nets

Total wiring capacitance of each net, to every other net (`signoff extract
signoff/lugmix_dac.toml lugmix_dac`).

| Net | a86374a (fF) | 9776257 (fF) |
|---|---|---|
| OUTP | 51.4 | 51.3 |
| OUTN | 49.5 | 49.5 |
| IDAC | 437.2 | 437.2 |
| S5 | 90.8 | 90.8 |
| S0 | 18.7 | 18.7 |
| DB5 / DT5 | 38.0 / 32.0 | 38.4 / 28.7 |
| DB4 / DT4 | 38.1 / 35.0 | 32.1 / 25.4 |
| DB0 / DT0 | 42.0 / 39.3 | 28.8 / 28.0 |
| VSS | 658.7 | 704.3 |
| All wiring | 1,094 | 1,039 |

Between each bit's DB and DT lines there is now 0.9 fF, against 5.0 to 15.7 fF before.
IDAC's coupling to the bit nodes is unchanged (19.0 fF to S5, 52 fF in all), and so
are OUTP to OUTN (13.1 fF) and each MSB gate line to its own output (4.4 fF).

### Still open

The step at ss_hot is over the limit. Most of each low bit's gate line is now its
wiring to VSS and the drivers' own vertical wires, on inverters of W = 0.5 and 1 um.
Faster edges need either stronger drivers for the switches (a change of the schematic
and of the drivers' drawing) or a driver whose DT and DB outputs switch together rather
than one after the other. The IDAC follower was not taken, because IDAC's dip is not
what sets the step.

### The dac bench's code slot

The glitch at a major carry decides how long the whole circuit's dac bench must hold a
code. With the drawn DAC of commit 9776257 in the whole circuit at ss_hot, and only the
slot changed (`signoff sim -j 1 signoff/lugmix.toml dac --corner ss_hot` on scratch copies
of main, the DAC and the comparator extracted):

| Slot a code | step_mv | carry_15_mv | carry_31_mv | carry_47_mv | step_min_mv | CPU (s) |
|---|---|---|---|---|---|---|
| 12 ns | 3.2729 | 2.8767 | 3.2729 | 2.6773 | 1.5256 | |
| 16 ns | 2.7123 | 2.5593 | 2.7123 | 2.4855 | 2.0369 | 495 |
| 20 ns | 2.4913 | 2.4336 | 2.4913 | 2.4114 | 2.2458 | 572 |
| 24 ns | stopped: timestep too small at 182 ns | | | | | |

The 12 ns figure is from the run on the DAC of commit 9776257 with only the DAC
extracted. With every block as a schematic (`--schematic`), the 20 ns slot reads 2.3986 mV
with every carry within 0.01 mV of the mean step of 2.3894 mV. On the drawn DAC the
31-32 carry still reads 0.13 mV above its mean step of 2.3646 mV at 20 ns, so the bench
still reads the largest step a little high. The bench now holds each code for 20 ns, which
keeps the dac_step row on the DAC's static steps within about 0.1 mV and costs about
twice the CPU of the 12 ns deck. The 24 ns deck stopped on a timestep too small where
the edges of d0 and d1 fall 7 ps apart, so a longer slot needs its own look at the edges.
Drivers that switch a bit's two gates together would remove the glitch itself and let the
slot come back to 12 ns.

## Comparator offset, second pass

In CI's trim runs the largest residuals each come from one wrong decision on an input of
0.2 to 0.7 mV, so the comparator's offset sets the residual's tail. In place it was sigma
0.490 mV at ss_cold and 0.538 mV at ss_hot, with means of -0.051 and -0.038 mV (commit
2490626, see "Comparator offset bench on the final design"). We aimed for sigma at most
0.4 mV and a mean within 0.15 mV at both corners.

### What set the offset

To find the devices behind it we used a scratch bench of the comparator alone, outside the
repository: 40 copies of cells/lugmix_comp.spice in one deck at ss_cold (1.62 V, -20 C),
each fed at 0.42 V through 180 ohm and 2 pF (the buffer's output resistance at ss_cold,
from an AC run of lugmix_buf), with the threshold of every copy found by eight halvings of
a +-3 mV bracket. The kit's mismatch term divides by sqrt(l w mult), and mult reaches no
other model parameter, so giving a device mult=1e12 switches its mismatch off and leaves
it electrically as it was. One group at a time kept its mismatch (seed 11, the same 40
draws in every run):

| Devices with mismatch | Offset sigma (mV) | Mean (mV) |
|---|---|---|
| all | 0.439 | -0.064 |
| input pair XM1, XM2 | 0.344 | -0.130 |
| latch XM3 to XM6 | 0.144 | 0.040 |
| reset switches XR1, XR2 on XP and XN | 0.277 | 0.023 |
| reset switches XR3, XR4 on OP and ON | 0.012 | -0.001 |
| tail, clock gate, buffers, SR latch | 0.012 | 0.000 |

The pair was expected. The reset switches on XP and XN were not. RST drove both the tail
and these switches, so for a moment as RST fell the pair's current flowed through the
closing switches, and the switches' mismatch decided how XP and XN started.

### What was changed

- The tail now has its own gate TG, which is RST delayed by two inverters (XGDP/XGDN and
  XGTP/XGTN), so the tail turns on only after the switches have opened. XR1 and XR2 then
  still gave 0.175 mV. The pair's channel charge pulls XP and XN a few hundred mV below
  VSS as the tail turns on, which turns XR1 and XR2 on backwards until the drains recover.
  At W = 8 um, L = 0.5 um (4 um2 against 0.6 um2) they give 0.053 mV. W = 4 um, L = 1 um
  gave 0.037 mV but resets XP and XN about three times more slowly, so we kept L = 0.5 um.
- The input pair doubled to W = 800 um, L = 1 um a side, and the tail switch XMT to
  W = 32 um with it, so that the drains still charge at the same rate.
- Every logic device is now one finger of at least 2 um (the NMOS were 0.5 and 1 um), which
  leaves room over each diffusion for a supply bus and a signal contact in the drawing.

On the scratch bench the final schematic gives sigma 0.317 mV and a mean of -0.056 mV over
the same 40 draws, and the slowest decision in the last halving (inputs within about
0.02 mV of each threshold) takes 8.2 ns.

### In place

`signoff sim signoff/mismatch/lugmix.toml comp_offset --corner ss_cold --samples 20 -j 1`
and the same at ss_hot, on commit a15135f (final sizes, schematic of the comparator):

| Corner | Before, 2490626: sigma / mean (mV) | Now, a15135f: sigma / mean (mV) | Decisions now (ns) |
|---|---|---|---|
| ss_cold | 0.490 / -0.051 | 0.446 / +0.023 | 5.6 to 9.4 |
| ss_hot | 0.538 / -0.038 | 0.549 / +0.003 | 3.9 to 4.4 |

The aim of sigma at most 0.4 mV is not met in place. Alone, the comparator went from
0.439 to 0.317 mV, but in place sigma barely moved, so something outside the comparator's
own devices now sets most of it. A likely cause, not checked, is the pair's kickback. As
CLK falls the pair draws its channel charge from BBP and BBN (a 45 mV common-mode step in
the comparator bench, twice what the 400 um2 pair drew), and the two followers' own
mismatch turns part of that step into a differential one just as the decision starts.
The next step is a run of the in-place bench with the buffer's mismatch off, or the
pair back at 400 um2 with the delayed tail and the longer reset switches kept, which
alone would give about 0.38 mV on the scratch bench. The worst settling_mv in place was
0.027 mV (ss_hot), so the larger input capacitance does not disturb the settled input.

### Input capacitance

The small-signal capacitance at 5 MHz into BBP, from an AC run of the comparator alone at
0.42 V with BBN 10 mV lower. Normal mode is TEST_EN low. In test mode the gate
capacitance moves every cycle between its value in reset (CLK high, which is the same as
normal mode, since the tail is off in both) and its value after a decision, when XP and XN
have risen to the tail and the pair's channels are fully formed.

| Corner | State | First cut (6b9845f) | Now, schematic | Now, extracted |
|---|---|---|---|---|
| ss_cold | normal mode, or reset | 0.63 pF | 1.25 pF | 1.38 pF |
| ss_cold | decided | 2.57 pF | 5.13 pF | 5.26 pF |
| tt | normal mode, or reset | 0.60 pF | 1.20 pF | 1.32 pF |
| tt | decided | 2.94 pF | 5.87 pF | 6.00 pF |

BBN is the mirror image in the schematic, and its extracted wiring is 3.8 fF lower than
BBP's. In normal mode the 1.3 pF sits beside the next stage's 2 pF behind about 180 ohm,
a pole near 270 MHz, far above the 5 MHz output. In test mode the pair pulls its channel
charge from BBP and BBN as CLK falls. In the comparator bench that moves both inputs up by
about 45 mV in common, and they settle again well before the next CLK fall.

## The comparator drawn

layout/lugmix_comp.tcl builds the cell from the kit's generators and writes
build/gds/lugmix_comp.gds in the same Magic run. From the bottom up it has:

- sixteen metal2 tracks for the logic, under two rows of one-finger logic devices (PMOS on
  the left, NMOS on the right), each strip and gate dropping to its track in metal3;
- the latch NMOS and the reset switches (DC1 R1 R3 M5 | M6 R4 R2 DC2) in a p-ring, with an
  n-well ring on VDD round it;
- the latch PMOS and the tail switch (DB1 M3 MT M4 DB2);
- the input pair, ABBA with a dummy at each end (DA1 M1A M2A M2B M1B DA2), 20 fingers of
  20 um a part.

Every analog row is mirror-symmetric about x = 0. A single-finger device is mirrored by
swapping the nets of its strips. XP, XN, OP and ON have their own segments on the left and
right halves at the same heights, and each pair rises in metal3 at mirrored positions
(XP and XN at +-26.6 um, in the gaps between the M1 and M2 parts, OP and ON at +-11.8 um).
CLK goes only into the clock gate in the logic rows. RST rises on the axis in metal3 to
the reset switches' gate line, and TG on the axis in metal4 to the tail's gate. The gate
centroids of XM1 and XM2 read back from the GDS (the core's part_centroids.part_gates)
are both at (0, 68.9) um, with 800 um2 of gate each.

The reset switches' drains (XP, XN) go below VSS as evaluation starts, so the row holding
them has its own p-ring on VSS and an n-well ring on VDD outside it, which takes up the
electrons that the forward-biased drains inject. In the extracted comparator bench
(`signoff sim signoff/lugmix_comp.toml comp_decision --corner ss_cold`) XP and XN reach
-270 mV at ss_cold (2 ns after the CLK fall, back above -50 mV after 3.1 ns), -458 mV at tt and -544 mV at ff_cold.

### Wiring asymmetry that the extraction found

The first drawing that passed LVS decided wrongly at +1 mV at every corner. With no
mismatch at all its threshold was over 1 mV. ON took 3.4 fF from RST and OP almost none,
because the ON track in the logic channel lay beside the RST track, and RST falling at the
start of evaluation pulled ON down. We measured the threshold of the extracted comparator
with mismatch off (the scratch bench above with one copy) after each fix:

| Change | Offset at ss_cold (mV) |
|---|---|
| OP and ON tracks between two VSS shields | 0.123 |
| output buffers moved to the end of the logic rows, VDD shields beside the OP/ON crossing | 0.381 |
| tail risers joined on the axis, XP and XN risers in the gaps between source strips | 0.205 |
| shields run over the whole length of the OP and ON tracks | 0.076 |

The second step balanced OP's and ON's coupling to TG (0.98 against 0.44 fF before), which
had been hiding part of the others. Two tail risers at +-1 um had run over the drains of
M2A and M2B only, and gave XN 0.4 fF more than XP to TAIL. The shields had first stopped
at the NMOS row, so over that row ON still lay two tracks from RST. On the final drawing
(f561458) the threshold with mismatch off is 0.076 mV at ss_cold and 0.158 mV at ss_hot.
What is left is mainly a load difference: XN carries 0.32 fF (0.24 %) more than XP, most
of it to VSS, and its source was not found.

### Extracted wiring capacitance

Totals of every capacitor on the net in build/extracted/lugmix_comp.spice (f561458). XP and
XN include 52.7 fF to TAIL and 48 fF to their own gate between the pair's 20 um strips.

| Net | Wiring (fF) |
|---|---|
| XP / XN | 133.8 / 134.1 |
| OP / ON | 41.3 / 41.6 |
| TAIL | 238.5 |
| CLK | 14.6 |
| RST / TG | 25.4 / 23.1 |
| BBP / BBN | 127.4 / 123.6 |
| DEC | 14.2 |

### Decision time

benches/comp_decision.sp runs the comparator alone at 0.42 V common mode, inputs through
180 ohm with 2 pF, CLK from 50 ohm with 100 ps edges, TEST_EN high and 10 fF on DEC. Three
cycles at -1, +1 and -1 mV make DEC change in the second and third. The row
comp_decision_time takes the slower of the two, from the CLK fall to DEC crossing VDD/2,
and a DEC of the wrong sign at the CLK rise prints 1000 ns. Its bound is 12.5 ns, half of
the 25 ns low phase, so that an input a few tens of times smaller still decides before the
controller reads DEC.

`signoff run signoff/lugmix_comp.toml -j 1` on commit 86523df ended SIGNOFF PASS (DRC
clean in Magic and KLayout, LVS matched, 9,761 um2). It ran with one job because the
ss_hot in-place run still held the other ngspice slot.

| Corner | comp_decision_time (ns) |
|---|---|
| tt | 3.41 |
| ss_cold | 8.22 |
| ff_cold | 2.40 |

### The extracted comparator in place

`signoff sim -j 1 signoff/mismatch/lugmix.toml comp_offset --corner ss_cold --samples 0`,
on a copy of main with the comparator of commit f561458 given its layout key, read an
offset of +0.117 mV on the nominal sample (bracket 0.078 mV), with a decision time of
9.24 ns. The earlier drawing, before the OP and ON shields, had read +1.289 mV on the same
bench, and the trim bench at tt then made a wrong decision on +1.50 mV. The 20-sample
runs of `make mismatch` on the extracted DAC and comparator have not been run yet.

## Every drawn block built by make layout

`make layout` now runs Magic on every `layout/lugmix_*.tcl` and writes `build/gds/CELL.gds`
with the script's log beside it (`build/gds/CELL.log`). Each GDS is deleted and rebuilt on
every call, because a planted layout fault edits a script and the fault's `build = "make
layout"` must see the edit. A script that stops on a Tcl error, or ends without writing
its GDS, fails the target and prints the end of its log. We checked both on a scratch
script (one that only quits, and one with an unknown command before `gds write`). Note
that Magic stops reading a script at its first Tcl error but still exits 0, so the test
for a non-empty GDS is what catches it.

`make layout-png` draws `doc/CELL_layout.png` for every drawn block with
`doc/plot_layout.py CELL`. The picture used to take its shape from KLayout's window, so
the core came out 1600 by 1600 pixels and a long block such as the DAC was drawn small in
a square. It now takes its shape from the cell's own extent plus 2 %, with the longer side
at 1600 pixels. The core's picture is now 1600 by 1385 and the early DAC script's
1600 by 366.

`.ci/run` now gives `doc/bench_cost.py` every `build/signoff/lugmix*/` folder, so the cost
table also lists the DAC's and the comparator's own configurations once they exist.

## The drawn DAC and comparator in the configurations

`signoff/lugmix.toml`, `signoff/mismatch/lugmix.toml` and
`signoff/crossings/lugmix_crossings.toml` now give lugmix_dac and lugmix_comp their
layout keys (`build/gds/lugmix_dac.gds`, `build/gds/lugmix_comp.gds`), so every
whole-circuit row simulates both blocks extracted. The crossings' trim bench already had
the 60 minutes of `signoff/lugmix.toml`. The keys need both layout scripts in the tree,
since `make layout` then builds every GDS that the configurations name.

We tried it on a scratch copy of this tree with the early scripts and schematics copied in
(the DAC's from commit 852ee5f and an early comparator script that was never committed). `make layout` built all three GDS, and `signoff extract` matched both blocks in
all three configurations, in 6 s for the DAC and 3 s for the comparator. The extracted
comparator keeps the schematic's internal nets (op, on, xp, xn, rst), so the trim and
offset benches still probe `x1.xcomp.op` and `x1.xcomp.on`.

`signoff sim signoff/lugmix.toml dac --corner tt` with only the DAC extracted missed
dac_step. The 31 to 32 carry read 4.10 mV against 2.16 mV on the schematic (limit 3 mV),
and every major carry read 2.9 to 3.5 mV. The LO-period means show why. At each major
carry the output dips far past its new level (at 32 from +1.7 mV to -14.7 mV) and is
still recovering at the end of the bench's 12 ns slot (at 32 it reads -2.09 mV and is
still moving by 0.2 mV a period). The schematic DAC settles inside the slot. The range
read +64.44 and -70.46 mV (at least 50 mV), and step_min_mv 0.254 mV. This is the DAC
script as it stood then. The slow recovery after a carry is taken up in "Settling of the
drawn DAC at a major carry" above.

The comparator's offset bench in the mismatch configuration also ran on the extracted
comparator (`signoff sim -j 1 signoff/mismatch/lugmix.toml comp_offset --corner ss_cold
--samples 0`). It read an offset of +1.289 mV on the nominal sample, bracketed to
0.078 mV, with a decision time of 8.50 ns, which agrees with the wrong decision in the trim
run at tt above. The crossings' trim bench ran on both extracted blocks too
(`signoff sim -j 1 signoff/crossings/lugmix_crossings.toml trim --corner ss_cold_rc_low
--samples 0`): code 32, 0.39383 mV before and after trim, settling_mv 0.0033165 and no
wrong decision, but decision_ns was 13.16 ns, against 5.5 ns for the schematic comparator
at ss_cold.

The DAC's feed bench (`dac_unit`, in the mismatch configuration) reads the DAC's device
currents by their schematic names. The extracted DAC renumbers its devices, so the bench
stops with "no such device or model name m.x1.xdac.xmsf...". It must be run with
`--schematic`, which the configuration now says beside the bench, and then it reads a
unit of 0.6789 uA at tt.

### The extracted blocks double the trim bench's cost

The early scripts also showed what extraction will cost CI. We ran the trim deck of commit
e8ee173 at ss_cold on the nominal sample with the DAC and the comparator schematic, and
with them extracted, one or both (`signoff sim -j 1 --out DIR CONFIG trim --corner ss_cold
--samples 0`, the one-block configurations being scratch copies of `signoff/lugmix.toml`
with one `[[cell]]` entry taken out). The runs went two at a time beside other
simulations, so the CPU seconds are rough, but ngspice's own split of its time agrees
with them.

| Blocks extracted | MOS instances | Equations | Time points | Device load time (s) | CPU (s) |
|---|---|---|---|---|---|
| core only | 377 | 2007 | 14620 | 63.8 | 91.7 |
| core and DAC | 557 | 2909 | 14699 | 141.9 | 204.1 |
| core and comparator | 498 | 2614 | 15159 | 121.3 | 171.9 |
| core, DAC and comparator | 674 | 3494 | 15159 | 137.4 | 195.5 |

The figures moved little (untrimmed and residual 0.49349 mV against 0.49424 mV, settling_mv
0.009725 mV against 0.0073639 mV, same code), but decision_ns rose from 5.55 to 7.74 ns with
the drawn comparator. The time points hardly change. The cost is in the device
evaluations, because the extracted DAC carries its ring of dummies and the drawn devices
come back finger by finger (the comparator's 37 schematic devices extract as 154, the
DAC's 146 as 322). Note that the three extracted runs did not share the same load, which
is why one block alone can read dearer than both. At about twice the CPU a sample, the
trim bench's 44 runs would cost CI roughly 170 reference units even with the shorter
steps, unless the drawn blocks extract with fewer devices.

### The later scripts

The same check ran once more on a fresh scratch copy of commit 381cf0d with the DAC's files
of commit a86374a and the comparator's of commit f561458 (layout script and schematic of
each). `make layout` built the three GDS and both blocks matched. At tt
(`signoff sim -j 1 signoff/lugmix.toml trim --corner tt --samples 0`) the search ended on
code 32 with no wrong decision: 0.42982 mV before and after trim, settling_mv 0.0025167 mV,
decision_ns 3.74 ns, 14151 time points. The dac bench at tt (`signoff sim -j 1
signoff/lugmix.toml dac --corner tt`, both blocks extracted) still missed dac_step at
3.2654 mV on the 31 to 32 carry, with the other major carries at 2.49 to 2.99 mV,
step_min_mv 1.064 mV and the range +65.28 and -69.56 mV.

## Wrong decisions in the trim search

The trim bench now counts, in every sample, the search steps whose DEC disagrees in sign
with the settled comparator input of that step (DEC high means the input is positive).
It prints the count as `wrong_decisions` and, when there is one, the largest such input
as `wrong_input_mv`. The settled input is the one the bench already fits for
`settling_mv`, so nothing new is simulated. No row reads either figure, and no other
figure changed (the runs below print the same digits as before). An input of exactly zero
has no right answer and is never counted.

The early comparator script already shows what the count is for. With the extracted DAC
and comparator at tt (`signoff sim -j 1 signoff/lugmix.toml trim --corner tt --samples 0`
on a scratch copy of this tree with the DAC script of commit 852ee5f and the comparator
script before its OP and ON shields), the search read DEC low at code 33 on an input of
+1.50 mV and ended on 33, so the residual was 2.57 mV where 32 gives about -0.64 mV.

| Step | Code | Settled input (mV) | DEC |
|---|---|---|---|
| 1 | 32 | -0.641 | low |
| 2 | 48 | 33.62 | high |
| 3 | 40 | 16.49 | high |
| 4 | 36 | 7.93 | high |
| 5 | 34 | 3.64 | high |
| 6 | 33 | 1.501 | low (wrong) |

That is a nominal sample, without mismatch, so the drawn comparator had an offset of more
than 1.5 mV of its own at that point.

## Trim steps end once the latch has decided

Each search step ran to 50.2 ns, just past the CLK rise at 50 ns where DEC is read, though
the latch decides 1.6 to 6 ns after CLK falls at 30 ns. Nothing after the decision is
measured except DEC itself and the latch split that gives `decision_ns`. A step now
pauses at the first time point where OP or ON passes 0.8 VDD (`stop when
v(x1.xcomp.op) > ...`, and the same for ON), and ends 1 ns later (`stop when time = T` and
`resume`). DEC is read there. DEC settled within 0.08 ns of the 0.8 VDD crossing at ss_cold
and ss_hot, and the latch split passed half the supply before it. A step whose latch
never decides still runs to 50.2 ns and is read at the CLK rise, as before. Two things
about ngspice made it work: `delete all` also drops the saved vectors, so the deck saves
them again before each step, and a new `tran` after a paused one starts from its own
operating point (checked on an RC deck first).

Everything before the CLK fall is simulated on the same time grid as before, so the
settled inputs, the settling figure and the search step cannot move, and they did not.
The bench now fails if a step ends before the CLK fall, or ends early with the latch
undecided.

We ran the deck of commit 60ecace (before) and of commit e8ee173 (after) side by side,
each from its own copy of the tree, with `time signoff sim signoff/lugmix.toml trim
--corner C --samples 0` and then `--samples 3` at ss_hot. Every figure came out the same
to all six printed digits:

| Run | untrimmed_mv | residual_mv | final_code | search_step_mv | settling_mv | decision_ns | wrong_decisions |
|---|---|---|---|---|---|---|---|
| ss_cold | 0.494238 | 0.494238 | 32 | 2.24427 | 0.00736392 | 5.54601 | 0 |
| ss_hot | 0.538907 | 0.538907 | 32 | 2.36545 | 0.00945864 | 3.34577 | 0 |
| ff_cold | 0.3281 | 0.3281 | 32 | 1.8839 | 0.00040637 | 1.6231 | 0 |
| ss_hot sample 1 | 1.45859 | -0.947041 | 31 | 2.26036 | 0.0306488 | 3.4458 | 0 |
| ss_hot sample 2 | -1.74802 | 0.544361 | 33 | 2.28558 | 0.0278422 | 3.58577 | 0 |
| ss_hot sample 3 | -6.61811 | 0.308909 | 35 | 2.34986 | 0.0108059 | 3.36579 | 0 |

The time points and Newton iterations are ngspice's own counts (`rusage all`, now at the
end of the deck). The CPU seconds are user plus system of the whole `signoff sim`, under
the load of two or three other simulations on the machine, so only the ratio within a
pair means anything.

| Run | Time points, before / after | Iterations, before / after | CPU (s), before / after |
|---|---|---|---|
| ss_cold | 18808 / 14620 | 62072 / 48359 | 127.7 / 98.8 |
| ss_hot | 18808 / 14029 | 62029 / 46372 | 121.5 / 91.1 |
| ff_cold | 18808 / 13543 | 63885 / 46349 | 129.0 / 93.6 |
| ss_hot samples 1, 2, 3 | 18808 each / 14081, 14115, 14055 | about 62200 / about 46800 | see below |

The `--samples 3` pair also ran the nominal sample, and `signoff sim` ran the four runs of
each side at once, so eight trim runs shared the machine with the other simulations.
Those took 647.7 s before and 521.7 s after (ngspice's analysis time per run 187 to 195 s
against 152 to 160 s). A sample now takes 22 to 28 % fewer time points, and 23 to 27 % less
CPU in the nominal pairs. On CI's 44 trim runs that is roughly 25 to 30 of the trim bench's 111 reference
units, which we have not yet seen in a CI run.

### A shorter normal-mode window, tried and dropped

The untrimmed and residual runs each last 36 ns and average the last 24 LO periods. Ending
them at 28 ns would save another 16 ns a sample (about 5 %). We read what that deck would
give from the raw files of the runs above, by moving the averaging window's end:

| Run | 36 ns | 30 ns | 28 ns |
|---|---|---|---|
| ss_cold untrimmed and residual | 0.49424 | 0.49347 | 0.49295 |
| ss_hot untrimmed and residual | 0.53891 | 0.53816 | 0.53746 |
| ff_cold untrimmed and residual | 0.32810 | 0.32813 | 0.32820 |
| ss_hot sample 1 untrimmed | 1.45859 | 1.50642 | 1.54863 |
| ss_hot sample 1 residual | -0.94704 | -0.89809 | -0.85478 |
| ss_hot sample 2 residual | 0.54436 | 0.55688 | 0.57042 |

On the nominal samples the move is at most 0.0015 mV, but sample 1 moves by 0.09 mV,
three quarters of the 0.12 mV allowed, and is still moving by 0.05 mV between 30 and
36 ns. Some samples settle more slowly after the LO starts, so the window stays at 36 ns.
No deck with the shorter window was simulated.

### What is left

What remains of a sample is about 72 ns of normal-mode runs and six steps of about 36 ns,
30 ns of which hold the settling figure in place. Any further cut moves `settling_mv` or
the offsets, as the one-transient attempt showed, so it has to start from a different
settled value rather than from a shorter run.

## CI cost with the drawn DAC and comparator

Both drawn blocks come back from extraction with more devices than their schematics,
because Magic extracts a multi-finger transistor finger by finger and every dummy is a
transistor. The comparator goes from 37 devices to 154 and the DAC from 146 to 322, so the
whole circuit has 674 MOS instances against 377. A nominal trim sample at ss_cold
(`signoff sim signoff/lugmix.toml trim --corner ss_cold --samples 0`) took 195.5 s of CPU
with both blocks extracted against 91.7 s with both as schematics, with 137 s against 64 s
of it in device evaluation. The system bench at tt took 731 s of CPU against about 412 s
a corner in the CI run of a6b91f6, and the dac bench at tt 239 s against about 183 s.

| Bench, one run | Schematic DAC and comparator | Both extracted |
|---|---|---|
| trim, ss_cold, nominal sample | 91.7 s | 195.5 s |
| system, tt | about 412 s (CI of a6b91f6, four at once) | 731 s (two to four at once) |
| dac, tt (DAC extracted alone) | about 183 s (CI of a6b91f6) | 239 s |

ngspice's device bypass (`.options bypass=1`) was tried on the dac bench at tt with the
DAC extracted. It saved 11 % of the CPU, but carry_15_mv moved from 2.9448 to 2.3078 mV
and the offset at code 32 from 1.4393 to 1.3152 mV, far more than the 2 % rule allows,
so it was dropped.

Fewer and wider fingers in the comparator's input pair and latch, and in the DAC's
steering switches, would bring back most of the difference. The steering switches are
made of W = 0.5 um fingers only so that every bit's sinks see the same drain voltage, and
with L = 12 um sinks a few tens of mV between bits change a unit by about 0.03 %. That
change is not made yet.

### The clean-clone CI with the drawn blocks

`.ci/run` on a clean clone of commit f634ea4 (empty HOME, 8 cores, six simulations at once)
ended with exit 0, and all four configurations ended SIGNOFF PASS. It took 3362 s of
wall time and 19,070 CPU seconds, which over the reference's 54.9 s is 347.3 reference
units. The run of a6b91f6, with the DAC and comparator as schematics and four simulations
at once, was 207.4 units.

| Bench | a6b91f6 (units) | f634ea4 (units) |
|---|---|---|
| trim (44 runs) | 110.9 | 160.2 |
| system | 27.0 | 53.4 |
| dac | 12.0 | 41.4 |
| search | 20.8 | 32.4 |
| model | 17.5 | 26.6 |
| compression | 5.2 | 10.7 |
| all | 207.4 | 347.3 |

The trim bench's shorter steps saved about a quarter of its time points, and the
extracted blocks then more than doubled the CPU of each of its runs. Part of every
figure is the move from four to six simulations at once, which costs each simulation more
CPU on these machines. The dac bench also holds each code 20 ns in place of 12 ns.

### Wrong decisions in CI's trim runs

In the same run the trim bench counted one wrong decision in each of four of the 40
mismatch samples, and none in the nominal samples:

| Sample | Misjudged input (mV) | Final code | Residual (mV) |
|---|---|---|---|
| ss_cold sample 3 | 0.352 | 34 | -1.484 |
| ss_cold sample 15 | 0.467 | 32 | 1.612 |
| ss_hot sample 6 | 0.121 | 28 | -1.316 |
| ss_hot sample 20 | 0.196 | 35 | -1.371 |

The largest residual is 1.61 mV (ss_cold sample 15), against 1.90 mV in the run of
a6b91f6, just over the aim of 1.6 mV. The trim run on a second seed has not been made.

### make main with the drawn blocks

`make main` ran again from a fresh clone of commit 0e0e287 with HOME set to a new empty
folder. It took 733 s of wall time and 12.2 CPU-minutes, and printed gain_db 8.2358, code
20 and writeback_offset_mv 0.7723 at tt, with the DAC and comparator extracted. With HOME
unset altogether, Magic stopped with a segmentation fault while drawing the first block,
so the command needs HOME to name a folder, even an empty one. `.ci/run` makes one when
HOME is empty.
