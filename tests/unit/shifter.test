# ==================================================================================================
# shifter.test: direction and floor of a level shifter from printed points
# ==================================================================================================
source [file join [file dirname [info script]] .. common.tcl]

set TAP sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2
set c [pils::cell::load $TAP plain]
set corner [pils::corner::get tt_025C_1v80]

# A point at RAIL that works (both edges, delays D s) or does not switch.
proc point {k rail ok {d 1e-10}} {
    if {$ok} {
        return [dict create point $k rail $rail start 0.001 mid 1.799 final 0.001 switched_rise 1 switched_fall 1 \
            cell_rise $d cell_fall $d works [expr {$d <= 4e-9}]]
    }
    return [dict create point $k rail $rail start 0.001 mid 0.4 final 0.4 switched_rise 0 switched_fall 0 works 0]
}

# The points a session prints for a shifter whose true floor is FLOOR (V): the bracket's ends, the
# bisection, then LH halfway between the floor found and VPWR and HL 0.3 V above VPWR. A bracket
# that its ends do not decide stops after them.
proc session {floor {lh 1} {hl 1} {low 0.4} {high 1.8}} {
    set pts [list [point 0 $low [expr {$low >= $floor}]] [point 1 $high [expr {$high >= $floor}]]]
    if {$low >= $floor || $high < $floor} { return [dict create bench shifter points $pts] }
    set lo $low
    set hi $high
    set n [pils::shifter::points 0.4 1.8]
    for {set k 2} {$k < $n - 2} {incr k} {
        set mid [expr {($lo + $hi) / 2.0}]
        set ok [expr {$mid >= $floor}]
        lappend pts [point $k $mid $ok]
        if {$ok} { set hi $mid } else { set lo $mid }
    }
    lappend pts [point [expr {$n - 2}] [expr {($hi + $high) / 2.0}] $lh] [point [expr {$n - 1}] [expr {$high + 0.3}] $hl]
    return [dict create bench shifter points $pts]
}

# the session with point K replaced by POINT
proc replaced {r k p} {
    if {$k eq "end"} { set k [expr {[llength [dict get $r points]] - 1}] }
    dict set p point $k
    dict set r points [lreplace [dict get $r points] $k $k $p]
    return $r
}

test shifter-1.1 {the floor closes to within floor_resolution above the true floor; LH runs halfway between it and VPWR,
                  HL 0.3 V above VPWR; both work: HL_LH} -body {
    set m [pils::shifter::judge [session 0.9312] $c $corner]
    list [dict get $m level_shifter_type] [dict get $m reason] [expr {[dict get $m floor] >= 0.9312 && [dict get $m floor] - 0.9312 <= 0.01}] \
         [expr {abs([dict get $m lh_rail] - ([dict get $m floor] + 1.8) / 2) < 1e-9}] [dict get $m hl_rail] \
         [lindex [dict get $m input_voltage_range] 1]
} -result {HL_LH {} 1 1 2.1 2.1}

test shifter-1.2 {a bracket whose both ends work fails, and one whose low end alone works} -body {
    set reversed [replaced [session 1.9] 0 [point 0 0.4 1]]
    list [catch {pils::shifter::judge [session 0.3] $c $corner} e1] [string match {*works at both ends*} $e1] \
         [catch {pils::shifter::judge $reversed $c $corner} e2] [string match {*bracket is reversed*} $e2]
} -result {1 1 1 1}

test shifter-1.3 {only the LH point works: LH and the range stops at VPWR; only HL: HL; neither: no type} -body {
    set a [pils::shifter::judge [session 0.93 1 0] $c $corner]
    set b [pils::shifter::judge [session 0.93 0 1] $c $corner]
    set n [pils::shifter::judge [session 0.93 0 0] $c $corner]
    list [dict get $a level_shifter_type] [lindex [dict get $a input_voltage_range] 1] [dict get $b level_shifter_type] \
         [dict get $n level_shifter_type] [dict get $n reason]
} -result {LH 1.8 HL {} {}}

test shifter-1.4 {a midpoint that is not the bisection's fails} -body {
    pils::shifter::judge [replaced [session 0.93] 4 [point 4 1.0 1]] $c $corner
} -returnCodes error -match glob -result {*where the bisection asks for*}

test shifter-1.5 {a delay just past delay_limit does not work, one just under does} -body {
    list [pils::shifter::works [point 0 1.5 1 4.0004e-9] 1.8 4e-9] [pils::shifter::works [point 0 1.5 1 3.9996e-9] 1.8 4e-9]
} -result {0 1}

test shifter-1.6 {a works flag that its levels deny fails} -body {
    set r [session 0.93]
    set p [lindex [dict get $r points] 5]
    dict set p works [expr {![dict get $p works]}]
    dict set r points [lreplace [dict get $r points] 5 5 $p]
    pils::shifter::judge $r $c $corner
} -returnCodes error -match glob -result {*works is*its levels and delays say*}

