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

test ekv-sim-1.2 {the sweep's slow fall (VDDL 1.0 V, 5 fF, tt, 25 C) within 0.1% of a converged run (reltol 1e-4, 0.25 ps
                  largest step); the old cap of 1/800 of the windows read it 0.22% short} -body {
    set c [pils::cell::load $TAP c]
    set job [pils::ekv::sweep_job $c tt_025C_1v80_vddl {1.0} {0.005}]
    dict set job name test/ekv/sweep_step
    lassign [pils::run::batch [list $job] 1] sweep
    set deck [string map [list @MODELS@ [pils::corner::model_lib]] [slurp [case ekv_sweep_converged.sp]]]
    lassign [pils::ekv::bench::Run [pils::run::build_dir test ekv_converged] $deck [dict get $c netlist text]] wall log text
    set ref {}
    foreach l [pils::measure::lines $text ekv_sweep_converged.sp sweep_converged] { dict set ref [lindex $l 1] [lindex $l 2] }
    set p [lindex [dict get $sweep points] 0]
    list [format %g [dict get $p vddl]] [format %g [dict get $p total_output_net_capacitance]] [expr {[dict get $ref start] > 1.62}] \
        [within [dict get $p edges fall delay] [dict get $ref cell_fall] 1e-3]
} -result {1 5e-15 1 1}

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
        [within [lindex [dict get $nh on is] 1] [dict get $op nfet_on] $::RELTOL] \
        [within [lindex [dict get $nh off is] 1] [dict get $op nfet_off] $::RELTOL] \
        [within [lindex [dict get $ph on is] 1] [dict get $op pfet_on] $::RELTOL] \
        [expr {[lindex [dict get [lindex [dict get $n curves] 0] on is] 1] < [lindex [dict get $nh on is] 1]}]
} -result {125 1 1 1 1 1}

test ekv-sim-2.2 {device_iv.sp reads the channel current: ss, -40 C, nfet_01v8, VGS = 0, VDS = 0.1 V equals the source
                  current of an .op session within 1% and is more than 100 times under its drain current} -body {
    set job [pils::ekv::device_job sky130_fd_pr__nfet_01v8 ss {-40} {0.1 0.2 0.1}]
    dict set job name test/ekv/source_current
    lassign [pils::run::batch [list $job] 1] r
    set deck [string map [list @MODELS@ [pils::corner::model_lib]] [slurp [case ekv_source_current.sp]]]
    lassign [pils::ekv::bench::Run [pils::run::build_dir test ekv_source_current] $deck "* no cell\n"] wall log text
    set op {}
    foreach l [pils::measure::lines $text "ekv_source_current.sp" source_current] { dict set op [lindex $l 1] [lindex $l 2] }
    set cv [lindex [dict get $r curves] 0]
    set channel [lindex [dict get $cv off is] 0]
    list [dict get $cv temperature] [lindex [dict get $cv off v] 0] [within $channel [dict get $op source] 0.01] \
        [expr {[dict get $op drain] > 100 * $channel}]
} -result {-40 0.1 1 1}

cleanupTests
