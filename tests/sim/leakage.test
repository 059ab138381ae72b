# ==================================================================================================
# leakage.test: the leakage bench in ngspice
# ==================================================================================================
# Held states with and without their .nodeset (design review R2.1), the second method and the
# swapped-reads patch (R1.5), a state that does not converge, one power against a hand calculation and
# against the arc deck's DC state, option temp against a fresh session, and one check session.
source [file join [file dirname [info script]] .. common.tcl]

set TAP sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2
set ISO sky130_fd_sc_hd__lpflow_inputiso1p_1

# Run the MODE deck of CELL at corner CN over TEMPS, its text passed through EDIT; returns
# {c corner states rows result}.
proc run_leakage {cell flavour cn temps mode name {edit {}}} {
    set c [pils::cell::load $cell $flavour]
    set corner [pils::corner::get $cn]
    set states [pils::leakage::states $c $corner]
    lassign [pils::leakage::deck $c $corner $temps $states $mode] text plan
    if {$edit ne ""} { set text [{*}$edit $text] }
    set bench [expr {$mode eq "loop" ? "leakage" : "leakage_check"}]
    set job [dict create name "test/$name" bench $bench deck $text netlist [dict get $c netlist text] process [dict get $corner process]]
    set r [lindex [pils::run::batch [list $job] 2] 0]
    set rows [pils::leakage::figures $c $corner $states $plan $r "deck test/$name"]
    return [list $c $corner $states $rows $r]
}

proc row_of {rows name} {
    foreach r $rows { if {[dict get $r name] eq $name} { return $r } }
    error "no row $name"
}

proc no_nodeset {text} {
    if {![regsub {\n\.nodeset [^\n]*} $text "\n* .nodeset taken out by the test" text]} { error "the deck has no .nodeset" }
    return $text
}

proc no_noopiter {text} {
    if {![regsub -all {\noption noopiter\n} $text "\n" text]} { error "the deck has no option noopiter" }
    return $text
}

# ---- held states (R2.1) --------------------------------------------------------------------------

test leakage-sim-1.1 {ss, 125 C: with its .nodeset each held state stands, and the two give different VPWR currents} -body {
    lassign [run_leakage $TAP c ss_125C_1v60_lv1v20 {125} loop tap_ss125] c corner states rows
    set h0 [row_of $rows "VPWRIN off, X held at 0"]
    set h1 [row_of $rows "VPWRIN off, X held at 1"]
    list [dict get $h0 status] [dict get $h1 status] \
         [expr {abs([dict get $h0 current VPWR] - [dict get $h1 current VPWR]) > 0.05 * [dict get $h1 current VPWR]}]
} -result {ok ok 1}

test leakage-sim-1.2 {ss, 125 C: without the .nodeset the held states' .op lands on the latch's symmetric point and fails} -body {
    lassign [run_leakage $TAP c ss_125C_1v60_lv1v20 {125} loop tap_ss125_no_nodeset no_nodeset] c corner states rows
    lmap name {"VPWRIN off, X held at 0" "VPWRIN off, X held at 1"} {
        set r [row_of $rows $name]
        list [dict get $r status] [expr {abs([lindex [dict get $r latch] 0] - [lindex [dict get $r latch] 1]) < 0.01}] \
             [string match {*0 V apart, under 0.9 x 1.6 V*} [dict get $r reason]]
    }
} -result {{failed 1 1} {failed 1 1}}

# ---- the second method (R1.5) --------------------------------------------------------------------

test leakage-sim-2.1 {ss, 125 C: each rail's source current equals the sum of its devices' terminal currents within 5%} -body {
    lassign [run_leakage $TAP c ss_125C_1v60_lv1v20 {125} loop tap_ss125] c corner states rows
    set n 0
    foreach r $rows { incr n [dict size [dict get $r second]] }
    list $n [pils::leakage::second_misses $rows "deck test/tap_ss125"]
} -result {14 {}}

