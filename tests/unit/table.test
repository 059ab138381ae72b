# ==================================================================================================
# table.test: interpolation, refinement rule, energy and leakage arithmetic
# ==================================================================================================
source [file join [file dirname [info script]] .. common.tcl]

# A table whose four corners differ in every cell: index_1 {1 2 4}, index_2 {10 20 40}.
set T [dict create index_1 {1 2 4} index_2 {10 20 40} values {{1 3 7} {2 5 11} {6 10 23}}]

test table-1.1 {on a grid point the table's own value} -body {
    pils::table::bilinear $T 2 20
} -result 5.0

test table-1.2 {off the grid in both axes, first interval: (1+3+2+5)/4} -body {
    pils::table::bilinear $T 1.5 15
} -result 2.75

test table-1.3 {off the grid in both axes, last interval, off centre: 5/16 + 11x3/16 + 10x3/16 + 23x9/16} -body {
    pils::table::bilinear $T 3.5 35
} -result 17.1875

test table-1.4 {the axes are not exchanged: (1.5, 35): 3/8 + 7x3/8 + 5/8 + 11x3/8; (3.5, 15): 2/8 + 5/8 + 6x3/8 + 10x3/8} -body {
    list [pils::table::bilinear $T 1.5 35] [pils::table::bilinear $T 3.5 15]
} -result {7.75 6.875}

test table-1.5 {past the last index, linear extrapolation of the last interval} -body {
    pils::table::bilinear $T 5 50
} -result 37.25

test table-1.6 {a table whose rows do not match its index fails} -body {
    pils::table::bilinear [dict create index_1 {1 2} index_2 {10 20} values {{1 2 3} {4 5 6}}] 1 10
} -returnCodes error -match glob -result {*3 values for 2 index_2 values*}

test table-2.1 {refinement: a midpoint just past 3% adds a point, just under does not, in both senses} -body {
    list [pils::table::misses 100.0 103.01 0.03 0.0012] [pils::table::misses 100.0 102.99 0.03 0.0012] \
         [pils::table::misses 100.0 96.99 0.03 0.0012] [pils::table::misses 100.0 97.01 0.03 0.0012]
} -result {1 0 1 0}

test table-2.2 {refinement: a miss under the floor adds nothing, one just over the floor does} -body {
    list [pils::table::misses 0.01 0.0111 0.03 0.0012] [pils::table::misses 0.01 0.0113 0.03 0.0012]
} -result {0 1}

test table-2.3 {refinement takes the worst midpoints first, up to the cap} -body {
    list [pils::refine::Take {1 2 4} {1.5 0.04 3 0.1} 4] [pils::refine::Take {1 2 4} {1.5 0.1 3 0.04} 4] \
         [pils::refine::Take {1 2 4} {1.5 0.1 3 0.04} 5]
} -result {{1 2 3 4} {1 1.5 2 4} {1 1.5 2 3 4}}

test table-2.4 {midpoints of an index} -body {
    pils::refine::midpoints {1 2 4}
} -result {1.5 3.0}

test table-2.5 {refinement keeps the command that made each grid: a file with one header command gives it to every
                grid, and a grid refined later carries its own command above it, read back unchanged} -body {
    set old [pils::refine::commands_of [case grids_one_command.tcl]]
    set grids [dict create a {input_net_transition {0.01 0.1} total_output_net_capacitance {0.001 0.01}} \
                           c {input_net_transition {0.01 0.3} total_output_net_capacitance {0.001 0.03}}]
    set file [file join [tcltest::temporaryDirectory] pils_grids.tcl]
    pils::refine::write_grids $grids [dict create a [dict get $old a] c {pils refine -cells "c" -jobs 3}] $file
    set back [pils::refine::commands_of $file]
    list $old $back [catch {pils::refine::write_grids $grids [dict create a x] $file} e] [string match {*no refine command*grid of c*} $e]
} -cleanup {
    file delete -force [file join [tcltest::temporaryDirectory] pils_grids.tcl]
} -result {{a {pils refine -cells "a b" -jobs 6} b {pils refine -cells "a b" -jobs 6}} {a {pils refine -cells "a b" -jobs 6} c {pils refine -cells "c" -jobs 3}} 1 1}

