# ==================================================================================================
# study.test: shipped corners and the kit study's report
# ==================================================================================================
source [file join [file dirname [info script]] .. common.tcl]

set iso  sky130_fd_sc_hd__lpflow_inputiso1p_1
set tap2 sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2

# A kit folder of header-only files under the test's temporary folder, as PDK_ROOT
proc fake_kit {files} {
    set root [file join [tcltest::temporaryDirectory] fake_pdk_[incr ::fakeKits]]
    set dir [file join $root sky130A libs.ref sky130_fd_sc_hd lib]
    foreach {name from to} $files {
        set text [string map [list $from $to] [slurp [fixture sky130_fd_sc_hd__tt_025C_1v80.header.lib]]]
        spit [file join $dir sky130_fd_sc_hd__$name.lib] $text
    }
    return $root
}
proc with_pdk {root script} {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $root
    set code [catch {uplevel 1 $script} r]
    set ::env(PDK_ROOT) $saved
    return -code $code $r
}

# ---- corners from shipped files ------------------------------------------------------------------

test study-1.1 {a _ccsnoise file name gives its own corner: own header and rails, the twin's delay limit} -body {
    set cn [pils::corner::shipped [pils::corner::shipped_name [pils::kit::kit_file ff_n40C_1v95_ccsnoise]]]
    set c [pils::corner::get $cn]
    list $cn [dict get $c process] [dict get $c temperature] [dict get $c rails VPWR] [dict get $c rails VPWRIN] \
         [file tail [dict get $c header file]] [dict get $c delay_limit] [dict get $c flavours] \
         [expr {$cn in [pils::corner::names]}]
} -result {ff_n40C_1v95_ccsnoise ff -40 1.95 1.95 sky130_fd_sc_hd__ff_n40C_1v95_ccsnoise.lib 4e-9 {c plain} 0}

test study-1.2 {two shipped corners keep their own temperature, rails and delay limit, whichever is made first} -body {
    set out {}
    foreach order {{ss_100C_1v60 ff_100C_1v65} {ff_100C_1v65 ss_100C_1v60}} {
        foreach cn $order { pils::corner::shipped $cn }
        foreach cn {ss_100C_1v60 ff_100C_1v65} {
            set c [pils::corner::get $cn]
            lappend out [list [dict get $c temperature] [dict get $c rails VPWR] [dict get $c delay_limit]]
        }
    }
    set out
} -result {{100 1.6 1e-8} {100 1.65 4e-9} {100 1.6 1e-8} {100 1.65 4e-9}}

test study-1.3 {a file name of an unknown form fails} -body {
    list [catch {pils::corner::shipped_name sky130_fd_sc_hd__tt_25C_1v8.lib} e1] [string match {*not of the form*} $e1] \
         [catch {pils::corner::shipped_name sky130_fd_sc_hd__typical.lib} e2] [string match {*not of the form*} $e2] \
         [catch {pils::corner::shipped_name sky130_fd_sc_hd.lib} e3] [string match {*not named KIT__CORNER.lib*} $e3]
} -result {1 1 1 1 1 1}

test study-1.4 {the made-up kit nokit fails} -body {
    pils::corner::shipped_name nokit__tt_025C_1v80.lib
} -returnCodes error -match glob -result {*unknown kit 'nokit'*}

test study-1.5 {a corner the kit does not ship is not admitted, and one never admitted is not a corner} -body {
    list [catch {pils::corner::shipped tt_150C_1v80} e1] [string match {*ships no Liberty file*} $e1] \
         [catch {pils::corner::get ss_n40C_1v35} e2] [string match {*no corner ss_n40C_1v35*} $e2]
} -result {1 1 1 1}

