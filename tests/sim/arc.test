# arc.sp in ngspice (make test-sim runs signoff extract first): the VDDL cliff as a result, not an
# error (design review R2.4); one point of the alter loop against a fresh one-point session; the
# energy of an edge against C V^2 (a hand calculation).
source [file join [file dirname [info script]] .. common.tcl]

set TAP sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2
set ISO sky130_fd_sc_hd__lpflow_inputiso1p_1

# Run the arc deck of CELL at CORNER (a corner dict) over SLEWS x LOADS (library units).
proc run_arc {cell flavour corner slews loads name} {
    set c [pils::cell::load $cell $flavour]
    set deck [pils::deck::arc $c $corner results.txt [list $slews $loads]]
    set job [dict create name "test/$name" deck $deck netlist [dict get $c netlist text] process [dict get $corner process]]
    return [list $c [lindex [pils::run::batch [list $job] 2] 0]]
}

proc at_vddl {v} {
    set corner [pils::corner::get tt_025C_1v80]
    dict set corner rails VPWRIN $v
    dict set corner rails LOWLVPWR $v
    return $corner
}

proc edge_of {result edge} { return [dict get [lindex [dict get $result points] 0] edges $edge] }

test arc-1.1 {tt/25 C, 5 fF, 100 ps, kit SPICE: at VDDL 1.0 V the shifter's X falls, in about 1.2 ns (R2.4, R1.3)} -body {
    lassign [run_arc $TAP plain [at_vddl 1.0] {0.1} {0.005} vddl1v0] c r
    set e [edge_of $r fall]
    list [dict get $e switched] [expr {[dict get $e delay] > 0.9e-9 && [dict get $e delay] < 1.6e-9}] \
        [dict get [edge_of $r rise] switched]
} -result {1 1 1}

test arc-1.2 {tt/25 C, 5 fF, 100 ps, kit SPICE: at VDDL 0.9 V the deck finishes and the fall is a result with switched 0, no delay} -body {
    lassign [run_arc $TAP plain [at_vddl 0.9] {0.1} {0.005} vddl0v9] c r
    set e [edge_of $r fall]
    list [dict get $e switched] [dict exists $e delay] [expr {[dict get $e final] > 0.18}]
} -result {0 0 1}

test arc-1.3 {a table is never written from a point that did not switch} -body {
    lassign [run_arc $TAP plain [at_vddl 0.9] {0.1} {0.005} vddl0v9] c r
    pils::table::measured $c [at_vddl 0.9] $r {0.1} {0.005}
} -returnCodes error -match glob -result {*did not switch*}

test arc-2.1 {a point inside the alter loop equals a fresh one-point session within reltol (1e-3)} -body {
    set corner [pils::corner::get tt_025C_1v80_lv1v10]
    lassign [run_arc $ISO c $corner {0.01 0.2823 1.5} {0.0005 0.0357} loop] c loop
    lassign [run_arc $ISO c $corner {0.2823} {0.0357} fresh] c fresh
    # the loop's point (0.2823 ns, 0.0357 pF) of arc A to X comes after others of the same session
    foreach p [dict get $loop points] {
        if {[dict get $p related_pin] eq "A" && abs([dict get $p input_net_transition] - 0.2823e-9) < 1e-15 &&
            abs([dict get $p total_output_net_capacitance] - 0.0357e-12) < 1e-18} { set lp $p }
    }
    set fp [lindex [dict get $fresh points] 0]
    set out {}
    foreach edge {rise fall} {
        set a [dict get $lp edges $edge delay]
        set b [dict get $fp edges $edge delay]
        lappend out [expr {abs($a - $b) <= 1e-3 * abs($b)}]
    }
    set out
} -result {1 1}

test arc-3.1 {energy: at 164.8 fF the rising edge draws C V^2 plus a little from the rails, the falling edge
              almost nothing; the written rise_power is the rest (a swapped edge or a factor 2 fails)} -body {
    set corner [pils::corner::get tt_025C_1v80]
    lassign [run_arc $ISO c $corner {0.01} {0.164805} energy] c r
    set rails [pils::cell::rails $c $corner]
    set cv2 [expr {0.164805e-12 * 1.8 * 1.8}]
    set p [lindex [dict get $r points] 0]
    set rise [pils::table::edge_energy [dict get $p edges rise] $rails]
    set fall [pils::table::edge_energy [dict get $p edges fall] $rails]
    set m [pils::table::measured $c $corner $r {0.01} {0.164805}]
    set internal [lindex [dict get $m {A X rise} energy values] 0 0]
    list [expr {$rise / $cv2 > 1.0 && $rise / $cv2 < 1.15}] [expr {abs($fall) < 0.15 * $cv2}] \
         [expr {abs($internal * 1e-12 - ($rise - $cv2)) < 1e-18}]
} -result {1 1 1}

test arc-4.1 {a session's peak RSS stays flat when its number of points doubles (R3.5), and each point is one transient} -body {
    set corner [pils::corner::get tt_025C_1v80]
    lassign [run_arc $ISO c $corner {0.01 0.1} {0.0005 0.005} rss4] c four
    lassign [run_arc $ISO c $corner {0.01 0.05 0.1 0.2} {0.0005 0.005} rss8] c eight
    set a [dict get $four peak_rss_kb]
    set b [dict get $eight peak_rss_kb]
    list [expr {$a > 0 && $b < 1.1 * $a}] [expr {$b < 2097152}] [dict get $four transients] [dict get $eight transients]
} -result {1 1 8 16}

test arc-5.1 {both flavours at tt_025C_1v80 are written to their own files and name different netlists (R1.2)} -body {
    set out [file join [tcltest::temporaryDirectory] pils_lib]
    set paths [pils::models::build [list [list $TAP tt_025C_1v80 c] [list $TAP tt_025C_1v80 plain]] "tests/sim/arc.test arc-5.1" {} $out]
    set sums [lmap p $paths { regexp -inline {sha256 [0-9a-f]{64}} [slurp $p] }]
    list [lmap p $paths { lindex [file split $p] end-2 }] [expr {[lindex $sums 0] ne [lindex $sums 1]}] \
         [regexp {library \(pils_c_sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2_tt_025C_1v80\)} [slurp [lindex $paths 0]]]
} -cleanup {
    file delete -force $out
} -result {{c plain} 1 1}

cleanupTests
