Design review
=============

1. Scope
--------

Before design work, reviewers who had no part in the design worked concrete cases through it, each
hunting one kind of failure (R1 ordinary operation, R2 limits and mode changes, R3 budgets); a
fourth round (R4) took the changes made after the first landing. Second simulations of the first
landing and a read-only reading of its code found the faults of issues 7 and 8, those of the second
landing the faults R5 and R6, and this project's own runs found more (F1 onwards). Each finding below gives its failing case, its severity, the fix
or the reason for none, and the test or run that covers it. Tests are named by file and test name; a
run names its command.

2. Findings
-----------

The table lists every finding in the order of its source.

.. list-table::
   :header-rows: 1
   :widths: 8 34 6 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1.1
     - CI cannot finish in time (as R3.1).
     - high
     - As R3.1.
     - As R3.1.
   * - R1.2, R2.3
     - Plain and extracted Liberty were written to one file, so the 25% plain gate could pass on
       extracted numbers.
     - high
     - ``build/lib/FLAVOUR/CORNER/CELL.lib``, library ``pils_FLAVOUR_CELL_CORNER``, netlist sha256 in
       the header comment.
     - tests/sim/arc.test arc-5.1; signoff's arcs items at tt_025C_1v80 in both configurations (CI
       stages signoff and plain).
   * - R1.3
     - tap_2 A to X fall, 5 fF, tt/25 °C: 388 ps at VDDL 1.2 V, 2.26 ns at 0.95 V; equation 5 allows
       about 2.3x, the delay grows 5.8x.
     - high
     - The latch stage uses IS·IC(VDDL)/kfit − m·Ip(VPWR), with m fitted within [0, 1] (R5.3).
       The ss/−40 °C fall still misses (8.20%, ``pils fit --check`` at fdf493b, reports/ekv-fit.md)
       and is left out and listed; the other five arcs and corners pass.
     - ``pils fit --check`` in CI (reports/ekv-fit.md, both forms side by side);
       fit/test_ekv.py; tests/sim/arc.test arc-1.1.
   * - R1.4
     - The STA netlist's VDDL-side driver has no Liberty.
     - medium
     - A_L is a primary input; sta/two_domain.sdc gives it set_input_transition 0.1 ns, the 20 to 80%
       time of path.sp's ramp at the VPWRIN swing.
     - tests/sim/sta.test sta-sim-2.1 (within 1% of a converged deck at VPWRIN 1.1 V; A_L ramped to
       VPWR fails it), sta-sim-1.1; ``pils sta --check`` in CI.
   * - R1.5
     - Every per-rail leakage at 25 °C is under the 10 pA floor, so a swapped rail passes.
     - high
     - Second method at 125 °C: each rail against the sum of its devices' terminal currents.
     - tests/sim/leakage.test leakage-sim-2.1 (the second method at ss/125 °C, worst 0.00071% over 42 comparisons) and leakage-sim-2.2 (a patch that swaps the VPWR and VPWRIN reads fails it); ``pils leakage --check`` in CI.
   * - R2.1
     - Shifter with VPWRIN = 0 V: ``.op`` can settle on the latch's symmetric point.
     - high
     - Two held states reached by a transient, end values as ``.nodeset``; the rule that judges them
       is R5.1's and R6.1's.
     - tests/sim/leakage.test leakage-sim-1.1 (both held states stand at ss/125 °C and differ on VPWR, 92.0 and 79.0 pA), leakage-sim-1.2 (without ``.nodeset`` both land at 1.442 V and fail); tests/unit/leakage.test leakage-4.2, 4.3.
   * - R2.2
     - The fit's gate chose its own VDDL range.
     - high
     - fit_range in spec/limits.tcl, fixed before any fit and passed to fit/ekv.py.
     - fit/test_ekv.py (an arc that stops switching inside the range fails; a sweep that leaves out
       the bottom of the range fails; a model published over a narrowed range is refused); the gate
       in CI.
   * - R2.4
     - Points past the VDDL cliff were deck errors; the stop time decided where the cliff was.
     - high
     - Each point prints switched and its final level, a delay only when switched; window = ramp +
       1.5 × delay_limit; the floor by bisection inside a checked bracket.
     - tests/sim/arc.test arc-1.1, 1.2, 1.3, 6.1 (just past and just before the window);
       tests/unit/measure.test; tests/unit/shifter.test shifter-1.2; tests/sim/shifter.test
       shifter-4.1; tests/unit/ekv.test.
   * - R2.5
     - CI from a clean clone on 2 cores (as R3.1).
     - high
     - As R3.1.
     - As R3.1.
   * - R2.6
     - Product corners had no header of their own; _ccsnoise names; the cache key left out included
       model files and .spiceinit.
     - medium
     - Checked tt_025C_1v80 header; names parse with an optional _ccsnoise; every included model
       file and .spiceinit in the key.
     - tests/unit/kit.test kit-2.x, 3.x, 5.x; tests/unit/run.test run-1.1 to 1.7, 2.1.
   * - R3.1
     - CI overruns: about 30,000 transients from an empty cache.
     - high
     - Committed grids, shared sessions (F3), one cell at one corner per fault build, stage times
       and transient counts printed by .ci/run.
     - Run: .ci/run on a clean clone of commit 0f73505 with an empty HOME under ``taskset -c 0,1``:
       757 s, 11 stages passed (test 303 s, models 50 s, signoff 75 s, fit 118 s, leakage 62 s,
       audit 116 s).
   * - R3.2
     - Refinement re-simulated whole tables; a separate energy deck doubled them.
     - medium
     - ``pils refine`` is a developer step; energy and input charge come from the arc's own
       transient.
     - tests/sim/arc.test arc-4.1; lib/pils/models.tcl checks transients = grid × side states.
   * - R3.3
     - Faults re-characterised the shifter at every corner.
     - medium
     - Each fault's build remakes one cell at one corner.
     - signoff's faults check in CI.
   * - R3.4
     - ``reset`` in the loop costs 0.15 s a point.
     - medium
     - ``alter`` for sources, loads and rails; ``option temp`` for temperature (equal to a fresh
       session).
     - tests/unit/deck.test deck-1.4; tests/unit/shifter.test shifter-3.1; tests/sim/arc.test
       arc-2.1; tests/sim/ekv.test; ``make bench`` (reports/bench.md).
   * - R3.5
     - Session memory grew with the number of transients.
     - medium
     - ``save`` of measured nodes only, ``destroy all`` a point, no rawfile.
     - tests/sim/arc.test arc-4.1; .ci/run stage rss against session_rss_limit (spec/limits.tcl).
   * - R4.1
     - Folding bias-pin leakage into a power pin makes inputiso1p_1's VPWR figure 15 times its
       measurement.
     - high
     - leakage_power per pg_pin as measured; what OpenSTA counts is stated in the README.
     - tests/sim/sta_leakage.test (OpenSTA's leakage of each written cell and state equals the sum of its primary_power groups within 1%); README, section 5.
   * - R4.2
     - "Any row under arcs fails CI" leaves a legitimate miss nowhere to stand.
     - medium
     - ``pils pending``: reference rows, whole-arcs rows and rows that could cover a delay or slew
       item fail; capacitance, leakage, energy, constraint, present and omitted: rows stand.
     - tests/unit/pending.test pending-1.1 to 1.6, 2.x, 3.1.
   * - R4.3
     - Internal energy depended on the window (4.44, 4.96, 5.02 fJ at 6.02, 7.52, 20 ns).
     - high
     - Subtract C·V_rail·(v_end − v_start) with the measured levels and each rail's DC current of
       the state after the edge.
     - tests/sim/arc.test arc-3.1 (hand calculation), arc-3.2 (two windows within 1%);
       tests/unit/table.test table-4.x.
   * - R4.4
     - The leakage check's sessions were not in the budget.
     - medium
     - One check session per cell, corner and temperature, every state in it.
     - CI stage leakage prints its sessions and wall time: 13 sessions, 48 transients, 62 s on 2 cores
       (.ci/run on a clean clone of commit 0f73505).
   * - R4.5
     - tcllib's sha256 of a Tcl string and sha256sum of the file differ for "* 25 °C".
     - medium
     - One route: coreutils sha256sum over the bytes written, checked present by .ci/run.
     - tests/unit/run.test run-1.5 (two processes), run-1.6 (UTF-8 bytes), run-1.7.
   * - R5.1
     - tap_2 extracted, tt/25 °C, VPWRIN off, X held at 0: X 2.1 nV, the latch node set low at
       0.369 V, VPWR 1611 pA, refused by "latch nodes 0.9 × VPWR apart"; every held state at tt and
       at ss −40 and 25 °C was reported not reached.
     - high
     - A held state stands when X is within settle_share of its rail and the node set high stays above
       the node set low by settle_share of VPWR at each gmin, and the time-domain test of R6.1 holds.
       The low node and the current of the stage it drives are reported. 36 of 40 held states stand
       (1613 pA at that point); the four at −40 °C stand on signoff/pending with their figures.
     - tests/sim/leakage.test leakage-sim-1.3, 1.5; tests/unit/leakage.test leakage-4.2, 4.3, 4.7,
       4.11.
   * - R5.2
     - ss/−40 °C, nfet_01v8, VGS = 0, VDS = 0.1 V: the drain gives 9.8e-15 A, the source 3.5e-18 A.
       Fitted as channel current the drain current gave the ss/−40 °C fit 77% error alone, μ·Cox
       0.0108 A/V² with kfit 38, and pfet_01v8_hvt kfit 420.
     - high
     - decks/device_iv.sp reads the channel current at the source with the body on its own source;
       the body current is reported beside the fit and not fitted. The off device's gate sits on its
       source node, since with the gate on ground an ``.op`` read the source current as exactly 0.
     - tests/sim/ekv.test ekv-sim-2.2 (against tests/cases/ekv_source_current.sp within 1%, and more
       than 100 times under the drain current); tests/unit/ekv.test ekv-2.1, 2.3, 3.5.
   * - R5.3
     - m fixed at 1: tap_2 fall at tt/25 °C missed (8.20% at 1.05 V, 5 fF) and neither ss/125 °C edge
       could be fitted.
     - high
     - m fitted within [0, 1] per arc, edge and corner and published, with m = 0 and m = 1 beside it;
       the unseen-point gate is unchanged and refuses a published m outside [0, 1]. Five of six arcs
       and corners pass; ss/−40 °C fall misses with every m in [0, 1] (its fitted pull-down current
       is at least 4.41 times the pull-up's) and stands on signoff/pending with its error.
     - fit/test_ekv.py (an arc whose best m lies above 1 is fitted at the bound with its error; no m
       outside [0, 1] in the model; the check refuses one); ``pils fit --check`` in CI
       (reports/ekv-fit.md, section 2).
   * - R5.4
     - tt/25 °C, VDDL 1.000 V, 5 fF, A to X cell_fall: 1.69474 ns with a 38 ps step cap (window/800)
       against 1.69851 ns converged (−0.22%); −0.41% at ss/125 °C, 0.95 V.
     - medium
     - The sweep's largest step is 1/32 of the input ramp (5.21 ps at 0.1 ns); a delay shorter than
       the ramp fails the run, since the cap rests on it. The arc deck was measured against converged
       runs at 9 points of tap_2 at three corners (delays within 0.14%, slews within 0.47%, set by
       reltol, not by the step) and is unchanged.
     - tests/sim/ekv.test ekv-sim-1.2 (0.047% against tests/cases/ekv_sweep_converged.sp; the old cap
       reads 0.223% short and fails); tests/unit/ekv.test ekv-7.1, 7.2.
   * - R5.5
     - inputiso1p_1, tt/−40 °C: every VNB figure and 86 to 100% of each VPWR figure at gmin 1e-15 S
       is gmin current.
     - medium
     - Three solves per state at 1e-15, 1e-16 and 1e-17 S in the same session (loop, check and the
       arc deck's DC states); extrapolated to gmin = 0 where collinear within 5%, else the last where
       the last two agree within 5%, else no value. Each value's gmin share is reported and the
       Liberty takes the extrapolated values. signoff simulates at its own gmin, so one leakage item
       at ss_n40C_1v60 stands on signoff/pending as a tool row.
     - tests/sim/leakage.test leakage-sim-1.7 (0.2845 fA extrapolated against 0.2888 fA at 1e-18 S);
       tests/unit/leakage.test leakage-8.1 to 8.9; tests/unit/table.test table-8.5, 8.6.
   * - R5.6
     - tap_2 at ss_n40C_1v28 was run LH at VPWR − 0.3 V = 0.98 V, under its floor of 1.039 V, and
       reported HL against the declared HL_LH.
     - medium
     - shifter.sp finds the floor first, then runs LH at (floor + VPWR)/2 and HL at VPWR + 0.3 V in
       the same session; a cell that fails with its input rail at VPWR gives the reason instead of a
       direction. That corner now reports HL_LH (LH at 1.160 V: 0.802 and 1.678 ns).
     - tests/sim/shifter.test shifter-4.2, 4.3; tests/sim/audit.test audit-sim-1.7;
       tests/unit/shifter.test shifter-1.1, 1.7 to 1.9; tests/unit/audit.test audit-6.4, 8.2;
       tests/unit/ekv.test ekv-5.2, 5.3.
   * - R5.7
     - The 100× bench target assumed a 0.03 s transient; the arc deck needs 0.09 to 0.24 s a point.
     - medium
     - The goal is the measured ratio over one process per point within 10% of
       (S + L + t)/((S + L)/N + t), from the bench's own process start S, model load L, transient t.
     - ``pils bench`` on a clone of commit ef97f8d: 20.5x against a bound of 18.1 (113%; the
       one-point processes ran their transients faster than the session, and the load average was
       about 3); tests/unit/ekv.test ekv-7.3 (the bound against
       hand-calculated values), 7.4, 7.5 (garbled timing fails), 7.7 (the goal's limit).
   * - R5.8
     - Mutant 20261221-05: the arguments of the ``lappend`` that writes the header's provenance
       sentence exchanged; every written file loses it and no test read the header.
     - low
     - A test of the written header.
     - tests/unit/models.test models-2.3 (fails with that mutant applied to a copy).
   * - R5.10
     - reports/audit.md held 176 per-corner rows for about a dozen findings and did not say which make
       STA optimistic.
     - low
     - The report opens with one row per distinct finding (cell, pin, attribute, declared value) with
       its sense, corners, measured range and row count; the per-corner tables and findings.csv are
       unchanged. lpflow_lsbuf_lh_isowell_4's undriven X is stated from its DC runs.
     - tests/unit/audit.test audit-6.1, 6.3, 11.1 to 11.3; reports/audit.md (``pils audit``).
   * - R5.9
     - lpflow_isobufsrc_8, tt/25 °C, SLEEP = 1, X clamped at 0: the input inverter ahead of the gating
       draws 13.81 µA from VPWR at A = 0.80 V against 7.147 µA at mid-rail, and only 0, 1 and mid-rail
       were run.
     - medium
     - Each isolation cell's enable-active state sweeps the data input from 0 to VPWR in 50 mV steps in
       the same session; the peak per rail, its input level, the mid-rail ``.op`` and the clamp are
       reported, a peak more than 5% under the mid-rail figure fails, and ``--check`` reruns each
       peak level as a state of its own.
     - tests/sim/leakage.test leakage-sim-6.1 (against tests/cases/isolation_sweep_second.sp);
       tests/unit/leakage.test leakage-1.7, 2.5, 10.1 to 10.6.
   * - R6.1
     - tap_2 plain, tt/25 °C: a plain ``.op`` lands at 1.5946 V on both latch nodes with X at 1.8 V,
       and four ``.op`` runs with a ``.nodeset`` moved by ±50 mV come back within 0.093 mV.
     - high
     - 0.5 fC into the node set low (50 pA for 10 µs) and a 5 ms transient in the same session: the
       node must fall back from its peak and the other stay within settle_share of its own value.
     - tests/sim/leakage.test leakage-sim-1.4, 1.9; tests/unit/leakage.test leakage-4.8 to 4.10.
   * - R6.2
     - tap_2 plain, tt/25 °C, VPWRIN off, X held at 0: X flips to 1.8 V at A = 0.75 V and VPWR draws
       11.7 µA at 0.70 V.
     - high
     - A is swept from 0 to VPWR in 50 mV steps from each held state in the same session; the peak
       current per rail, its A level and the A level at which X leaves its held value are reported.
     - tests/sim/leakage.test leakage-sim-1.6 (flip at 0.75 V against a transient ramp of A crossing
       at 0.745 V); tests/unit/leakage.test leakage-9.1 to 9.3.
   * - R6.3
     - abc refuses every one-cell library ("Library with only 1 cell classes cannot be used"), and a
       two-cell merge ("only 2").
     - medium
     - ``pils yosys`` merges each corner and flavour's written cells into one library under build/,
       maps sta/map_design.v with abc -liberty, places the shifter and the latch by name, proves the
       result equal with equiv_make, equiv_simple and equiv_status -assert, and fails on a missing cell
       or fewer than three classes.
     - tests/unit/sta.test sta-5.3 to 5.5; tests/sim/sta.test sta-sim-3.1 to 3.5; ``make yosys`` in CI.
   * - R6.5
     - A reduced model include departs from the specification and lacks
       sky130_fd_pr__special_nfet_01v8, which lpflow_inputisolatch_1 uses.
     - medium
     - Every session loads ``.lib combined/sky130.lib.spice PROC`` once.
     - tests/unit/ekv.test ekv-7.6 (each deck template has exactly one such ``.lib`` and no other model
       include; the filled tt section reaches special_nfet_01v8).
   * - R6.6
     - tap_2 extracted, ss/−40 °C, X held at 0: VPWR 1.36 nA at gmin 1e-15 S, 83 nA at 1e-18 S; a
       transient reaches 14 nA only after about 1,000 s.
     - medium
     - Such a state is gmin-limited and gets no value; the report gives the three solves and a
       transient's currents at 1 ms, 1 s and 1,000 s (stopped after 4,000 points).
     - tests/sim/leakage.test leakage-sim-1.8; tests/unit/leakage.test leakage-8.6.
   * - Case 1 (second review)
     - lpflow_inputisolatch_1: "clock to Q" is negative while the latch is transparent and moves with
       D's offset (145.1 ps D to Q both times; −855.4 ps and −355.4 ps SLEEP_B to Q).
     - medium
     - Setup is the latest D edge before SLEEP_B closes for which Q takes the new level within
       settle_share and the D-to-Q delay stays within constraint_pushout (10%) of its value with D a
       bracket half width ahead; hold is the earliest D edge after closing for which Q keeps its old
       level within settle_share throughout. decks/constraint.sp bisects each entry in 10 steps from a
       bracket whose ends must disagree, and PILS replays every step.
     - tests/sim/constraint.test constraint-sim-1.2 to 1.5 (tests/cases/isolatch_constraint_second.sp
       meets the rule at each found value and not one step outside, setup and hold of each D edge at
       tt, 10 ps); tests/unit/constraint.test constraint-1.1 to 3.4; signoff's setup and hold items of
       lpflow_inputisolatch_1 at every corner.
   * - Issue 7.1
     - inputiso1p_1 rise_power at 0.01 ns, 0.164805 pF, tt_025C_1v80: −0.0006 pJ (plain), 0.00186 pJ
       (c); the end-of-window current was taken for leakage.
     - high
     - As R4.3. Now 0.00502 pJ (plain) and 0.00787 pJ (c) for A to X, in the liberty/ samples that
       ``make models`` wrote and signoff's rebuilt check held equal in the CI run of commit 0f73505.
     - tests/sim/arc.test arc-3.1, 3.2; tests/unit/models.test models-3.1 (no negative entry in the
       committed samples).
   * - Issue 7.2
     - OpenSTA counts 0.189 pW of inputiso1p_1's 2.929 pW: only primary_power pg_pins.
     - high
     - None in the library: the per-pin figures stay as measured; the README states OpenSTA's share.
     - As R4.1.
   * - Issue 7.3
     - The CI pattern let ``pils:arcs``, ``pils*:arcs:*``, ``pils:arcs:CELL/*`` and
       ``pils:arcs:CELL/CORNER/*/A-X/rise`` through.
     - medium
     - As R4.2.
     - tests/unit/pending.test pending-1.1.
   * - Issue 7.4
     - tests/all.tcl exited 0 when a test file failed while being sourced.
     - medium
     - The exit status follows runAllTests' own failure flag.
     - tests/unit/suite.test suite-1.1, 1.2.
   * - Issue 7.5a
     - rise_capacitance and fall_capacitance exchanged would pass.
     - low
     - Charge over swing is a difference of states, so both edges agree within 0.05% and an exchange
       of the two measured figures moves neither by more; the writer's plumbing is tested with unequal
       values, and each edge against a second simulation.
     - tests/unit/models.test models-2.1; tests/unit/table.test table-9.2; tests/sim/arc.test
       arc-7.1.
   * - Issue 7.5b
     - The window limit was tested only far past it.
     - low
     - A case just past and one just before ramp + 1.5 × delay_limit.
     - tests/sim/arc.test arc-6.1.
   * - Issue 7.5c
     - ``pils::report::limits`` had no test with garbled ``signoff help limits``.
     - low
     - It reads a given text; a garbled one fails.
     - tests/unit/report.test report-2.1.
   * - Issue 7.6, mutants 07, 12, 04
     - ``variable specs`` deleted in pils::corner::names; ``set vm {}`` deleted in pils::kit::header;
       an argument swap in the uncalled pils::kit::Expect.
     - low
     - Tests for the default corners and a header without voltage_map; Expect removed. The two
       equivalent survivors need nothing.
     - tests/unit/deck.test deck-3.8; tests/unit/kit.test kit-2.8.
   * - Issue 8.1
     - The first cache key cost 9.8 s (15.8 s in the issue) in pure-Tcl sha256.
     - medium
     - sha256sum over the bytes on disk; model-file digests and the section's file list kept per
       process. First key 0.84 s, later keys about 10 ms (pils::run::keyed timed in one tclsh
       process at commit 0869c01; before, 9.8 s at commit 9d62ee7).
     - tests/unit/run.test; .ci/run stage tools.
   * - Issue 8.2
     - inputiso1p_1 was simulated at tt_025C_1v80_lv1v10 though none of its rails differ.
     - low
     - Cells whose process, temperature and rails agree at two corners share one session with the
       longer window; both files are written from it.
     - tests/unit/models.test models-1.1 to 1.3; tests/sim/arc.test arc-5.2.
   * - F1
     - The specification's extension with the pull-up at the netlist's width cannot follow the
       tt/25 °C fall (8.20%) and cannot be fitted at ss/125 °C (the pull-up's fitted current exceeds
       the pull-down's where ngspice switched).
     - high
     - Replaced by R5.3: the share m is fitted within [0, 1] and published.
     - As R5.3.
   * - F2
     - Joint fit of nfet_01v8 and nfet_01v8_lvt: 53% and 37% mean squared error on 0.1 to 0.6 V at
       tt/25 °C, against the reference's 1.5% (alone: 0.45% each).
     - medium
     - None: one shared σ with n solved from IC(VT) = 1 cannot serve both flavours. The figures were
       taken on the drain current (R5.2); on the source current and in the reference's own terms
       they are 2.02% and 24.96% jointly and 0.07% and 0.04% alone, and sharing σ or μ·Cox/kfit alone
       stays under 0.25%. Reported as a finding with the flavours' current ratio.
     - reports/ekv-fit.md section 1; fit/test_ekv.py (each sharing shares exactly its parameters).
   * - F3
     - ``make bench``: 16.5x over one process per point (32.0x without the model load), against 100x;
       a transient of the arc deck takes 0.24 s (``pils bench`` at commit e331ae6).
     - medium
     - Replaced by R5.7: the target was wrong, not the sessions.
     - As R5.7.
   * - F4
     - Two pils processes at once (a test beside a build) shared build/runs/wN and deleted each other's
       run folders: "printed no results".
     - medium
     - Run folders per process and worker; a run writes its deck from the job, not from build/decks.
     - tests/sim/arc.test and tests/sim/shifter.test, run beside other pils processes.
   * - F5
     - tcltest skips files matching l.*.test by default (a leakage.test would never run) and keeps its
       temporary files in the working folder.
     - medium
     - ``-notfile {}``; temporary files under build/tests/PID.
     - tests/unit/suite.test suite-1.3.
   * - F6
     - pils::models::build paired shifter results with arc jobs by position after interleaving them.
     - medium
     - Arc and shifter jobs are batched as two lists; the shifter's own check of its rails stopped the
       first build.
     - tests/sim/arc.test arc-5.1; pils::shifter::judge checks every point's rail.
   * - F7
     - The shifter's held states with VPWRIN off: the lower latch node ends at 0.29 to 0.67 V, so the
       nodes are 1.10 to 1.46 V apart, short of 0.9 × VPWR, at tt (all temperatures) and ss at −40
       and 25 °C. Without ``.nodeset`` the ``.op`` lands on the symmetric point, so this is leakage
       through the latch, not metastability.
     - medium
     - Replaced by R5.1: the rule refused valid states.
     - As R5.1.
   * - F8
     - A plain ``.op`` at the default abstol (1 pA) can leave source currents that do not sum to zero:
       8.1 pA unaccounted on VGND (inputiso1p_1, c, tt, 25 °C, !A&SLEEP), and the arc deck's DC states
       show the same on VGND.
     - medium
     - leakage.sp: abstol 1e-15 A, ``noopiter`` for plain ``.op``\ s and a per-state sum check. The arc
       deck is left as it is: VGND is not written, the written rails agree with converged runs within
       0.001 pA, and ``pils leakage --check`` compares every written value with a converged session.
     - tests/sim/leakage.test leakage-sim-3.1, 3.2; tests/unit/leakage.test leakage-4.4.
   * - F9
     - lpflow_inputisolatch_1's three sky130_fd_pr__special_nfet_01v8 devices were skipped by the
       netlist reader, so 13 of its 16 devices were judged.
     - medium
     - The reader takes ``special_`` fets; the audit stops where a subckt instance is not read as a
       transistor.
     - tests/unit/audit.test audit-2.5; tests/sim/audit.test audit-sim-1.5, 2.2.
   * - F10
     - The shipped corners had no delay_limit, so the shifter's floor could not be judged at 15 of
       them.
     - high
     - delay_limit rows per shipped corner in spec/limits.tcl, from the kit's largest delay of the six
       cells at that corner with margin; a ``_ccsnoise`` file takes its twin's.
     - ``make audit`` (reports/audit.md).
   * - F11
     - The two ``_ccsnoise`` files carry their twin's library name and operating_conditions.
     - low
     - The corner is taken from the file name; runs are shared with the twin only where the headers
       agree.
     - tests/unit/audit.test audit-1.3; reports/audit.md.
   * - F12
     - A closed latch's ``.op`` can land at either level or between, so DC cannot tell hold from force.
     - medium
     - Hold runs preset through the open latch, judged per stored level.
     - tests/unit/audit.test audit-4.2; tests/sim/audit.test audit-sim-2.2.
   * - F13
     - In inputiso1p_1 and isobufsrc_8 the data input also forces X, so measurement alone cannot single
       out SLEEP as the enable.
     - low
     - The declared enable must be among the measured forcing pins; the wrong-enable case uses the
       latch.
     - tests/unit/audit.test audit-4.3; tests/sim/audit.test audit-sim-1.5.
   * - F14
     - A wrong function in the enabled states would give two findings.
     - low
     - The function rule leaves the enabled states to the clamp rule.
     - tests/unit/audit.test audit-4.4; tests/sim/audit.test audit-sim-1.6.
   * - F15
     - A clamp inversion planted in the cell description is stopped by the truth-table check of
       pils::table::leakage, so that build fails, and a crash is no catch.
     - medium
     - The fault is planted in what the writer emits (``(A | SLEEP) & !SLEEP``, SLEEP to X written
       negative_unate).
     - signoff's faults check, inputiso1p_clamp_inverted.
   * - F16
     - At ss_n40C_1v28 the LH point (VPWR − 0.3 V = 0.98 V) lies below the floor (1.039 V), so the
       type is measured HL.
     - low
     - Replaced by R5.6: the LH point now lies between the floor and VPWR.
     - As R5.6.
   * - F17
     - lpflow_lsbuf_lh_isowell_4's X does reach 0.02 to 0.10 V at ss_n40C_1v28 to 1v44, where the
       finding "X never falls" was expected.
     - low
     - Reported as not found at those corners, with its runs.
     - reports/audit.md.
   * - F18
     - Under an unset LANG, Tcl read the package and test files as ISO 8859-1, so a test comparing
       a report text with "µs" failed (CI run on a clean clone of 19714f1 under ``env -i``).
     - low
     - Package files are sourced and test files read as UTF-8 whatever the locale.
     - tests/unit/leakage.test leakage-9.4 under ``env -i`` (run on a clean clone of 7c3ceb1).
   * - F19
     - An error in a cells/ description named no line (``clamp_level 1`` gave "invalid command
       name").
     - low
     - The reader takes one command at a time; its errors and its checks against the netlist name
       file and line.
     - tests/unit/cell.test cell-9.1 to 9.4.
   * - F20
     - lpflow_clkinvkapwr_2 could not be written: from its channels KAPWR reads as primary_power and
       VPWR reaches no device, and a power_down_function typed from the kit would name VPWR, which
       the cell does not use.
     - high
     - pg_type, always_on, power_down_function and no_device in cells/, each checked against the
       netlist and the pins; VPWR is kept as the kit's primary_power pg_pin with a comment.
     - tests/unit/cell.test cell-8.2, 9.2; tests/unit/models.test models-2.4; signoff's liberty check
       (OpenSTA reads every file with no warning).
   * - F21
     - A leakage figure of VPWR, which reaches no device, was written as "-0".
     - low
     - The number formatter adds 0.0.
     - tests/unit/models.test models-2.4.
   * - F22
     - A refine of some cells left spec/grids.tcl naming a command that had not made the others'
       grids.
     - low
     - Each grid carries the command that made it.
     - tests/unit/table.test table-2.5.
   * - F23
     - One part that cannot be written stopped the whole build: lpflow_isobufsrc_8, extracted,
       ss_n40C_1v60, VPB in state !A&!SLEEP is gmin-limited (−3.285e-14, −7.809e-15, −3.904e-15 A
       at 1e-15, 1e-16, 1e-17 S).
     - medium
     - ``pils models -omit`` (CI_OMIT in the Makefile): a listed part still runs, is not written, and
       fails the build once it measures in full; it stands on signoff/pending by name.
     - tests/sim/arc.test arc-9.1; tests/unit/models.test models-4.2.
   * - F24
     - A test required every internal_power entry to be positive, but lpflow_clkinvkapwr_2's
       fall_power is negative (−5.76 fJ at 10 ps and 0.5 fF, plain, tt_025C_1v80): the pfets that
       the rising input turns off return their gate charge to the rail. The kit's own table is
       negative there too.
     - low
     - The test requires rise_power + fall_power > 0 at every entry.
     - tests/unit/models.test models-3.1; tests/sim/arc.test arc-8.1 (both edges of the KAPWR
       inverter's energy against a second deck within 2%, opposite signs).
   * - F25
     - A leakage figure taken to gmin = 0 that is smaller than the solves' resolution still carries a
       sign: lpflow_clkinvkapwr_2, extracted, ss_n40C_1v60, !A, KAPWR +2.5e-18 A, written as
       −4.0e-9 nW.
     - low
     - None yet: such a figure is zero within 1e-16 A; the written value is under every bound it is
       compared with.
     - Listed here; no test.
   * - F26
     - The kit study at ss_n40C_1v28: the heaviest-load edges of tap_2 and inputiso1p_1 do not
       reach 90% of VPWR inside the window (input ramp + 1.5 × delay_limit, 15 ns); tap_2 A to X
       rise at 0.301218 pF has a delay of 8.36 ns and reaches 90% 16.15 ns after A's 50% crossing.
     - medium
     - None in this release: the window is the specification's, and raising that corner's
       delay_limit would ease the audit's floor criterion there. The corner is left out of the study
       and reported.
     - reports/kit-study.md (the parts not written).
   * - F27
     - signoff's reference csv ends its lines with CR LF, and a kit delay can be negative (−22.707 ps
       at ff_100C_1v95), where (own − kit)/kit reverses the sign.
     - medium
     - The reader strips CR; the signed error is (own − kit)/\|kit\| and only kit = 0 is refused; a
       report.json made from other Liberty than that on disk, or a median that disagrees with the
       csv, fails.
     - tests/unit/study.test study-3.2a, 3.3, 3.4, 3.8, 3.9.
   * - F28
     - OpenSTA 3.1.0 counts a ``when`` state as covered only where its primary_power groups are
       positive; under a duty it fills the rest with cell_leakage_power, which holds every pg_pin. At
       duty 0.5 it reports all 4.115 pW of lpflow_clkinvkapwr_2 (whose only primary_power pin, VPWR,
       reaches no device), KAPWR and VPB included, and 0 with A set by case analysis.
     - medium
     - None in the library; README section 5 and reports/leakage.md section 5 state OpenSTA's rule
       with the measured shares.
     - tests/sim/sta_leakage.test sta-leakage-2.4 to 2.6.
   * - F29
     - The leakage check's transient route at abstol 1e-17 A failed its first time step for
       lpflow_isobufsrc_8 into A&!SLEEP (c, ss, −40 °C) and stopped the whole check session.
     - low
     - The check's transient runs at abstol 1e-15 A (it sets node voltages only); the ``.op`` that
       follows runs at 1e-17 A.
     - tests/sim/leakage.test leakage-sim-6.4.
   * - F30
     - The second method at 125 °C compared a rail whose two figures differ by less than the solves'
       resolution: lpflow_clkinvkapwr_2, c, ss, 125 °C, !A, VPB 6.94 aA at the source against
       4.25 aA from the devices.
     - low
     - A rail whose difference is under the resolution of 1e-16 A passes.
     - tests/unit/leakage.test leakage-5.3.
   * - F31
     - lpflow_isobufsrc_8, plain, ss_n40C_1v60, !A&!SLEEP: the arc deck wrote a figure, but the
       leakage check's ``.op`` leaves the sources' currents summing to 1.387 fA at gmin 1e-17 S, over
       its bound of about 0.84 fA, unchanged by reltol 1e-4 or by abstol 1e-17 to 1e-19 A, so the
       check gives no value and failed the stage.
     - medium
     - The part is left out of the written library (CI_OMIT). A left-out part that measures in full
       is written under build/omitted; ``pils leakage --check`` lists its misses and fails once it
       misses nothing, so the omission cannot outlive its cause. It stands on signoff/pending.
     - tests/sim/arc.test arc-9.1; tests/unit/leakage.test leakage-11.1; CI stage leakage.
   * - F32
     - OpenSTA 3.1.0 reads a pg_pin whose voltage_name has no voltage_map entry with no warning at
       read_liberty, link_design, report_checks, write_sdf or report_power.
     - medium
     - PILS checks every voltage_name against the voltage_map before OpenSTA reads a file, and any
       OpenSTA warning or error fails the run with its log line.
     - tests/unit/sta.test sta-5.1; tests/sim/sta.test sta-sim-1.3, 1.4 (OpenSTA's silence), 1.5.
   * - F33
     - OpenSTA 3.1.0 finds no path through a latch whose enable is constant (set_case_analysis 1 or
       set_disable_timing on SLEEP_B).
     - medium
     - SLEEP_B is a 100 ns clock and the inputs start at its opening edge, so D passes to Q by time
       borrowing; each path is split at D and the halves are added. path.sp holds SLEEP_B high.
     - tests/unit/sta.test sta-3.1; tests/sim/sta.test sta-sim-1.6; the CI gate.
   * - F34
     - Two written files use one table template name with different indexes (pils_delay_11x12 in
       isobufsrc_8 and clkinvkapwr_2), which a merged library cannot hold.
     - low
     - The merge renames each template with its cell.
     - tests/unit/sta.test sta-5.4.
   * - F35
     - Yosys equiv_simple has no SAT model of a latch ("No SAT model available for async FF cell
       $_DLATCH_P_").
     - low
     - async2sync on both sides before equiv_make.
     - tests/sim/sta.test sta-sim-3.5.
   * - F36
     - SLEEP also reaches the isobufsrc_8 input through inputiso1p_1, a path that can never switch it.
     - low
     - set_false_path -through that cell's SLEEP pin; the slew at its output changes by 0.17 ps
       against disabling the arc outright.
     - The path list of sta/paths.tcl and the CI gate.
   * - F37
     - ``pils leakage`` stopped on the isolation latch ("the function 'IQ' names IQ, which has no
       level"), so the CI leakage stage failed once the latch was written.
     - high
     - The latch's closed ``when`` states and two mid-rail states are held states, set by a
       transient through the open latch, solved at three gmin values, kicked and swept; a latch group
       without storage nodes fails.
     - tests/unit/leakage.test leakage-12.1 to 12.8; tests/sim/leakage.test leakage-sim-7.1 (against
       tests/cases/latch_held_second.sp within 1% on every rail; the neighbouring states differ by
       more than 5%), 7.2; CI stage leakage.
   * - F38
     - The check's other route, the open latch's nodes as the ``.nodeset`` of the closed one, lands
       the latch on the other side: tt/25 °C D&!SLEEP_B&!Q, both Q-at-0 states at ss/125 °C
       (extracted), the 1e-17 S solve at ss/−40 °C. A DC sweep of SLEEP_B flips it at 0.70 to
       0.75 V even in 2 mV steps.
     - high
     - A second instance is closed from the storage nodes and Q, and its whole solution is the
       ``.nodeset`` of the measured instance.
     - tests/sim/leakage.test leakage-sim-7.3, 7.5; tests/unit/leakage.test leakage-12.4.
   * - F39
     - The latch's settling transient with 0.1 ns edges failed with "timestep too small" at 25 °C: its
       20 s largest step sets ngspice's smallest step at 0.2 ns.
     - medium
     - 0.2 µs edges, done by 0.7 µs.
     - tests/unit/leakage.test leakage-12.3; CI stage leakage.
   * - F40
     - lpflow_inputisolatch_1, extracted, ss_n40C_1v60, SLEEP_B = 0, D = 1, Q held at 1: node a_381_369
       floats above VPWR (1.6002, 1.6030, 1.6143 V at 1e-15, 1e-16, 1e-17 S), so the check finds
       VPWR gmin-limited (4.909, 0.590, 0.435 fA) while the arc deck's solves lie on a line and write
       0.109 fA.
     - medium
     - The part is left out of the written library (CI_OMIT) and stands on signoff/pending; the
       leakage check lists its misses and fails once it misses nothing.
     - tests/sim/leakage.test leakage-sim-7.4; CI stage leakage.
   * - F41
     - OpenSTA ignores case analysis for the latch's ``when`` states (they name Q): it weighs the six
       states by duty and fills the 25% that none covers with cell_leakage_power, 0.002155 of
       0.007655 nW (28.2%) at tt_025C_1v80 (c).
     - medium
     - None in the library; README section 5 and reports/leakage.md section 5 state it.
     - tests/sim/sta_leakage.test (the latch files), sta-leakage-3.1.
   * - F42
     - tap_2 A to X fall, tt_025C_1v80_vddl, 1.80 V, 15 fF: straight in the load, 5.34% fast.
     - high
     - The output driver's current follows a fitted gate ramp; three loads fitted.
     - fit/test_ekv.py; ``pils fit --check`` (10, 15, 20 fF unseen).
   * - F43
     - lpflow_clkinvkapwr_2, VPWR and VPB off, KAPWR up: the pfets' junctions conduct into the well and
       Y fails high.
     - medium
     - README section 1 says to hold VPB at KAPWR.
     - No run here; a document change.
