# PILS: Power-domain Isolation and Level-shifter Sign-off

PILS characterises the sky130_fd_sc_hd lpflow level shifters and isolation cells with ngspice, each
supply rail a voltage source of its own, and writes multi-rail Liberty. Every table entry, leakage
figure and attribute it writes is a value from its own ngspice runs; units, thresholds and slew
derate come from the kit's Liberty header. It also measures leakage per pg_pin and state with the
source domain off, audits the kit's shipped Liberty attributes against measurement, and fits the
near-threshold EKV current and delay model to the level shifter across its input rail.

## 1. Function

One library is written per cell, corner and netlist flavour, as `build/lib/FLAVOUR/CORNER/CELL.lib`
(library `pils_FLAVOUR_CELL_CORNER`). FLAVOUR `c` is Magic's C-only extraction of the kit layout,
the netlist signoff simulates; `plain` is the kit's SPICE. The corners are the specification's
(spec/corners.tcl), listed in the table below.

| corner | process | temperature | VPWR, KAPWR, VPB | VPWRIN, LOWLVPWR | flavours |
|---|---|---|---|---|---|
| tt_025C_1v80 | tt | 25 °C | 1.80 V (kit voltage_map) | 1.80 V (kit voltage_map) | c, plain |
| ss_125C_1v60_lv1v20 | ss | 125 °C | 1.60 V | 1.20 V | c |
| tt_025C_1v80_lv1v10 | tt | 25 °C | 1.80 V | 1.10 V | c |
| tt_100C_1v80 | tt | 100 °C | 1.80 V (kit voltage_map) | 1.80 V (kit voltage_map) | c, plain |
| ss_n40C_1v60 | ss | -40 °C | 1.60 V (kit voltage_map) | 1.60 V (kit voltage_map) | c, plain |

The cells written so far are given below; the others stand in `signoff/pending` with their reason.

| cell | function | arcs | pg_pin |
|---|---|---|---|
| lpflow_lsbuf_lh_hl_isowell_tap_2 | X = A | A to X (A on VPWRIN) | VPWR, VPWRIN, VGND, VPB |
| lpflow_inputiso1p_1 | X = A \| SLEEP, clamps 1 | A to X, SLEEP to X | VPWR, VGND, VPB, VNB |
| lpflow_isobufsrc_8 | X = A & !SLEEP, clamps 0 | A to X, SLEEP to X | VPWR, VGND, VPB, VNB |
| lpflow_clkinvkapwr_2 | Y = !A, always_on | A to Y (A and Y on KAPWR) | KAPWR (backup_power), VPWR, VGND, VPB, VNB |
| lpflow_inputisolatch_1 | Q follows D while SLEEP_B = 1, holds while SLEEP_B = 0 | D to Q, SLEEP_B to Q; setup and hold of D to SLEEP_B falling | VPWR, VGND, VPB, VNB |

The KAPWR inverter's VPWR reaches no device of its netlist, so it draws no current; the file keeps it
as the primary_power pg_pin that the kit declares, with a comment saying so. Its power_down_function
is `!KAPWR + VGND`. Its n-well (VPB) must be held at KAPWR whenever KAPWR is up. Tied to a VPWR that
is switched off, the well draws current from KAPWR through the pfets' junctions and Y fails to reach
its high level.

Every cell is written at every corner and flavour except lpflow_isobufsrc_8 at ss_n40C_1v60 and
lpflow_inputisolatch_1 at ss_n40C_1v60 on the extracted netlist. On the extracted netlist the
isolation buffer's VPB current in state `!A&!SLEEP` does not settle as gmin falls (-32.9, -7.8 and
-3.9 fA at 1e-15, 1e-16 and 1e-17 S), so no leakage_power can be written. On the kit SPICE the state
measures in full, but the leakage check's `.op` of it does not converge (its sources' currents sum to
1.4 fA), so the written figures cannot be checked. In the extracted latch, held with SLEEP_B at 0 and
D and Q at 1, node a_381_369 floats above VPWR between two off pfets, so the leakage check finds
VPWR gmin-limited and state `D&!SLEEP_B&Q` cannot be checked. The Makefile's CI_OMIT lists all three
parts. `pils models` still runs them, writes a part that measures in full under build/omitted, and
`pils leakage --check` fails once that file passes its check.

`pils audit` (reports/audit.md) covers all six cells of the specification at every shipped corner.

The level shifter's `level_shifter_type` and `input_voltage_range` are measured at each written
corner. The lowest input rail at which both edges switch within the corner's delay limit at
floor_slew and floor_load (0.1 ns, 5 fF) is found first, by bisection to 10 mV. The delay limit holds
at the largest slew and load, so at larger slews and loads the delay at this floor exceeds it. The
shift up is then run with the input rail midway between that floor and VPWR, and the shift down with
it 0.3 V above VPWR.

## 2. Setting up a fresh machine