test study-1.6 {a _ccsnoise file whose twin is missing, or whose twin's rails differ, fails} -body {
    set lone [fake_kit {tt_025C_1v80_ccsnoise {} {}}]
    set other [fake_kit {tt_025C_1v80_ccsnoise {} {} tt_025C_1v80 {voltage_map("VPB", 1.8000000000)} {voltage_map("VPB", 1.7000000000)}}]
    set same [fake_kit {tt_025C_1v80_ccsnoise {} {} tt_025C_1v80 {} {}}]
    list [catch {with_pdk $lone { pils::corner::shipped tt_025C_1v80_ccsnoise }} e1] [string match {*no twin file*} $e1] \
         [catch {with_pdk $other { pils::corner::shipped tt_025C_1v80_ccsnoise }} e2] [string match {*differ in temperature, rails*} $e2] \
         [with_pdk $same { pils::corner::shipped tt_025C_1v80_ccsnoise }]
} -result {1 1 1 1 tt_025C_1v80_ccsnoise}

test study-1.7 {a _ccsnoise corner is built in its twin's session; a corner of other rails is not} -body {
    foreach cn {ff_n40C_1v95 ff_n40C_1v95_ccsnoise ff_n40C_1v76} { pils::corner::shipped $cn }
    lmap s [pils::models::sessions [pils::models::triples [list $iso] {ff_n40C_1v95 ff_n40C_1v95_ccsnoise ff_n40C_1v76} plain]] {
        lindex $s 2
    }
} -result {{ff_n40C_1v95 ff_n40C_1v95_ccsnoise} ff_n40C_1v76}

# ---- configurations ------------------------------------------------------------------------------

test study-2.1 {a configuration has the corner's rails, the locked bias and levels, and parasitics c only when extracted} -body {
    pils::corner::shipped ss_100C_1v60
    set libs [pils::study::libs c ss_100C_1v60 [list $iso $tap2]]
    set c [pils::study::config c ss_100C_1v60 [list $iso $tap2] $libs]
    set p [pils::study::config plain ss_100C_1v60 [list $iso] [pils::study::libs plain ss_100C_1v60 [list $iso]]]
    list [regexp -line {^vdd = 1.6$} $c] [regexp -line {^temp = 100$} $c] [regexp -line {^params = \{vddl = 1.6\}$} $c] \
         [regexp -line {^process = "ss"$} $c] \
         [regexp -line {^bias = \{LOWLVPWR = "vddl", VPWRIN = "vddl", KAPWR = "vdd"\}$} $c] \
         [regexp -line {^levels = \{A = \[0, "vddl"\]\}$} $c] [regexp -line {^parasitics = "c"$} $c] \
         [string match "*build/kit-study/lib/c/ss_100C_1v60/$tap2.lib*" $c] \
         [regexp -line {^parasitics} $p] [regexp -line {^levels} $p]
} -result {1 1 1 1 1 1 1 1 0 0}

test study-2.2 {signoff validates a written configuration} -body {
    pils::corner::shipped ff_100C_1v95
    set name kit-study_test_[pid]
    set path [file join $::pils::root build kit-study $name.toml]
    pils::run::write_file $path [pils::study::config c ff_100C_1v95 [list $tap2] [pils::study::libs c ff_100C_1v95 [list $tap2]]]
    set code [catch {pils::study::validate $name} e]
    file delete $path
    list $code $e
} -result {0 {}}

test study-2.3 {a limits file with a value never closed, or with no bias, fails} -body {
    list [catch {pils::study::toml_entries [case study_limits_unclosed.toml]} e1] [string match {*cells is not closed*} $e1] \
         [catch {pils::study::locked c [list $tap2] [case study_limits_no_bias.toml]} e2] [string match {*gives no bias*} $e2]
} -result {1 1 1 1}

# ---- signoff's report.json and reference csv -----------------------------------------------------

test study-3.1 {median: odd and even counts, any order} -body {
    list [pils::study::median {3 1 2}] [pils::study::median {2 3 1}] [pils::study::median {4 1 3 2}] \
         [pils::study::median {1 2 3 4}] [pils::study::median {-5 7}]
} -result {2 2 2.5 2.5 1.0}