test shifter-1.7 {the LH point 2e-5 of its rail off the midpoint of floor and VPWR fails, 5e-6 off passes; HL off by as much fails} -body {
    set r [session 0.93]
    set lh [lindex [dict get $r points] end-1]
    set rail [dict get $lh rail]
    set near [replaced $r [expr {[llength [dict get $r points]] - 2}] [point 0 [expr {$rail * (1 + 5e-6)}] 1]]
    set far [replaced $r [expr {[llength [dict get $r points]] - 2}] [point 0 [expr {$rail * (1 - 2e-5)}] 1]]
    set hl [replaced $r end [point 0 [expr {2.1 * (1 + 2e-5)}] 1]]
    list [dict get [pils::shifter::judge $near $c $corner] level_shifter_type] \
         [catch {pils::shifter::judge $far $c $corner} e1] [string match {*ran LH at*} $e1] \
         [catch {pils::shifter::judge $hl $c $corner} e2] [string match {*ran HL at*} $e2]
} -result {HL_LH 1 1 1 1}

test shifter-1.8 {VPWR below the floor: the session stops after the bracket's ends and the reason replaces the direction;
                  a fall just past delay_limit at VPWR gives the reason, one just under gives a floor} -body {
    set r [session 1.9]
    set m [pils::shifter::judge $r $c $corner]
    set slow [dict create bench shifter points [list [point 0 0.4 0] [point 1 1.8 1 4.0004e-9]]]
    set s [pils::shifter::judge $slow $c $corner]
    set fast [session 0.93]
    set fast [replaced $fast 1 [point 1 1.8 1 3.9996e-9]]
    list [dict get $m level_shifter_type] [dict get $m reason] [dict get $m floor] [dict get $m input_voltage_range] \
         [dict get $s reason] [expr {[dict get [pils::shifter::judge $fast $c $corner] floor] < 1.8}]
} -result {{} {with VPWRIN at VPWR (1.800 V) X does not rise and does not fall, so VPWR lies at or below the floor of VPWRIN} {} {} {with VPWRIN at VPWR (1.800 V) X rises in 4.000 ns and falls in 4.000 ns, against a delay_limit of 4 ns, so VPWR lies at or below the floor of VPWRIN} 1}

test shifter-1.9 {a session that stops after a decided bracket, or runs on after an undecided one, fails} -body {
    set short [dict create bench shifter points [lrange [dict get [session 0.93] points] 0 1]]
    set long [session 0.93]
    dict set long points [lreplace [dict get $long points] 1 1 [point 1 1.8 0]]
    list [catch {pils::shifter::judge $short $c $corner} e1] [string match {*stopped after its ends*} $e1] \
         [catch {pils::shifter::judge $long $c $corner} e2] [string match {*went on past the bracket*} $e2]
} -result {1 1 1 1}

test shifter-2.1 {the reader: a complete session parses; a delay where the edge did not switch fails} -body {
    set text "bench = shifter\npoint = 0\nrail = 1.5\nstart = 0\nmid = 1.8\nfinal = 0\nswitched_rise = 1\nswitched_fall = 1\ncell_rise = 1e-10\ncell_fall = 2e-10\nworks = 1\npils_done = 1\n"
    set log "No. of Data Rows : 900\n"
    set r [pils::shifter::read $text t $log]
    set bad [string map {"switched_fall = 1" "switched_fall = 0"} $text]
    list [dict get [lindex [dict get $r points] 0] cell_fall] [catch {pils::shifter::read $bad t $log} e] [string match {*switched_fall is 0 and cell_fall is given*} $e]
} -result {2e-10 1 1}

test shifter-2.2 {the reader: a garbled line, a NaN, a missing pils_done and a missing works each fail} -body {
    set ok "bench = shifter\npoint = 0\nrail = 1.5\nstart = 0\nmid = 0.3\nfinal = 0.3\nswitched_rise = 0\nswitched_fall = 0\nworks = 0\npils_done = 1\n"
    set log "No. of Data Rows : 900\n"
    list [catch {pils::shifter::read [string map {"rail = 1.5" "rail 1.5"} $ok] t $log}] \
         [catch {pils::shifter::read [string map {"mid = 0.3" "mid = nan"} $ok] t $log}] \
         [catch {pils::shifter::read [string map {"pils_done = 1\n" ""} $ok] t $log}] \
         [catch {pils::shifter::read [string map {"works = 0\n" ""} $ok] t $log}] \
         [catch {pils::shifter::read $ok t $log}]
} -result {1 1 1 1 0}

test shifter-3.1 {the filled deck: the input's threshold is a share of the rail each point sets, the output's of VPWR;
                  LH from the bisection's working end and VPWR, HL at VPWR + 0.3 V} -body {
    set d [pils::shifter::deck $c [pils::corner::get tt_025C_1v80_lv1v10]]
    list [regexp {let th_in = \$v \* 0\.5\n} $d] [regexp {val=0\.9 td=\$t1 rise=1} $d] [regexp {alter vvpwrin = \$v} $d] \
         [regexp {let mid = \(\$vhi \+ 1\.8\) / 2\n} $d] [regexp {set v = "2\.1"} $d] [regexp {set vhi = "1\.8"} $d] \
         [regexp {let n = 12\n} $d] [regexp -nocase {\n\s*(reset|alterparam)\M} $d]
} -result {1 1 1 1 1 1 1 0}

cleanupTests