test table-3.1 {the slowest side state, unequal delays in both orders} -body {
    set a [dict create state 0 delay 2e-10]
    set b [dict create state 1 delay 3e-10]
    list [dict get [pils::table::slowest [list $a $b] t] state] [dict get [pils::table::slowest [list $b $a] t] state]
} -result {1 1}

test table-3.2 {a side state whose output did not switch fails, in either place} -body {
    set a [dict create state 0 delay 2e-10]
    set n [dict create state 1]
    list [catch {pils::table::slowest [list $a $n] t} e1] [catch {pils::table::slowest [list $n $a] t} e2] \
         [string match {*did not switch in side state 1*} $e1]
} -result {1 1 1}

test table-3.3 {no side state fails} -body {
    pils::table::slowest {} "arc A-X"
} -returnCodes error -match glob -result {*no side state*}

test table-4.1 {energy: 1.8 x (1e-13 - 1e-12 x 1e-9) + 1.1 x (2e-14 - 1e-13 x 1e-9) J from the rails, DC currents of the new state out} -body {
    set edge [dict create window 1e-9 charge [dict create VPWR -1e-13 VPWRIN -2e-14 VGND 5e-14]]
    set dc [dict create VPWR -1e-12 VPWRIN -1e-13 VGND 1e-12]
    set e [pils::table::edge_energy $edge [dict create VGND 0 VPWR 1.8 VPWRIN 1.1] $dc]
    expr {abs($e - (1.8 * (1e-13 - 1e-21) + 1.1 * (2e-14 - 1e-22))) < 1e-27}
} -result 1

test table-4.2 {a rail with no measured charge fails, and one with no DC current} -body {
    list [catch {pils::table::edge_energy [dict create window 1e-9 charge {VPWR -1e-13}] [dict create VPWR 1.8 VPB 1.8] {VPWR 0 VPB 0}} e1] \
         [string match {*no charge of rail VPB*} $e1] \
         [catch {pils::table::edge_energy [dict create window 1e-9 charge {VPWR -1e-13}] [dict create VPWR 1.8] {}} e2] \
         [string match {*no DC current of rail VPWR*} $e2]
} -result {1 1 1 1}

test table-4.3 {pin capacitance: |charge - DC current x window| / swing} -body {
    set edge [dict create window 6e-9 charge {A -2.9e-15}]
    expr {abs([pils::table::pin_capacitance $edge A 1.8 {A 1e-15}] - (2.9e-15 + 6e-24) / 1.8) < 1e-27}
} -result 1

test table-4.4 {the load's charge from its rail, C x V_rail x (final - start), comes off a rising edge only as measured} -body {
    set edge [dict create window 1e-9 charge {VPWR -4e-13}]
    set load [dict create rail VPWR cap 1e-13 start 0.01 final 1.79]
    set e [pils::table::edge_energy $edge {VPWR 1.8} {VPWR 0} $load]
    expr {abs($e - (1.8 * 4e-13 - 1e-13 * 1.8 * 1.78)) < 1e-27}
} -result 1

test table-5.1 {the switched rule: just past 10% and 90% of the swing, rise and fall} -body {
    list [pils::table::switched_rule rise 0.179 1.621 0 1.8] [pils::table::switched_rule rise 0.181 1.621 0 1.8] \
         [pils::table::switched_rule rise 0.179 1.619 0 1.8] [pils::table::switched_rule fall 1.621 0.179 0 1.8] \
         [pils::table::switched_rule fall 1.619 0.179 0 1.8] [pils::table::switched_rule fall 1.621 0.181 0 1.8]
} -result {1 0 0 1 0 0}

