# Design review: what covers each finding

One row for each finding of the design review (its sections R1 ordinary operation, R2 limits and
errors, R3 budgets), naming the test or run that covers it, or the part of the brief that will and
the row of signoff/pending that holds it until then.

| finding | covered by |
|---|---|
| R1.1 CI cannot finish in time | as R3.1 |
| R1.2 plain and extracted Liberty in one file | build/lib/FLAVOUR/CORNER/CELL.lib, library pils_FLAVOUR_CELL_CORNER, netlist sha256 in the header comment (lib/pils/liberty.tcl); tests/sim/arc.test arc-5.1 (both files written, different netlists); the arcs items at tt_025C_1v80 in both `signoff run` configurations, in CI stages signoff and plain |
| R1.3 the reference's delay form cannot follow the ratioed fall | the measured part: tests/sim/arc.test arc-1.1 (fall at VDDL 1.0 V, 5 fF, 100 ps on the kit SPICE, about 1.2 ns); the fit, the contention extension and the unseen-point scoring are use case 1, not built yet (signoff/pending brief:use-case-1) |
| R1.4 the STA netlist's VDDL-side driver has no Liberty | use case 4, not built yet (brief:use-case-4) |
| R1.5 the per-rail leakage check cannot fail at 25 C | use case 2, not built yet (brief:use-case-2); the written leakage_power per pg_pin is in the Liberty, and signoff compares only each state's total (within 1.35) |
| R2.1 domain-off leakage at the latch's metastable point | use case 2, not built yet (brief:use-case-2) |
| R2.2 the fit's gate chose its own VDDL range | use case 1, not built yet (brief:use-case-1); the ranges are the specification's |
| R2.3 flavours share a file | as R1.2 |
| R2.4 the VDDL cliff as an error; stop time | deck prints switched, final and delay only when switched (decks/arc_loop.sp); tests/sim/arc.test arc-1.1 and arc-1.2 (VDDL 1.0 V switched 1, 0.9 V switched 0, both finish), arc-1.3 (no table entry from a point that did not switch); tests/unit/measure.test measure-2.4, 2.5, 3.1; tests/unit/deck.test deck-1.3 (window = ramp + 1.5 x delay_limit of spec/limits.tcl); the floor by bisection is use case 1 |
| R2.5 CI from a clean clone on 2 cores | as R3.1 |
| R2.6 header, corner names, cache key | tests/unit/kit.test kit-2.1 to 2.4 (missing, garbled, unreadable, absent), kit-3.1 to 3.4 (headers agree; a disagreeing one fails in both orders; all 18 on the machine agree), kit-5.1 to 5.3 (corner names, _ccsnoise, unknown forms fail); tests/unit/run.test run-1.1 to 1.4 (a byte of a copied model file, .spiceinit, netlist or deck changes the key), run-2.1 (the model files of a .lib section) |
| R3.1 CI overruns | committed grids, one arc deck per cell, corner and flavour, faults that rebuild one cell at one corner; .ci/run prints each stage's wall time and transients; the run on a clean clone with an empty HOME under `taskset -c 0,1` is recorded below |
| R3.2 refinement re-simulated whole tables | spec/grids.tcl written by `pils refine` and committed, never refined in CI; energy and input charge integrated in the arc's own transient (decks/arc_loop.sp); every run's log must show one transient per point (lib/pils/run.tcl) and every arc deck as many points as grid x side states (lib/pils/models.tcl); tests/sim/arc.test arc-4.1 (8 and 16 transients for 4 and 8 points) |
| R3.3 faults re-characterised the shifter at every corner | each [[fault]] of signoff/pils.toml builds with `make fault-lib` one cell (lpflow_lsbuf_lh_hl_isowell_tap_2) at one corner (tt_025C_1v80_lv1v10); signoff's faults check logs each fault's build under build/signoff/pils/faults/ |
| R3.4 alterparam and reset in the loop | tests/unit/deck.test deck-1.4 (no reset or alterparam in a filled deck; sources and loads changed by alter); tests/sim/arc.test arc-2.1 (a point in the alter loop equals a fresh one-point session within 1e-3); `make bench` (three ways) is use case 1 |
| R3.5 session memory grows with transients | `save` (in .control) of the measured nodes and rail currents only, `destroy all` after each point, no rawfile (decks/arc.sp, decks/arc_loop.sp); tests/sim/arc.test arc-4.1 (peak RSS of 8 points within 10% of 4 points); .ci/run stage rss prints the largest session's peak RSS and fails at 2 GB |

## Runs

- R3.1, R3.5: `git clone . /tmp/x && cd /tmp/x && env HOME= taskset -c 0,1 bash .ci/run` on commit
  25bc55f, 2026-12-19: 195 s wall in all, "8 passed, 0 failed". Stages: test 83 s (140
  transients), models 58 s (602 transients, 6 runs and 2 taken from the cache that the sim tests
  filled), signoff 45 s (of which the faults check 35 s), plain 5 s. Peak RSS of the largest ngspice
  session: 79,056 kB.
