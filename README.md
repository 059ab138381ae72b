# PILS: Power-domain Isolation and Level-shifter Sign-off

PILS characterises the sky130_fd_sc_hd lpflow level shifters, isolation cells and KAPWR cells with
ngspice, each supply rail a voltage source of its own, and writes multi-rail Liberty: one library
per cell, corner and netlist flavour (`build/lib/FLAVOUR/CORNER/CELL.lib`, FLAVOUR `c` for Magic's
C-only extraction of the kit layout, `plain` for the kit's SPICE). Every table entry is a measured
ngspice value; units, thresholds and slew derate come from the kit's Liberty header.

Built so far (issue 2, the method on the first cells): lpflow_lsbuf_lh_hl_isowell_tap_2 (A to X,
A on VPWRIN) and lpflow_inputiso1p_1 (A to X and SLEEP to X) at tt_025C_1v80 (c and plain),
tt_025C_1v80_lv1v10 and ss_125C_1v60_lv1v20 (c). What is not built yet is listed, with its reason,
in `signoff/pending`.

## Set up a fresh machine

The machine's tools (ngspice, OpenSTA's `sta`, yosys, magic and `signoff`) must be on PATH;
`make setup` adds Debian's tcllib and GNU time. Then:

    make setup models     # the main job: characterise the default cells and corners
    make setup test       # the tests: tcltest, without and with ngspice

`make signoff` then runs both sign-off configurations, and `make ci` (`bash .ci/run`) does all of
it from a clean clone, as CI does.

## signoff

PILS needs the sign-off tool `signoff` (`signoff help`), which simulates the written Liberty
again and judges it: `signoff run signoff/pils.toml` (extracted netlists, three corners) and
`signoff run signoff/pils_plain.toml` (kit SPICE, tt_025C_1v80). Its last line is the verdict, and
only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed stands on
`signoff/pending`; that is not a sign-off. PILS writes no check that signoff makes.

## Commands

    bin/pils models ?-cells "..."? ?-corners "..."? ?-flavours "c plain"? ?-jobs N?
    bin/pils decks                the filled decks and their cache keys
    bin/pils refine               grow spec/grids.tcl (a developer step, never run in CI)
    bin/pils report               reports/first-cells.md from signoff's report.json files
    bin/pils header ?-corner C?   the checked kit header that corner C measures with

## Layout

    bin/pils, lib/pils/*.tcl      the tool (Tcl 8.6, tcllib), one namespace per file
    decks/*.sp                    deck templates; decks/spiceinit is every run's .spiceinit
    spec/corners.tcl, limits.tcl  the specification's corners and bounds
    spec/grids.tcl                the committed grids, written by pils refine
    cells/CELL.tcl                what the netlist cannot say about a cell
    signoff/                      the locked specification, the two configurations, pending
    liberty/                      committed samples of the written model ([[rebuilt]])
    tests/unit, tests/sim         tcltest files; tests/cases, tests/fixtures, tests/faults
    reports/                      short reports, each naming the run that made it
    docs/review.md                the design review's findings and what covers each