The machine's tools (ngspice, OpenSTA's `sta`, yosys, magic, `signoff`, coreutils `sha256sum`) must
be on PATH. `make setup` adds Debian's tcllib and GNU time and makes `.venv` with numpy, scipy,
lmfit and pytest. Two commands then do the work:

    make setup models     # the main job: characterise the cells at the corners
    make setup test       # the tests: tcltest without and with ngspice, and pytest

`make ci` (`bash .ci/run`) runs everything CI runs, from a clean clone.

## 3. Sign-off

PILS needs the sign-off tool `signoff` (`signoff help`), which simulates the written Liberty again
and judges it: `signoff run signoff/pils.toml` (extracted netlists, five corners) and
`signoff run signoff/pils_plain.toml` (kit SPICE at the kit corners tt_025C_1v80, tt_100C_1v80 and
ss_n40C_1v60). Its last line is the verdict, and
only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed stands on
`signoff/pending`, which is not a sign-off. PILS writes no check that signoff makes.

## 4. Commands

The commands of `bin/pils` are listed below; `make` targets of the same names call them.

| command | does |
|---|---|
| `pils models ?-cells ..? ?-corners ..? ?-flavours ..? ?-jobs N? ?-shipped? ?-omit ..?` | characterise and write `build/lib`; with `-shipped`, at the kit's shipped corners into `build/kit-study/lib`; `-omit "CELL/CORNER/FLAVOUR ..."` runs those parts without writing them and fails on one that measures in full |
| `pils decks ...` | the filled arc decks and their cache keys, for an outside engine |
| `pils refine ...` | grow `spec/grids.tcl`; a developer step, never in CI |
| `pils devices ?-jobs N?`, `pils sweep ?-jobs N?` | device sweeps and VDDL sweeps of use case 1 |
| `pils fit ?--check? ?-jobs N?` | the EKV fit (`build/fit/model.json`, `omitted.txt`, `reports/ekv-fit.md`); `--check` is the unseen-point gate |
| `pils bench` | the same 40 points three ways (`reports/bench.md`); not in CI |
| `pils leakage ?--check? ?-omit ..? ?-jobs N?` | leakage per pg_pin and state (`reports/leakage.md`, `build/leakage/leakage.csv`); `--check` is the direct-run check; `-omit` names the CELL/CORNER/FLAVOUR parts left out of the written library, whose domain-off states are still checked |
| `pils audit ?-corners ..? ?-cells ..? ?-jobs N?` | the kit's Liberty attributes against measurement (`reports/audit.md` for all 18 corners, else `build/audit/audit.md`; `build/audit/findings.csv`) |
| `pils sta ?--check? ?-cells ..? ?-corners ..? ?-flavours ..? ?-omit ..? ?-jobs N?` | the two-domain block of `sta/` in OpenSTA at every written corner and flavour, its SDF written and read back (`build/sta`, `reports/sta.md`); `--check` is the timed-path gate against `decks/path.sp` |
| `pils yosys ?-cells ..? ?-corners ..? ?-flavours ..? ?-omit ..?` | `sta/map_design.v` mapped by Yosys on each corner and flavour's written cells merged into one library (`build/yosys`), proven equal to the source |
| `pils pending ?-omitted FILE?` | fails on a row of `signoff/pending` behind which an accuracy gate could stand, or on left-out fit parts and `omitted:` rows that differ |
| `pils report` | `reports/first-cells.md` from signoff's report.json files |
| `pils kit-study ?-cells ..? ?-corners ..? ?-flavours ..? ?-jobs N? ?-report?` | the cells at every shipped kit corner (`build/kit-study/lib`), signoff's reference and arcs checks on each, `reports/kit-study.md`; `-report` only rewrites the report; not in CI |
| `pils header ?-corner C?` | the checked kit header that a corner measures with |

## 5. What OpenSTA reads of the written Liberty

The written Liberty gives one leakage_power group per `when` state and pg_pin as measured, VPB and
KAPWR included. For each state, OpenSTA's `report_power` takes the groups whose related_pg_pin is a
primary_power pg_pin. It therefore leaves out VPB, which carries the n-well leakage of the off pfets
and most of the total at 25 °C, and the backup_power KAPWR of lpflow_clkinvkapwr_2. A state whose
primary_power groups are zero or negative does not count as covered, and when the inputs carry an
activity (duty) rather than a case analysis, OpenSTA fills that state's share of the time with
cell_leakage_power, which holds every pg_pin. The only primary_power pg_pin of lpflow_clkinvkapwr_2,
VPWR, reaches no device, so its VPWR groups are 0. With A set by `set_case_analysis` OpenSTA counts
nothing of that cell, and at duty 0.5 it counts its whole cell_leakage_power, KAPWR and VPB
included.

