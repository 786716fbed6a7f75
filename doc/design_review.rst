Design review findings
======================

The first-cut plan was reviewed against the specification and the locked limits by
working concrete cases through it by hand. Each finding below has its failing case,
its severity, what was done about it, and the run or test that covers it. The runs
named here are recorded with their figures in ``doc/design_notes.md``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The DAC measured with the LO held still reads a loaded output (all four quad
       devices on), about 0.8 mV a step and 24 mV of range at tt.
     - blocker
     - The dac bench steps the codes with the LO running and averages each code over
       whole LO periods.
     - dac_step, dac_range_top and dac_range_bottom at every corner; the recorded
       step comparison against a trim transient.
   * - R2
     - At ss_cold and 1.62 V the load nodes swing 0.67 to 0.70 V peak-to-peak at
       -12 dBm against a 0.55 V window, and a VSS-tied follower loses 1.85 dB to body
       effect.
     - blocker
     - Follower body tied to its source, core gain near 8.5 dB, LO common mode set
       for a quad source near 0.49 V, VCMREF at the window centre (1.15 V).
     - compression at every corner; the recorded ss_cold run of gain and compression
       with the output extremes and the V_DS - V_DSAT margins.
   * - R3
     - The PMOS loads' output resistance was left out of R_L, so the chain reached
       only about 5.9 dB at ss.
     - major
     - R_L is budgeted as the sense resistance in parallel with the load and quad
       output resistance, with load L of at least 1 um.
     - conv_gain and main at ss_cold and ss_hot.
   * - R4
     - The capacitance on the Gm sources bypasses R_S at 2.455 GHz, so G_m there is
       1.2 to 3 dB above the DC slope, and a model built on the DC value reads low.
     - major
     - G_m is taken at 2.455 GHz with the real tail for the gain budget and the model.
     - model_gain at every corner, with the model bench printing gm_dc_ms and gm_rf_ms
       side by side.
   * - R5
     - With both synchroniser flops on the rising edge, TEST_EN just after an edge
       gives DONE at 8.01 cycles, and a late catch gives 9.
     - major
     - The raw TEST_EN selects CODE and enables the comparator, CODE is held at
       100000 in reset, and the first synchroniser flop takes the falling edge.
     - search_cycles with TEST_EN 0.2 ns after a falling edge, the worst phase, at every
       corner, and the logic bench's sweep of TEST_EN phases.
   * - R6
     - A 1 sigma MSB error of 0.3u at the 31 to 32 carry makes a 3.4 mV step at
       ss_hot and a 6.2 mV residual.
     - major
     - The MSB is matched to the rest of the array to sigma 0.1u or better, and the
       comparator offset to sigma 0.8 mV or better.
     - residual_offset over the Monte Carlo runs; the recorded 20-sample dac run with
       its carry steps.
   * - R7
     - A reset made synchronous through the synchroniser never acts while CLK is idle,
       so the search can start from unknown states and raise DONE at once.
     - minor
     - TEST_EN low resets every flop asynchronously, the synchroniser included, and
       the release passes through the synchroniser.
     - The system and search benches start the controller from power-up, and the
       Icarus reset test (logic_reset) holds CLK still through power-up.
   * - R8
     - A TRIM bus wired in reverse, or a mux that passes CODE instead of TRIM, leaves
       the system gain unchanged, so the main rows still pass.
     - minor
     - The system bench writes the searched code back on TRIM and prints no gain
       unless the offset after write-back, with TEST_EN low, is within the
       residual_offset limit and the written code equals the searched one.
     - main_tt and main, the logic bench (logic_bench), and the reversed-TRIM logic
       fault, which the logic bench catches.
   * - R9
     - The locked rows would judge the schematic core, conv_gain included.
     - minor
     - Once the core is drawn it gets its layout key, so every row simulates the
       extracted core.
     - Every row of signoff/lugmix.toml simulates the extracted core, and
       signoff/lugmix_core.toml holds its DRC, LVS and core_gain.
   * - R10
     - The PMOS loads alone give a DSB noise figure near 17.5 dB.
     - minor
     - None fits the headroom of R2. The stretch row is printed as unmet.
     - noise_figure (stretch), an estimate from .noise.

Second review
-------------