test table-5.2 {the switched rule on a rail that does not start at 0 V} -body {
    list [pils::table::switched_rule rise 0.55 0.99 0.5 1.0] [pils::table::switched_rule rise 0.549 0.951 0.5 1.0]
} -result {0 1}

test table-5.3 {an edge that is neither rise nor fall fails} -body {
    pils::table::switched_rule up 0 1.8 0 1.8
} -returnCodes error -match glob -result {*rise or fall*}

test table-6.1 {a measured point lies on an index value; the nearest is taken, in both orders} -body {
    list [pils::table::Nearest {0.01 0.02 0.04} 0.02] [pils::table::Nearest {0.04 0.02 0.01} 0.02]
} -result {1 1}

test table-6.2 {a point on no index value fails} -body {
    pils::table::Nearest {0.01 0.02 0.04} 0.03
} -returnCodes error -match glob -result {*lies on no index value*}

test table-7.1 {grids: an index that does not rise fails} -body {
    pils::table::load_grids [case grids_not_rising.tcl]
} -returnCodes error -match glob -result {*must rise*}

test table-7.2 {grids: a missing axis fails} -body {
    pils::table::load_grids [case grids_missing_axis.tcl]
} -returnCodes error -match glob -result {*lacks total_output_net_capacitance*}

test table-7.3 {grids: the committed file reads} -body {
    pils::table::load_grids
    llength [dict get [pils::table::grid sky130_fd_sc_hd__lpflow_inputiso1p_1] input_net_transition]
} -result 9

# A cell, corner and result for the leakage arithmetic: VPWR 1.8 V, VPB 1.8 V, VGND 0 V.
proc leak_case {level1} {
    set c [dict create name t flavour c pg {VGND primary_ground VPB nwell VPWR primary_power} inputs A outputs X \
        pins {A {direction input related_power_pin VPWR related_ground_pin VGND} X {direction output related_power_pin VPWR related_ground_pin VGND function !A}} \
        states {{A 0} {A 1}}]
    set corner [dict create name k rails {VGND 0 VPB 1.8 VPWR 1.8} header [dict create units [dict create leakage_power 1e-9]]]
    set r [dict create states [list \
        [dc_state 0 {VGND 3e-12 VPB -1e-12 VPWR -2e-12 A 0} {X 1.8}] \
        [dc_state 1 {VGND 5e-12 VPB -1e-12 VPWR -4e-12 A 0} [list X $level1]]]]
    return [list $c $corner $r]
}

# A DC state solved at gmin 1e-15, 1e-16 and 1e-17 S: CURRENT plus GMIN x SLOPE ({PORT S}) on each rail.
proc dc_state {n current level {slope {}}} {
    set solves {}
    foreach g {1e-15 1e-16 1e-17} {
        set cur [dict map {port i} $current { expr {$i + $g * ([dict exists $slope $port] ? [dict get $slope $port] : 0.0)} }]
        lappend solves [dict create gmin $g current $cur level $level]
    }
    return [dict create state $n current [dict get [lindex $solves 0] current] level $level solves $solves]
}

test table-8.1 {leakage per pg_pin and state, in leakage_power_unit, and the mean: 1.8 x (1+2) pW and 1.8 x (1+4) pW} -body {
    lassign [leak_case 0.0] c corner r
    lassign [pils::table::leakage $c $corner $r] states mean
    list [lmap s $states { dict get $s when }] [format %.4g [dict get [lindex $states 1] pg VPWR]] \
         [format %.4g [dict get [lindex $states 0] pg VPB]] [format %.4g $mean]
} -result {{!A A} 0.0072 0.0018 0.0072}

test table-8.2 {a measured output level that the function does not give fails} -body {
    lassign [leak_case 1.7] c corner r
    pils::table::leakage $c $corner $r
} -returnCodes error -match glob -result {*at A X is 1.7 V; the function !A gives 0*}