The `when` states of lpflow_inputisolatch_1 name Q, which case analysis does not set through a
latch. OpenSTA therefore weighs each of its six states by the duties of D, SLEEP_B and Q, with Q
taking D's duty, whatever the case analysis: 12.5% each at duty 0.5. The 25% that no `when` covers
(the open latch with Q unlike D, which the cell never holds) is filled with cell_leakage_power, VPB
included.

The shares of cell_leakage_power that OpenSTA counts with every input at duty 0.5 are given below
(run: `make leakage` in .ci/run on a clean clone of commit 3c29128, sta 3.1.0; reports/leakage.md,
section 5, gives every file).
Add the VPB groups to a block's OpenSTA figure, and the KAPWR groups where the inverter's input is
set by case analysis.

| cell | tt_025C_1v80, c | tt_025C_1v80, plain | ss_125C_1v60_lv1v20 | tt_025C_1v80_lv1v10 |
|---|---|---|---|---|
| lpflow_inputiso1p_1 | 0.185 of 2.921 pW (6.3%) | 7.0% | 59.8% | 6.3% |
| lpflow_isobufsrc_8 | 1.059 of 14.79 pW (7.2%) | 7.6% | 68.1% | 7.2% |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | 2.528 of 9.160 pW (27.6%) | 28.3% | 80.9% | 14.9% |
| lpflow_clkinvkapwr_2 | 4.115 of 4.115 pW (100%, all from cell_leakage_power) | 100% | 100% | 100% |
| lpflow_inputisolatch_1 | 2.155 of 7.655 pW (28.2%, a quarter from cell_leakage_power) | 28.8% | 68.0% | 28.2% |

OpenSTA ignores `input_voltage_range`, `input_signal_level` and `power_down_function`; PILS writes
them as measured, for tools that read them.

## 6. Two-domain STA

The block of `sta/two_domain.v` takes A_L from the low-rail domain through
lpflow_lsbuf_lh_hl_isowell_tap_2, lpflow_inputiso1p_1 and lpflow_isobufsrc_8 (enables on SLEEP) and
lpflow_inputisolatch_1 (enable SLEEP_B) to lpflow_clkinvkapwr_2 and its output Y. `make sta` times it
in OpenSTA on the written Liberty of each corner and flavour, writes SDF with write_sdf and reads it
back in a fresh session, and holds every path against `decks/path.sp`, the same block at transistor
level with each rail its own source. A warning from OpenSTA on any read fails the run. The block has
no layout, so its loads are lumped (set_load in `sta/two_domain.sdc`) and PILS writes no SPEF. A_L is
a primary input whose set_input_transition is the ramp that path.sp applies at the VPWRIN swing, so
no cell needs a library at the low rail.

An instance whose cell has no Liberty at a corner and flavour is left out of the netlist there, and
a path through it is not timed. The parts on either side of it are timed and checked instead
(`reports/sta.md`, section 3). At ss_n40C_1v60 on the plain netlist, where lpflow_isobufsrc_8 is
left out, these are A_L to x_iso1p and x_isosrc to Y. On the extracted netlist the latch is left out
too, and the parts are A_L to x_iso1p and q_latch to Y. The table gives the worst path error,
OpenSTA against ngspice, at each corner and flavour of the 10% gate, the error being OpenSTA's delay
less path.sp's over path.sp's (run: `make sta` in .ci/run on a clean clone of commit 3c29128;
`reports/sta.md` gives every path edge).

| corner | flavour | worst path edge | error |
|---|---|---|---|
| tt_025C_1v80 | c | SLEEP to Y, rise to rise | +2.26% |
| tt_025C_1v80 | plain | SLEEP to Y, rise to rise | +1.94% |
| ss_125C_1v60_lv1v20 | c | SLEEP to Y, rise to rise | +2.38% |
| tt_025C_1v80_lv1v10 | c | SLEEP to Y, rise to rise | +2.26% |

`make yosys` merges each corner and flavour's written cells into one library under `build/yosys`,
since abc refuses a library of fewer than three cell classes, maps `sta/map_design.v` onto it and
proves the mapped netlist equal to the source with Yosys's equiv passes.

## 7. Layout

    bin/pils, lib/pils/*.tcl      the tool (Tcl 8.6, tcllib), one namespace per file
    decks/*.sp                    deck templates; decks/spiceinit is every run's .spiceinit
    fit/ekv.py                    the EKV fitting helper (scipy, lmfit) and its pytest file
    spec/                         the specification's corners, limits and committed grids
    cells/CELL.tcl                what the netlist cannot say about a cell
    signoff/                      the locked specification, the two configurations, pending
    sta/                          the two-domain netlist, its constraints and paths, time.tcl for
                                  OpenSTA, and the design that Yosys maps
    liberty/                      committed samples of the written model ([[rebuilt]])
    tests/unit, tests/sim         tcltest files; tests/cases, tests/fixtures, tests/faults
    reports/                      short reports, each naming the run that made it
    doc/design_review.rst         the design review's findings and what covers each
