# ==================================================================================================
# arc.test: arc.sp in ngspice
# ==================================================================================================
source [file join [file dirname [info script]] .. common.tcl]

set TAP sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2
set ISO sky130_fd_sc_hd__lpflow_inputiso1p_1

# Run the arc deck of CELL at CORNER (a corner dict) over SLEWS x LOADS (library units).
proc run_arc {cell flavour corner slews loads name} {
    set c [pils::cell::load $cell $flavour]
    set deck [pils::deck::arc $c $corner results.txt [list $slews $loads]]
    set job [dict create name "test/$name" bench arc deck $deck netlist [dict get $c netlist text] process [dict get $corner process]]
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

test arc-3.1 {internal energy of A rising to X at 164.8 fF: the written rise_power against a hand calculation from
              the printed charges, the DC currents of state A&!SLEEP and the output's printed levels} -body {
    set corner [pils::corner::get tt_025C_1v80]
    lassign [run_arc $ISO c $corner {0.01} {0.164805} energy] c r
    foreach p [dict get $r points] { if {[dict get $p related_pin] eq "A"} { set e [dict get $p edges rise] } }
    # states in the order !A&!SLEEP, !A&SLEEP, A&!SLEEP, A&SLEEP: A&!SLEEP is the third
    set dc [dict get [lindex [dict get $r states] 2] current]
    set w [dict get $e window]
    set rails 0.0
    foreach port {VPWR VPB} {
        set rails [expr {$rails + 1.8 * (-[dict get $e charge $port] + [dict get $dc $port] * $w)}]
    }
    set load [expr {0.164805e-12 * 1.8 * ([dict get $e final] - [dict get $e start])}]
    set hand [expr {$rails - $load}]
    set m [pils::table::measured $c $corner $r {0.01} {0.164805}]
    set written [expr {[lindex [dict get $m {A X rise} energy values] 0 0] * 1e-12}]
    list [expr {abs($written - $hand) < 1e-4 * abs($hand)}] [expr {$hand > 0.002 * $load && $hand < 0.1 * $load}] \
         [expr {abs($written - ($rails - 2 * $load)) > 0.5 * $hand}]
} -result {1 1 1}

# Energy entries of each arc at the heaviest load and shortest slew, at a delay limit SCALE times the corner's.
proc energies {cell scale} {
    set corner [pils::corner::get tt_025C_1v80]
    dict set corner delay_limit [expr {$scale * [dict get $corner delay_limit]}]
    set g [pils::table::grid $cell]
    set slew [lindex [dict get $g input_net_transition] 0]
    set load [lindex [dict get $g total_output_net_capacitance] end]
    lassign [run_arc $cell c $corner [list $slew] [list $load] window$scale] c r
    set out {}
    dict for {k t} [pils::table::measured $c $corner $r [list $slew] [list $load]] {
        dict set out $k [lindex [dict get $t energy values] 0 0]
    }
    return $out
}

test arc-3.2 {each arc's energy at the heaviest load and shortest slew is the same within 1% at two windows (6 and 15 ns)} -body {
    set out {}
    foreach cell [list $TAP $ISO] {
        set a [energies $cell 1]
        set b [energies $cell 2.5]
        dict for {k v} $a {
            lappend out [expr {$v > 0 && abs([dict get $b $k] - $v) <= 0.01 * $v}]
        }
    }
    set out
} -result {1 1 1 1 1 1}

test arc-4.1 {a session's peak RSS stays flat when its number of points doubles (R3.5), and each point is one transient} -body {
    set corner [pils::corner::get tt_025C_1v80]
    lassign [run_arc $ISO c $corner {0.01 0.1} {0.0005 0.005} rss4] c four
    lassign [run_arc $ISO c $corner {0.01 0.05 0.1 0.2} {0.0005 0.005} rss8] c eight
    set a [dict get $four peak_rss_kb]
    set b [dict get $eight peak_rss_kb]
    list [expr {$a > 0 && $b < 1.1 * $a}] [expr {$b < [pils::corner::limit session_rss_limit]}] [dict get $four transients] [dict get $eight transients]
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

test arc-6.1 {the window limit: X falling to settle_share just after ramp + 1.5 x delay_limit gives switched 0 and
              no entry; just before gives a delay (kit SPICE, VPWRIN 1.0 V, 100 ps, 5 fF)} -body {
    set c [pils::cell::load $TAP plain]
    set ramp [expr {0.1e-9 / 0.6}]
    set t1e [expr {1e-11 + $ramp}]
    set t2 [expr {$t1e + 10e-9}]
    set t2e [expr {$t2 + $ramp}]
    set dir [file join [tcltest::temporaryDirectory] pils_window]
    file mkdir $dir
    spit [file join $dir netlist.spice] [dict get $c netlist text]
    spit [file join $dir crossing.sp] [string map [list @VDDL@ 1.0 @RAMP@ $ramp @LOAD@ 5e-15 @LEVEL@ 0.18 \
        @MODELS@ [pils::corner::model_lib] @NETLIST@ netlist.spice @T1E@ $t1e @T2@ $t2 @T2E@ $t2e \
        @TEND@ [expr {$t2e + 10e-9}] @RESULTS@ crossing.txt] [slurp [case window_crossing.sp]]]
    exec env -C $dir SPICE_USERINIT_DIR=[file dirname [pils::run::spiceinit]] ngspice -b crossing.sp
    regexp {settle = (\S+)} [slurp [file join $dir crossing.txt]] -> settle
    set out {}
    foreach share {0.97 1.03} {
        set corner [at_vddl 1.0]
        dict set corner delay_limit [expr {$share * $settle / 1.5}]
        lassign [run_arc $TAP plain $corner {0.1} {0.005} window$share] c r
        set e [edge_of $r fall]
        lappend out [dict get $e switched] [dict exists $e delay]
    }
    set out
} -cleanup {
    file delete -force $dir
} -result {0 0 1 1}

test arc-7.1 {A's rise_capacitance and fall_capacitance in the committed plain sample against each edge's charge
              over 1.8 V in a deck of its own, within 1%} -body {
    set c [pils::cell::load $ISO plain]
    set ramp [expr {0.1e-9 / 0.6}]
    set dir [file join [tcltest::temporaryDirectory] pils_pincap]
    file mkdir $dir
    spit [file join $dir netlist.spice] [dict get $c netlist text]
    spit [file join $dir pincap.sp] [string map [list @RAMP@ $ramp @MODELS@ [pils::corner::model_lib] \
        @NETLIST@ netlist.spice @T1E@ [expr {1e-11 + $ramp}] @T2E@ [expr {5.01e-9 + $ramp}] @RESULTS@ pincap.txt] \
        [slurp [case pincap_second.sp]]]
    exec env -C $dir SPICE_USERINIT_DIR=[file dirname [pils::run::spiceinit]] ngspice -b pincap.sp
    set text [slurp [file join $dir pincap.txt]]
    regexp {q_rise = (\S+)} $text -> qr
    regexp {q_fall = (\S+)} $text -> qf
    set lib [slurp [file join $::pils::root liberty plain tt_025C_1v80 $ISO.lib]]
    regexp {pin \(A\) \{[^\}]*rise_capacitance : (\S+);\s*fall_capacitance : (\S+);} $lib -> cr cf
    # pF in the sample, F and C here
    set out {}
    foreach {q w} [list $qr $cr $qf $cf] {
        lappend out [expr {abs(abs($q) / 1.8 - $w * 1e-12) <= 0.01 * $w * 1e-12}]
    }
    lappend out [expr {$qr < 0 && $qf > 0}]
} -cleanup {
    file delete -force $dir
} -result {1 1 1}

test arc-5.2 {a cell with no low rail: the two tt corners come from one session and carry equal tables} -body {
    set out [file join [tcltest::temporaryDirectory] pils_shared]
    set paths [pils::models::build [list [list $ISO tt_025C_1v80 c] [list $ISO tt_025C_1v80_lv1v10 c]] "tests/sim/arc.test arc-5.2" {} $out]
    set tables [lmap p $paths { regexp -all -inline {values \([^;]*\);} [slurp $p] }]
    list [llength $paths] [expr {[lindex $tables 0] eq [lindex $tables 1]}] [llength [lindex $tables 0]]
} -cleanup {
    file delete -force $out
} -result {2 1 12}

test arc-8.1 {clkinvkapwr_2 A to Y, 10 ps, 0.5 fF: rise_power and fall_power of the committed plain sample against
              KAPWR's and VPB's charge over each edge in a deck of its own, the load's charge read through a 0 V
              source, VPWR at 0 V; within 2%, and of opposite sign} -body {
    set c [pils::cell::load sky130_fd_sc_hd__lpflow_clkinvkapwr_2 plain]
    set ramp [expr {0.01e-9 / 0.6}]
    set dir [file join [tcltest::temporaryDirectory] pils_kapwr_energy]
    file mkdir $dir
    spit [file join $dir netlist.spice] [dict get $c netlist text]
    spit [file join $dir energy.sp] [string map [list @RAMP@ $ramp @MODELS@ [pils::corner::model_lib] \
        @NETLIST@ netlist.spice @T1E@ [expr {1e-11 + $ramp}] @T2E@ [expr {5.01e-9 + $ramp}] @RESULTS@ energy.txt] \
        [slurp [case kapwr_energy_second.sp]]]
    exec env -C $dir SPICE_USERINIT_DIR=[file dirname [pils::run::spiceinit]] ngspice -b energy.sp
    set text [slurp [file join $dir energy.txt]]
    unset -nocomplain charge
    foreach k {qk_rise qb_rise qw_rise ql_rise qk_fall qb_fall qw_fall ql_fall} {
        if {![regexp "$k = (\\S+)" $text -> charge($k)]} { error "energy.txt has no $k" }
    }
    # A source's current flows into its positive node, so a rail that delivers reads negative. On the
    # rise the load takes its charge from KAPWR, and that charge is taken off; on the fall it goes to VGND.
    set second [dict create \
        rise [expr {1.8 * (-$charge(qk_rise) - $charge(ql_rise)) - 1.8 * $charge(qb_rise)}] \
        fall [expr {-1.8 * $charge(qk_fall) - 1.8 * $charge(qb_fall)}]]
    set lib [slurp [file join $::pils::root liberty plain tt_025C_1v80 sky130_fd_sc_hd__lpflow_clkinvkapwr_2.lib]]
    set out {}
    foreach edge {rise fall} {
        if {![regexp [string map [list EDGE $edge] {EDGE_power \(\w+\) \{\s*values \( \\\s*"([^,"]+),}] $lib -> v]} {
            error "the sample has no ${edge}_power"
        }
        # pJ in the sample, J here
        set written [expr {$v * 1e-12}]
        lappend out [expr {abs($written - [dict get $second $edge]) <= 0.02 * abs([dict get $second $edge])}]
    }
    lappend out [expr {[dict get $second rise] > 0 && [dict get $second fall] < 0}] [expr {$charge(qw_rise) == 0 && $charge(qw_fall) == 0}]
} -cleanup {
    file delete -force $dir
} -result {1 1 1 1}

test arc-9.1 {a part listed as left out is run and not written while it still fails, and is written apart under
              build/omitted once it measures in full, for the leakage check: isobufsrc_8 at ss_n40C_1v60 (c), whose
              VPB current at !A&!SLEEP is gmin-limited, and inputiso1p_1 at tt_025C_1v80 (plain); 2 x 2 grids, since
              the DC states do not depend on the grid} -body {
    set SRC sky130_fd_sc_hd__lpflow_isobufsrc_8
    set out [file join [tcltest::temporaryDirectory] pils_omit]
    foreach cell [list $SRC $ISO] {
        pils::table::set_grid $cell [dict create input_net_transition {0.01 0.1} total_output_net_capacitance {0.0005 0.005}]
    }
    set paths [pils::models::build [list [list $SRC ss_n40C_1v60 c]] "tests/sim/arc.test arc-9.1" {} $out [list $SRC/ss_n40C_1v60/c]]
    set left $pils::models::leftOut
    set apart [pils::liberty::path plain tt_025C_1v80 $ISO [pils::models::omitted_dir]]
    file delete $apart
    set full [pils::models::build [list [list $ISO tt_025C_1v80 plain]] "tests/sim/arc.test arc-9.1" {} $out [list $ISO/tt_025C_1v80/plain]]
    list [llength $paths] [file exists $out] [lindex $left 0 0] [string match {*at !A&!SLEEP the current of VPB is gmin-limited*} [lindex $left 0 1]] \
         [llength $full] [file exists $apart] [string match {measures in full*} [lindex $pils::models::leftOut 0 1]]
} -cleanup {
    file delete -force $out
    file delete [pils::liberty::path plain tt_025C_1v80 $ISO [pils::models::omitted_dir]]
    pils::table::load_grids
} -result {0 0 sky130_fd_sc_hd__lpflow_isobufsrc_8/ss_n40C_1v60/c 1 0 1 1}

cleanupTests