test leakage-sim-2.2 {with the VPWR and VPWRIN reads exchanged (tests/faults/leakage_swapped_reads.patch) the second method misses} -body {
    set copy [file join [tcltest::temporaryDirectory] swapped]
    file delete -force $copy
    file mkdir $copy
    file copy [file dirname $::pils::here] [file join $copy lib]
    exec patch -p1 -d $copy -i [file join $::pils_tests faults leakage_swapped_reads.patch]
    set hadRoot [info exists ::env(PILS_ROOT)]
    set i [interp create]
    $i eval [list set ::env(PILS_ROOT) $::pils::root]
    $i eval [list lappend ::auto_path [file join $copy lib]]
    $i eval {package require pils}
    set misses [$i eval [list apply {{cell} {
        set c [pils::cell::load $cell c]
        set corner [pils::corner::get ss_125C_1v60_lv1v20]
        set states [pils::leakage::states $c $corner]
        lassign [pils::leakage::deck $c $corner {125} $states loop] text plan
        set job [dict create name test/tap_ss125 bench leakage deck $text netlist [dict get $c netlist text] process ss]
        set r [lindex [pils::run::batch [list $job] 1] 0]
        pils::leakage::second_misses [pils::leakage::figures $c $corner $states $plan $r x] x
    }} $TAP]]
    interp delete $i
    lsort -unique [lmap m $misses { lindex $m 1 }]
} -cleanup {
    if {!$hadRoot} { unset -nocomplain ::env(PILS_ROOT) }
    file delete -force $copy
} -result {VPWR VPWRIN}

# ---- convergence ---------------------------------------------------------------------------------

test leakage-sim-3.1 {tt, 25 C: a plain .op by the direct Newton solve leaves 8 pA on VGND; the state fails and gives no value} -body {
    lassign [run_leakage $ISO c tt_025C_1v80 {25} loop iso_tt25_direct no_noopiter] c corner states rows
    set r [row_of $rows !A&SLEEP]
    list [dict get $r status] [dict get $r current] [string match {*did not converge*} [dict get $r reason]]
} -result {failed {} 1}

test leakage-sim-3.2 {tt, 25 C: from gmin stepping the same state converges} -body {
    lassign [run_leakage $ISO c tt_025C_1v80 {25} loop iso_tt25] c corner states rows
    set r [row_of $rows !A&SLEEP]
    list [dict get $r status] [expr {abs([dict get $r residual]) < 1e-15}]
} -result {ok 1}

# ---- one figure against a hand calculation and a second deck -------------------------------------

test leakage-sim-4.1 {ss, 125 C, !A: VPWR's power against a hand calculation and against the arc deck's DC state} -body {
    lassign [run_leakage $TAP c ss_125C_1v60_lv1v20 {125} loop tap_ss125] c corner states rows r
    set m [lindex [dict get [lindex [dict get $r temperatures] 0] states] 0]
    set row [row_of $rows !A]
    # printed current_VPWR is about -73.77 pA: VPWR delivers 73.77 pA at 1.60 V, 118.0 pW, 0.1180 nW
    set printed [dict get $m current VPWR]
    set hand [expr {1.60 * -$printed / 1e-9}]
    set lib [pils::leakage::liberty [file join $::pils::root liberty c ss_125C_1v60_lv1v20 $TAP.lib] $TAP]
    foreach l [dict get $lib leakage] {
        if {[dict get $l when] eq "!A" && [dict get $l pg_pin] eq "VPWR"} { set arc [dict get $l value] }
    }
    list [expr {abs($printed + 73.77e-12) < 0.05e-12}] [expr {abs([dict get $row power VPWR] - $hand) < 1e-6 * $hand}] \
         [expr {abs([dict get $row power VPWR] - 0.1180) < 0.0001}] [expr {abs([dict get $row power VPWR] - $arc) < 0.05 * $arc}]
} -result {1 1 1 1}

test leakage-sim-4.2 {option temp inside a session equals a fresh session at that temperature} -body {
    lassign [run_leakage $TAP c ss_125C_1v60_lv1v20 {125} loop tap_ss125] c corner states fresh
    lassign [run_leakage $TAP c ss_125C_1v60_lv1v20 {25 125} loop tap_ss25_125] c corner states both
    set out {}
    foreach a $fresh {
        if {[dict get $a status] ne "ok"} continue
        foreach b $both {
            if {[dict get $b temperature] != 125 || [dict get $b name] ne [dict get $a name]} continue
            dict for {port i} [dict get $a current] {
                lappend out [expr {abs([dict get $b current $port] - $i) <= 1e-3 * abs($i) + 1e-15}]
            }
        }
    }
    lsort -unique $out
} -result 1

# ---- the direct-run check ------------------------------------------------------------------------

test leakage-sim-5.1 {one check session by the other route against the committed plain Liberty of inputiso1p_1} -body {
    lassign [run_leakage $ISO plain tt_025C_1v80 {25} check iso_check] c corner states rows
    set lib [pils::leakage::liberty [file join $::pils::root liberty plain tt_025C_1v80 $ISO.lib] $ISO]
    set check [pils::leakage::check_rows $c $corner $lib $rows "deck test/iso_check"]
    list [llength $check] [lsort -unique [lmap r $check { dict get $r pass }]]
} -result {9 1}

cleanupTests