# Hand calculation of study_reference_ok.csv, error = (own - kit) / kit:
#   iso:  cell_rise -10%, -15%; cell_fall +20%; rise_transition -20%; fall_transition +10%
#   tap2: cell_rise  +3%;       cell_fall -30%; rise_transition  +4%; fall_transition -12%
#   signed per kind: cell_rise median(-15, -10, 3) = -10; cell_fall (-30 + 20) / 2 = -5;
#   rise_transition (-20 + 4) / 2 = -8; fall_transition (-12 + 10) / 2 = -1
#   unsigned: iso median(10, 10, 15, 20, 20) = 15; tap2 (4 + 12) / 2 = 8; all 9 entries: 12
test study-3.2 {the reference csv gives the hand-calculated medians and signed errors, in either row order} -body {
    set rows [pils::study::read_reference [case study_reference_ok.csv]]
    set out {}
    foreach r [list $rows [lreverse $rows]] {
        set s [pils::study::summary $r [list $iso $tap2]]
        lappend out [dict get $s entries] [format %.3f [dict get $s median]] \
            [lmap c [list $iso $tap2] { format %.3f [dict get $s cells $c] }] \
            [lmap k {cell_rise cell_fall rise_transition fall_transition} { format %.3f [dict get $s kinds $k] }]
    }
    set out
} -result {9 12.000 {15.000 8.000} {-10.000 -5.000 -8.000 -1.000} 9 12.000 {15.000 8.000} {-10.000 -5.000 -8.000 -1.000}}

test study-3.2a {a negative delay keeps its sense: a PILS edge earlier than the kit's is faster} -body {
    set rows {
        {a A-X cell_rise 0 -21.0 -20.0}  {a A-X cell_fall 0 110.0 100.0}
        {a A-X rise_transition 0 45.0 50.0}  {a A-X fall_transition 0 50.0 40.0}
    }
    set s [pils::study::summary $rows a]
    list [format %.3f [dict get $s median]] \
        [lmap k {cell_rise cell_fall rise_transition fall_transition} { format %.3f [dict get $s kinds $k] }]
} -result {10.000 {-5.000 10.000 -10.000 25.000}}

test study-3.3 {a csv with CR LF line ends, as Python writes it, reads the same} -body {
    set path [file join [tcltest::temporaryDirectory] reference_crlf.csv]
    set f [open $path w]; fconfigure $f -translation crlf; puts -nonewline $f [slurp [case study_reference_ok.csv]]; close $f
    expr {[pils::study::read_reference $path] eq [pils::study::read_reference [case study_reference_ok.csv]]}
} -result 1

test study-3.4 {the csv's median must be signoff's figure: just within and just past 0.01 points} -body {
    set s [pils::study::summary [pils::study::read_reference [case study_reference_ok.csv]] [list $iso $tap2]]
    list [catch {pils::study::agree $s 12.009 x}] [catch {pils::study::agree $s 11.991 x}] \
         [catch {pils::study::agree $s 12.011 x} e] [string match {*12.0000%*12.0110%*} $e] [catch {pils::study::agree $s 11.989 x}]
} -result {0 0 1 1 1}

test study-3.5 {a cell asked for with no entry, an entry of a cell not asked for, or another table kind fails} -body {
    set rows [pils::study::read_reference [case study_reference_ok.csv]]
    list [catch {pils::study::summary $rows [list $iso $tap2 sky130_fd_sc_hd__lpflow_isobufsrc_8]} e1] [string match {*no entry of*isobufsrc_8*} $e1] \
         [catch {pils::study::summary $rows [list $iso]} e2] [string match {*lsbuf_lh_hl_isowell_tap_2, which was not asked for*} $e2] \
         [catch {pils::study::summary [list {a A-X rise_power 0 1.0 1.0}] a} e3] [string match {*rise_power*} $e3]
} -result {1 1 1 1 1 1}

