# ==================================================================================================
# pending.test: rows that may and may not stand on signoff/pending
# ==================================================================================================
source [file join [file dirname [info script]] .. common.tcl]

set CONFIGS {pils pils_plain}
set CELL sky130_fd_sc_hd__lpflow_inputiso1p_1
proc verdict {key {reason "a reason"}} { return [expr {[pils::pending::judge $key $reason $::CONFIGS] eq "" ? "stands" : "fails"}] }

test pending-1.1 {the four row forms that leaked past the first check fail} -body {
    list [verdict pils:arcs] [verdict pils*:arcs:*] [verdict pils:arcs:$CELL/*] [verdict pils:arcs:$CELL/tt_025C_1v80/*/A-X/rise]
} -result {fails fails fails fails}

test pending-1.2 {rows under the reference check fail, with or without an item} -body {
    list [verdict pils:reference] [verdict pils_plain:reference:tt_025C_1v80] [verdict pils*:reference:*]
} -result {fails fails fails}

test pending-1.3 {a capacitance, leakage, energy or setup item, an omitted: row and a present row stand} -body {
    list [verdict pils:arcs:$CELL/tt_025C_1v80/capacitance/A] [verdict pils:arcs:$CELL/*/leakage/*] \
         [verdict pils:arcs:$CELL/*/energy/X] [verdict pils:arcs:$CELL/tt_025C_1v80/setup/D] \
         [verdict "omitted:ekv/tap_2/ss_n40C/fall" "worst unseen error 7.2%"] [verdict pils:liberty:$CELL/tt_025C_1v80/present]
} -result {stands stands stands stands stands stands}

test pending-1.4 {a delay or slew item by name fails} -body {
    list [verdict pils:arcs:$CELL/tt_025C_1v80/delay/A-X/rise] [verdict pils:arcs:$CELL/tt_025C_1v80/slew/A-X/fall/between]
} -result {fails fails}

test pending-1.5 {rows keyed with a gate of the project's own, or of unknown form, fail} -body {
    list [verdict gate:ekv-unseen-points] [verdict fit:tap_2] [verdict sta:timed-paths] [verdict justakey]
} -result {fails fails fails fails}

test pending-1.6 {a row with no reason fails; a check that signoff lacks fails; a mutant key is SEED-NN} -body {
    list [verdict unbuilt:use-case-4 ""] [verdict pils:arc:x] [verdict mutant:20261220-07] [verdict mutant:seven]
} -result {fails fails stands fails}

test pending-2.1 {patterns meet where one string matches both, in either order} -body {
    list [pils::pending::meet a*c abc] [pils::pending::meet abc a*c] [pils::pending::meet a*c abd] \
         [pils::pending::meet *x* *delay*] [pils::pending::meet cell/*/A *delay*] [pils::pending::meet cell/k/cap *delay*] \
         [pils::pending::meet "" *] [pils::pending::meet ab ""]
} -result {1 1 0 1 1 0 1 0}

test pending-2.2 {a segment wildcard does not cross a /, a key's * does} -body {
    list [pils::pending::meet a/b "\x01"] [pils::pending::meet ab "\x01"] [pils::pending::meet a*b "\x01/\x01"] \
         [pils::pending::meet c/*/leakage/* "\x01/\x01/delay/\x01-\x01/rise/\x01"] \
         [pils::pending::meet c/*/A-X/rise "\x01/\x01/delay/\x01-\x01/rise"]
} -result {0 1 1 0 1}

test pending-3.1 {the committed list passes, line numbers name a bad row, and a missing list fails} -body {
    set path [file join [tcltest::temporaryDirectory] pending_case]
    spit $path "# comment\n\nunbuilt:x  not yet\npils:arcs  all of it\n"
    list [pils::pending::check [file join $::pils::root signoff pending]] [pils::pending::check $path] \
         [catch {pils::pending::check [file join [tcltest::temporaryDirectory] no_pending]}]
} -cleanup {
    file delete -force $path
} -match glob -result {{} {{line 4: pils:arcs: a row for the whole arcs check*}} 1}

test pending-4.1 {left-out parts and omitted: rows: both ways, and a missing file fails} -body {
    set dir [file join [tcltest::temporaryDirectory] pils_omitted]
    file mkdir $dir
    spit [file join $dir omitted.txt] "# generated\ncell/A-X/fall/tt  worst unseen error 8.20%\n"
    spit [file join $dir ok] "omitted:ekv/cell/A-X/fall/tt  worst unseen error 8.20%\n"
    spit [file join $dir missing] "unbuilt:x  not yet\n"
    spit [file join $dir stale] "omitted:ekv/cell/A-X/fall/tt  8.20%\nomitted:ekv/cell/A-X/rise/tt  it passes now\n"
    list [pils::pending::omitted_agree [file join $dir ok] [file join $dir omitted.txt] ekv] \
         [llength [pils::pending::omitted_agree [file join $dir missing] [file join $dir omitted.txt] ekv]] \
         [llength [pils::pending::omitted_agree [file join $dir stale] [file join $dir omitted.txt] ekv]] \
         [catch {pils::pending::omitted_agree [file join $dir ok] [file join $dir none.txt] ekv}]
} -cleanup {
    file delete -force $dir
} -result {{} 1 1 1}

cleanupTests