A second reading of the plan and the specification found one more case.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - With +25 mV injected at tt the search ends near code 20. If TRIM were wired in
       reverse bit order, the written-back code would act as about code 10 and leave
       some -21 mV, while the gain stays near 8 dB. The offset was only printed, so
       main_tt and main would still pass.
     - major
     - The system bench prints no gain unless the offset after write-back, with
       TEST_EN low, is within the residual_offset limit and the code on TRIM equals the
       searched code. The same offset is judged at every corner by the project's own
       row writeback_offset.
     - main_tt, main and writeback_offset, with tests of the gating in
       tests/test_trim_benches.py, and the reversed-TRIM logic fault, caught by
       logic_bench.

Review of the first cut
-----------------------

The landed first cut was read as netlists and waveforms and run again, with a few extra
runs on its benches. The runs named here are recorded in ``doc/design_notes.md``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - The search ends on the largest code below the threshold, so the residual runs
       from about -1 step to 0 (-2.39 to +0.67 mV over CI's 40 samples, down to
       -4.19 mV with another seed).
     - major
     - One more DAC unit sinks from OUTP while TEST_EN is high, half a step, so the
       search ends on the nearest code. The normal-mode correction is unchanged.
     - residual_offset and search_code; the recorded trim runs with CI's seed and with
       seed 4242.
   * - F2
     - The comparator's offset was never measured in place at ss_cold, where three
       decisions of 20 samples went the wrong way on inputs of -0.6 to -1.9 mV.
     - major
     - Measured in place by bisection (``make comp-offset``). The mean missed at
       ss_cold (+0.21 mV), so the latch devices are four times wider.
     - residual_offset; the recorded comp_offset runs at ss_cold and ss_hot.
   * - F3
     - The trim bench decided 14 ns after its operating point, while its input still
       moved by 0.3 to 0.7 mV.
     - major
     - CLK falls at 30 ns, and the bench prints the worst distance of the input at the
       fall from its settled value.
     - trim_settling (the project's row, at most 0.1 mV) at every corner.
   * - F4
     - The DAC range had 5.6 % margin at ff_cold and was never run under mismatch,
       where one sample reached 46.5 mV.
     - major
     - The unit is centred at 0.55 uA (a 7.25-unit reference).
     - dac_step, dac_range_top and dac_range_bottom; the recorded ``make dac-mismatch``
       runs at ff_cold and ss_hot.
   * - F5
     - ``make main`` and ``make test`` failed without numpy and scipy.
     - minor
     - Both commands install the Python packages they import.
     - The recorded ``make main`` in a clean clone with an empty HOME, and CI.
   * - F6
     - Start-up was shown only inside the system bench.
     - minor
     - A start-up bench from 0 V with the real loads. It found the RF and LO feeds too
       weak (929 ns at ss_cold), so they now carry 50 uA.
     - startup_time, startup_drift, startup_outcm and startup_bbcm at every corner,
       and the planted CMFB fault that startup_outcm catches.

Review of the signed-off design
-------------------------------

The signed-off design was read again as netlists, GDS and CI waveforms, with a few added
runs. Nothing found breaks a locked row. The runs named here are recorded in
``doc/design_notes.md``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - G1
     - ``make main`` on a fresh clone stopped before any simulation: the system bench
       simulates the extracted core, and the target built no GDS.
     - minor
     - ``make main`` depends on ``make layout``, so the core is drawn first.
     - ``make main`` from a fresh clone with an empty HOME (428 s, commit 5fbddb6), and
       ``make test`` by ``.ci/run`` on a clean clone with an empty HOME.
   * - G2
     - One injection current served every corner, so the search bench's +-40 mV became
       +34.6/-32.7 mV at ff_cold and +45.1/-42.9 mV at ss_hot.
     - minor
     - ``benches/search.py`` sizes the injection at each corner from short runs at code
       32 in normal mode, measures the sized offsets again, and then runs the search
       deck. The injected offsets are printed beside the cycles and the codes.
     - search_injection (at most 0.5 mV from +-40 mV), search_cycles and search_code at
       every corner in CI.
   * - G3
     - The PMOS loads were drawn A B B A A C D B B A A B, which left the two fixed loads'
       centroids 5.14 um apart, so a gradient that changes after trim is not cancelled.
     - minor
     - The order is A B B B A C D A A A B B, with the two outermost parts 2.56 um further
       out, which puts both centroids on the row's centre.
     - ``tests/test_part_centroids.py``, which reads the gate centroids back from the
       built GDS with ``layout/part_centroids.py`` and fails above 1 um (0.000 um on the
       built core); drc, lvs and core_gain in ``signoff run signoff/lugmix_core.toml`` on
       the redrawn core.
   * - G4
     - The DAC unit was 0.67 uA (IDAC 4.86 uA at tt), not the 0.55 uA of the notes,
       because XMPI (W = 4 um) and the diode XMPD (W = 50 um) fall in different width
       bins of the models. The mirror ratio moved by 8 % over the corners.
     - major
     - XMPD is two repeated 25 um fingers and XMPI a third copy, so IDAC follows XMPD's
       current within 1.5 % over tt, ss_cold and ff_cold. The reference is 36.5 units,
       and the unit measures 0.679 uA at tt (0.653 uA at ss_cold, 0.689 uA at ff_cold).
     - The dac_unit operating point at tt, ss_cold and ff_cold; dac_step,
       dac_range_top and dac_range_bottom at tt; the recorded ``make dac-mismatch`` run.
   * - G5
     - CI cost about 207 CPU-minutes, so two cores would need over 100 minutes before
       any further step.
     - major
     - By count, with every condition, corner, sample and figure kept. The trim, search,
       system, start-up, supply and dac benches run on a 20 ps maximum step, each
       compared with 10 ps at one corner. The RF gain benches fit from 50 ns and end at
       250 ns. The trim bench changes code by alter without a reset, the search and
       system timelines lost their idle time, and the CMFB fault is caught on the cmfb
       bench instead of a start-up run at each corner.
     - ``.ci/run`` prints its CPU and wall time, and ``doc/bench_cost.py`` sums each
       bench's time from the run folders (table in ``doc/design_notes.md``).
   * - G6
     - The followers XMFP and XMFN have their body on their source, which on SKY130
       needs an isolated p-well in deep n-well, with its diode and about 30 to 50 fF a
       side, and no project file said so.
     - minor
     - The buffer cell and the datasheet say so. The wells will be drawn and extracted
       with the buffer.
     - Nothing yet. The buffer's LVS and its extracted rows will cover it once it is
       drawn.

Review of the plan for steps 4 to 7
-----------------------------------

The plan's section on the drawn blocks, the two modes, the noise estimate and the CI budget
was read against the cells as built. The rows below are the ones that the present design
already answers. The others will be added with the steps they belong to.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - P5
     - The plan's CI budget of 180 CPU-minutes was set before the signed-off design's run
       was measured at about 207, and steps 4 to 7 add 70 to 80 more.
     - major
     - The budget covers every step, and the present benches come down first (G5).
     - The CPU time that ``.ci/run`` prints with every landing.


Review of the CI-cost landing
-----------------------------

The CI-cost landing was run again on a clean clone and its changed benches were read. The
finding below concerns the way the budget was stated. H2 (the start-up at ss_hot) belongs
to the power-down mode and will be added with it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - H1
     - CI's budget was given in CPU-minutes of one machine. The same CI cost 397
       CPU-minutes on one machine and 104.8 on another, so the budget was missed on
       one and met on the other by the same design, and two cores of the slower
       machine would take over three hours.
     - major
     - CI's cost is counted in units of a fixed reference simulation
       (``.ci/cost_reference.sp``, a 101-stage ring oscillator on the kit's tt models,
       400 ns on a 20 ps step), which ``.ci/run`` runs alone before the tests. The
       budget is 100 units, and the benches were cut by count towards it.
     - The units that ``.ci/run`` prints (the clean-clone CI of commit a6b91f6: 207.4
       units, over the budget of 100, which stands in ``signoff/pending``), and the
       per-bench units of ``doc/bench_cost.py`` in ``doc/design_notes.md`` ("CI cost in
       reference units").


Review of the datasheet
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - Min and Max spanned four corners, none fast and hot, where the crossings give
       lower gain and higher baseband common mode.
     - minor
     - The datasheet gives that crossing; the README points there.
     - The crossings run the datasheet names.