# Hand calculation of study_report_ok.json's arcs items: 6 items, 4 passed; delay and slew items 4,
# 3 passed; |table / ngspice - 1|: iso delay 1%, iso slew 3%, tap2 delay 10% (failed), tap2 slew 4%.
test study-3.6 {report.json gives the kit median, the arcs counts and the worst delay or slew, in either item order} -body {
    set out {}
    foreach f {study_report_ok.json study_report_reversed.json} {
        set r [pils::study::read_report [case $f] ss_100C_1v60 extracted]
        set a [dict get $r arcs]
        lappend out [dict get $r median] [dict get $r reference] [dict get $a items] [dict get $a passed] \
            [dict get $a timing] [dict get $a timing_passed] [format %.2f [lindex [dict get $a worst] 0]] \
            [lindex [split [lindex [dict get $a worst] 1] /] 0] [llength [dict get $a missed]]
    }
    set out
} -result [list 12.0 fail 6 4 4 3 10.00 $tap2 2 12.0 fail 6 4 4 3 10.00 $tap2 2]

test study-3.7 {a missing or garbled report.json fails} -body {
    set out {}
    foreach {f pattern} {
        study_report_missing.json      {*no *study_report_missing.json}
        study_report_garbled.json      {*cannot be read*}
        study_report_no_figure.json    {*gives no number kit_median_error_ss_100C_1v60_extracted_pct}
        study_report_reference_error.json {*reference ss_100C_1v60/extracted has status 'error'*}
        study_report_no_arcs.json      {*has no arcs check}
    } {
        lappend out [catch {pils::study::read_report [case $f] ss_100C_1v60 extracted} e] [string match $pattern $e]
    }
    lappend out [catch {pils::study::read_report [case study_report_ok.json] ss_100C_1v60 plain} e] \
        [string match {*no reference item ss_100C_1v60/plain} $e]
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test study-3.8 {a missing or garbled reference csv fails} -body {
    set out {}
    foreach {f pattern} {
        study_reference_missing.csv      {*no *study_reference_missing.csv}
        study_reference_wrong_header.csv {*does not open with cell,arc,timing_type,table,index,own_ps,kit_ps}
        study_reference_short_line.csv   {*line 4 has 6 fields, not 7}
        study_reference_not_number.csv   {*line 3 gives own_ps 'nan'*}
        study_reference_kit_zero.csv     {*line 3 gives own_ps '85.000' and kit_ps '0.000'}
    } {
        lappend out [catch {pils::study::read_reference [case $f]} e] [string match $pattern $e]
    }
    set empty [file join [tcltest::temporaryDirectory] reference_empty.csv]
    spit $empty "cell,arc,timing_type,table,index,own_ps,kit_ps\n"
    lappend out [catch {pils::study::read_reference $empty} e] [string match {*has no entry} $e]
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test study-3.9 {a report.json made from other Liberty than the files on disk fails} -body {
    set dir [file join [tcltest::temporaryDirectory] fresh]
    spit [file join $dir a.lib] "library (a) {}\n"
    set lib [pils::run::relative [file join $dir a.lib]]
    set sum [lindex [pils::run::sha256_files [list [file join $dir a.lib]]] 0]
    list [catch {pils::study::fresh x [dict create inputs [list $lib $sum]] [list $lib]}] \
         [catch {pils::study::fresh x [dict create inputs [list $lib [string repeat 0 64]]] [list $lib]} e] \
         [string match {*was not made from*a.lib as it is now*} $e] \
         [catch {pils::study::fresh x [dict create inputs {}] [list $lib]}]
} -result {0 1 1 1}

# ---- the map and the report ----------------------------------------------------------------------

test study-4.1 {a corner follows a netlist within signoff's bound, not just past it} -body {
    set lim [dict create reference_extracted_pct 10 reference_plain_pct 25]
    list [pils::study::follows 10.0 25.0 $lim] [pils::study::follows 10.01 25.0 $lim] \
         [pils::study::follows 10.0 25.01 $lim] [pils::study::follows 10.01 25.01 $lim] \
         [pils::study::follows 9.0 "" $lim] [pils::study::follows "" "" $lim]
} -result {{extracted and plain} plain extracted neither extracted {not judged}}

test study-4.2 {a _ccsnoise run against its twin: the same kit entries, one that differs, other entries} -body {
    set rows [pils::study::read_reference [case study_reference_ok.csv]]
    set moved [lreplace $rows 0 0 [lreplace [lindex $rows 0] 5 5 101.0]]
    list [pils::study::twins $rows [lreverse $rows]] [pils::study::twins $moved $rows] [pils::study::twins $rows $moved] \
         [pils::study::twins [lrange $rows 1 end] $rows]
} -result {0 1 1 -1}

test study-4.3 {the report gives the hand-calculated figures, the class of the corner and its run} -body {
    set r [pils::study::read_report [case study_report_ok.json] ss_100C_1v60 extracted]
    set rows [pils::study::read_reference [case study_reference_ok.csv]]
    set s [pils::study::summary $rows [list $iso $tap2]]
    set results [dict create {c ss_100C_1v60} [dict create name kit-study_c_ss_100C_1v60 cells [list $iso $tap2] report $r summary $s rows $rows]]
    set lim [dict create reference_extracted_pct 10 reference_plain_pct 25 arc_error_pct 5 arc_error_ps 2]
    pils::corner::shipped ss_100C_1v60
    set md [pils::study::report $results {} [list $iso $tap2] ss_100C_1v60 c "pils kit-study (test)" $lim test]
    list [string match {*| ss_100C_1v60 | 12.0% | not run | neither |*} $md] \
         [string match {*| ss_100C_1v60 | c | 12.0% | fail | 15.0% | 8.0% | 9 | kit-study_c_ss_100C_1v60 |*} $md] \
         [string match {*| ss_100C_1v60 | c | -10.0% | -5.0% | -8.0% | -1.0% | kit-study_c_ss_100C_1v60 |*} $md] \
         [string match {*| ss_100C_1v60 | c | 4 of 6 | 3 of 4 | 10.00% | delay/A-X/fall (lpflow_lsbuf_lh_hl_isowell_tap_2) |*} $md] \
         [string match {*At 1 run a delay or slew item missed*} $md] \
         [string match {*Generated file: written by `pils kit-study (test)`*} $md]
} -result {1 1 1 1 1 1}

test study-4.4 {a part that could not be written is listed with its error, and its corner's median says over how many cells} -body {
    set r [pils::study::read_report [case study_report_ok.json] ss_100C_1v60 extracted]
    set rows [lmap row [pils::study::read_reference [case study_reference_ok.csv]] { expr {[lindex $row 0] eq $iso ? $row : [continue]} }]
    set s [pils::study::summary $rows [list $iso]]
    set results [dict create {c ss_100C_1v60} [dict create name kit-study_c_ss_100C_1v60 cells [list $iso] report $r summary $s rows $rows]]
    set missing [dict create [list $tap2 c ss_100C_1v60] "pils: the output did not switch"]
    set lim [dict create reference_extracted_pct 10 reference_plain_pct 25 arc_error_pct 5 arc_error_ps 2]
    pils::corner::shipped ss_100C_1v60
    set md [pils::study::report $results $missing [list $iso $tap2] ss_100C_1v60 c "pils kit-study (test)" $lim test]
    list [string match {*| ss_100C_1v60 | 12.0% (1 of 2 cells) | not run | neither |*} $md] \
         [string match {*| 15.0% | not written | 5 |*} $md] \
         [string match {*| lpflow_lsbuf_lh_hl_isowell_tap_2 | ss_100C_1v60 (10 ns) | c | pils: the output did not switch |*} $md]
} -result {1 1 1}

foreach f [glob -nocomplain -directory [tcltest::temporaryDirectory] fresh fake_pdk_* reference_*.csv] { file delete -force $f }
cleanupTests
