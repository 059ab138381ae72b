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

| corner | process | temperature | VPWR, VPB | VPWRIN, LOWLVPWR | flavours |
|---|---|---|---|---|---|
| tt_025C_1v80 | tt | 25 °C | 1.80 V (kit voltage_map) | 1.80 V (kit voltage_map) | c, plain |
| ss_125C_1v60_lv1v20 | ss | 125 °C | 1.60 V | 1.20 V | c |
| tt_025C_1v80_lv1v10 | tt | 25 °C | 1.80 V | 1.10 V | c |
| tt_100C_1v80 | tt | 100 °C | 1.80 V (kit voltage_map) | 1.80 V (kit voltage_map) | c, plain |
| ss_n40C_1v60 | ss | -40 °C | 1.60 V (kit voltage_map) | 1.60 V (kit voltage_map) | c, plain |

The cells written so far are given below; the others stand in `signoff/pending` with their reason.

| cell | arcs | pg_pin |
|---|---|---|
| lpflow_lsbuf_lh_hl_isowell_tap_2 | A to X (A on VPWRIN) | VPWR, VPWRIN, VGND, VPB |
| lpflow_inputiso1p_1 | A to X, SLEEP to X | VPWR, VGND, VPB, VNB |

`pils audit` (reports/audit.md) covers all six cells of the specification at every shipped corner.

The level shifter's `level_shifter_type` and `input_voltage_range` are measured at each written
corner. The lowest input rail at which both edges switch within the corner's delay limit is found
first, by bisection to 10 mV. The shift up is then run with the input rail midway between that floor
and VPWR, and the shift down with it 0.3 V above VPWR.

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
| `pils models ?-cells ..? ?-corners ..? ?-flavours ..? ?-jobs N?` | characterise and write `build/lib` |
| `pils decks ...` | the filled arc decks and their cache keys, for an outside engine |
| `pils refine ...` | grow `spec/grids.tcl`; a developer step, never in CI |
| `pils devices ?-jobs N?`, `pils sweep ?-jobs N?` | device sweeps and VDDL sweeps of use case 1 |
| `pils fit ?--check? ?-jobs N?` | the EKV fit (`build/fit/model.json`, `omitted.txt`, `reports/ekv-fit.md`); `--check` is the unseen-point gate |
| `pils bench` | the same 40 points three ways (`reports/bench.md`); not in CI |
| `pils leakage ?--check? ?-jobs N?` | leakage per pg_pin and state (`reports/leakage.md`, `build/leakage/leakage.csv`); `--check` is the direct-run check |
| `pils audit ?-corners ..? ?-cells ..? ?-jobs N?` | the kit's Liberty attributes against measurement (`reports/audit.md` for all 18 corners, else `build/audit/audit.md`; `build/audit/findings.csv`) |
| `pils pending ?-omitted FILE?` | fails on a row of `signoff/pending` behind which an accuracy gate could stand, or on left-out fit parts and `omitted:` rows that differ |
| `pils report` | `reports/first-cells.md` from signoff's report.json files |
| `pils header ?-corner C?` | the checked kit header that a corner measures with |

## 5. What OpenSTA reads of the written Liberty

The written Liberty gives one leakage_power group per `when` state and pg_pin as measured, VPB
included. OpenSTA's `report_power` counts only the groups whose related_pg_pin is a primary_power
pg_pin. It therefore leaves out VPB, which carries the n-well leakage of the off pfets and most of
the total at 25 °C, and it would leave out a backup_power group as well. The shares it counts, with
every input at duty 0.5, are given below (run: `pils leakage --check`; reports/leakage.md, section 3,
gives each file's figures and names its commit). Add the VPB groups to a block's OpenSTA figure.

| cell | tt_025C_1v80, c | tt_025C_1v80, plain | ss_125C_1v60_lv1v20 | tt_025C_1v80_lv1v10 |
|---|---|---|---|---|
| lpflow_inputiso1p_1 | 0.189 of 2.929 pW (6.5%) | 7.1% | 59.8% | 6.5% |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | 2.549 of 9.189 pW (27.7%) | 28.5% | 80.9% | 15.0% |

OpenSTA ignores `input_voltage_range`, `input_signal_level` and `power_down_function`; PILS writes
them as measured, for tools that read them.

## 6. Layout

    bin/pils, lib/pils/*.tcl      the tool (Tcl 8.6, tcllib), one namespace per file
    decks/*.sp                    deck templates; decks/spiceinit is every run's .spiceinit
    fit/ekv.py                    the EKV fitting helper (scipy, lmfit) and its pytest file
    spec/                         the specification's corners, limits and committed grids
    cells/CELL.tcl                what the netlist cannot say about a cell
    signoff/                      the locked specification, the two configurations, pending
    liberty/                      committed samples of the written model ([[rebuilt]])
    tests/unit, tests/sim         tcltest files; tests/cases, tests/fixtures, tests/faults
    reports/                      short reports, each naming the run that made it
    doc/design_review.rst         the design review's findings and what covers each
