# Tables: bilinear interpolation (the one refine uses), the refinement rule, the slowest side state,
# and the energy and capacitance arithmetic, each against a hand calculation.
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

test table-4.1 {energy from the rails over a window, leakage out: 1.8 x (1e-13 - 1e-21) + 1.1 x (2e-14 - 1e-22) J} -body {
    set edge [dict create window 1e-9 \
        charge   [dict create VPWR -1e-13 VPWRIN -2e-14 VGND 5e-14] \
        standing [dict create VPWR -1e-12 VPWRIN -1e-13 VGND 1e-12]]
    set e [pils::table::edge_energy $edge [dict create VGND 0 VPWR 1.8 VPWRIN 1.1]]
    expr {abs($e - (1.8 * (1e-13 - 1e-21) + 1.1 * (2e-14 - 1e-22))) < 1e-27}
} -result 1

test table-4.2 {a rail with no measured charge fails} -body {
    pils::table::edge_energy [dict create window 1e-9 charge {VPWR -1e-13} standing {VPWR 0}] [dict create VPWR 1.8 VPB 1.8]
} -returnCodes error -match glob -result {*no charge of rail VPB*}

test table-4.3 {pin capacitance: |charge - standing x window| / swing} -body {
    set edge [dict create window 6e-9 charge {A -2.9e-15} standing {A 1e-15}]
    expr {abs([pils::table::pin_capacitance $edge A 1.8] - (2.9e-15 + 6e-24) / 1.8) < 1e-27}
} -result 1

cleanupTests