test table-8.4 {a DC level just inside settle_share (10% of 1.8 V) of a rail is that level; just outside is neither} -body {
    set out {}
    foreach v {0.179 0.181} {
        lassign [leak_case $v] c corner r
        lappend out [catch {pils::table::leakage $c $corner $r} e] [string match {*gives 0*} $e]
    }
    set out
} -result {0 0 1 1}

test table-8.3 {a state with no current of a rail fails} -body {
    lassign [leak_case 0.0] c corner r
    dict set r states [list [dc_state 0 {VGND 3e-12 VPWR -2e-12} {X 1.8}] [lindex [dict get $r states] 1]]
    pils::table::leakage $c $corner $r
} -returnCodes error -match glob -result {*no current of VPB*}

test table-8.5 {the written leakage is each rail taken to gmin = 0: VPWR 2 pA with 1.8 pA at 1e-15 S of gmin current is 1.8 x 2 pW} -body {
    lassign [leak_case 0.0] c corner r
    dict set r states [list [dc_state 0 {VGND 3e-12 VPB -1e-12 VPWR -2e-12 A 0} {X 1.8} {VPWR -1800}] [lindex [dict get $r states] 1]]
    lassign [pils::table::leakage $c $corner $r] states mean
    list [format %.4g [dict get [lindex [dict get [lindex [dict get $r states] 0] solves] 0] current VPWR]] [format %.4g [dict get [lindex $states 0] pg VPWR]]
} -result {-3.8e-12 0.0036}

test table-8.6 {a rail that is neither on a line nor converged over its gmin series writes no leakage_power and names the state} -body {
    lassign [leak_case 0.0] c corner r
    set st [lindex [dict get $r states] 1]
    set solves {}
    foreach solve [dict get $st solves] i {-4e-12 -8e-12 -1.6e-11} {
        dict set solve current VPWR $i
        lappend solves $solve
    }
    dict set st solves $solves
    dict set r states [list [lindex [dict get $r states] 0] $st]
    pils::table::leakage $c $corner $r
} -returnCodes error -match glob -result {*at A the current of VPWR is gmin-limited*no leakage_power is written*}

test table-6.3 {a measured point within 1e-6 of an index value lies on it; past that it does not} -body {
    list [pils::table::Nearest {0.01 0.02 0.04} [expr {0.02 * (1 + 0.9e-6)}]] \
         [catch {pils::table::Nearest {0.01 0.02 0.04} [expr {0.02 * (1 + 1.1e-6)}]}]
} -result {1 1}

# Measured figures of one arc A to X over N slews, capacitance at the lightest load given per slew.
proc cap_case {rise fall} {
    set m [dict create [list A X rise] [dict create input_edge rise capacitance $rise] \
                       [list A X fall] [dict create input_edge fall capacitance $fall]]
    return $m
}

test table-9.1 {input capacitance: the mean over every slew, rise and fall apart, with 2 and with 3 slews} -body {
    set c [dict create inputs A]
    list [pils::table::capacitances $c [cap_case {1.0 2.0} {3.0 5.0}] t] \
         [pils::table::capacitances $c [cap_case {1.0 2.0 6.0} {3.0 5.0 7.0}] t]
} -result {{A {rise 1.5 fall 4.0}} {A {rise 3.0 fall 5.0}}}

test table-9.2 {a negative-unate arc's falling input gives the rise capacitance} -body {
    set m [dict create [list B Y rise] [dict create input_edge fall capacitance {2.0}] \
                       [list B Y fall] [dict create input_edge rise capacitance {1.0}]]
    pils::table::capacitances [dict create inputs B] $m t
} -result {B {rise 1.0 fall 2.0}}

test table-9.3 {an input with no measured edge fails} -body {
    pils::table::capacitances [dict create inputs {A SLEEP}] [cap_case {1.0} {2.0}] "cell at corner"
} -returnCodes error -match glob -result {*no rise edge of input SLEEP was measured*}

cleanupTests
