# ==================================================================================================
# ekv.test: use case 1 decks in ngspice against a second simulation
# ==================================================================================================
source [file join [file dirname [info script]] .. common.tcl]

set TAP sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2
set RELTOL 1e-3

proc within {a b tol} { return [expr {abs($a - $b) <= $tol * abs($b)}] }

test ekv-sim-1.1 {a VDDL point of vddl_sweep.sp at 125 C, reached by option temp after -40 C, equals arc.sp in a fresh
                  session at .temp 125 at the same slew, load and VDDL, within reltol} -body {
    set c [pils::cell::load $TAP c]
    set job [pils::ekv::sweep_job $c {ss_n40C_1v60_vddl ss_125C_1v60_vddl} {1.2} {0.005}]
    dict set job name test/ekv/sweep
    set corner [pils::ekv::study ss_125C_1v60_vddl]
    dict set corner rails VPWRIN 1.2
    dict set corner rails LOWLVPWR 1.2
    set deck [pils::deck::arc $c $corner results.txt [list [list [pils::corner::limit floor_slew]] {0.005}]]
    lassign [pils::run::batch [list $job [dict create name test/ekv/arc bench arc deck $deck \
        netlist [dict get $c netlist text] process ss]] 2] sweep arc
    set hot [lindex [dict get $sweep points] 1]
    set ap [lindex [dict get $arc points] 0]
    set out [list [dict get $hot temperature] [dict get $hot vddl]]
    foreach edge {rise fall} {
        lappend out [within [dict get $hot edges $edge delay] [dict get $ap edges $edge delay] $::RELTOL]
    }
    # the -40 C point differs: option temp did change the temperature
    set cold [lindex [dict get $sweep points] 0]
    lappend out [expr {abs([dict get $cold edges fall delay] / [dict get $hot edges fall delay] - 1) > 0.1}]
} -result {125 1.2 1 1 1}

test ekv-sim-2.1 {device_iv.sp at 125 C after -40 C (option temp) against a fresh .op session at .temp 125: the nfet on
                  and off, and the pfet on at positive voltages, within reltol} -body {
    lassign [pils::run::batch [list [pils::ekv::device_job sky130_fd_pr__nfet_01v8 tt {-40 125} {0.9 1.1 0.1}] \
        [pils::ekv::device_job sky130_fd_pr__pfet_01v8_hvt tt {-40 125} {0.9 1.1 0.1}]] 2] n p
    set deck [string map [list @MODELS@ [pils::corner::model_lib]] [slurp [case ekv_device_op.sp]]]
    lassign [pils::ekv::bench::Run [pils::run::build_dir test ekv_op] $deck "* no cell\n"] wall log text
    set op {}
    foreach l [pils::measure::lines $text "ekv_device_op.sp" device_op] { dict set op [lindex $l 1] [lindex $l 2] }
    set nh [lindex [dict get $n curves] 1]
    set ph [lindex [dict get $p curves] 1]
    list [dict get $nh temperature] [lindex [dict get $nh on v] 1] \
        [within [lindex [dict get $nh on id] 1] [dict get $op nfet_on] $::RELTOL] \
        [within [lindex [dict get $nh off id] 1] [dict get $op nfet_off] $::RELTOL] \
        [within [lindex [dict get $ph on id] 1] [dict get $op pfet_on] $::RELTOL] \
        [expr {[lindex [dict get [lindex [dict get $n curves] 0] on id] 1] < [lindex [dict get $nh on id] 1]}]
} -result {125 1 1 1 1 1}

cleanupTests
