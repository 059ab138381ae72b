# ==================================================================================================
# shifter.test: the floor and the directions against arc.sp
# ==================================================================================================
source [file join [file dirname [info script]] .. common.tcl]

set TAP sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2

# arc.sp (a deck of its own) at the floor's slew and load with the input rail at V: rise and fall
proc arc_edges {c corner v} {
    dict set corner rails [dict get $c pins [dict get [lindex [dict get $c arcs] 0] related] related_power_pin] $v
    set slew [pils::corner::limit floor_slew]
    set load [pils::corner::limit floor_load]
    set deck [pils::deck::arc $c $corner results.txt [list [list $slew] [list $load]]]
    set job [dict create name "test/shifter/[dict get $corner name]/[format %.4f $v]" bench arc deck $deck netlist [dict get $c netlist text] process [dict get $corner process]]
    return [dict get [lindex [dict get [lindex [pils::run::batch [list $job] 2] 0] points] 0] edges]
}

# Does arc.sp find that the shifter works with its input rail at V?
proc arc_works {c corner v} {
    set ok 1
    dict for {edge e} [arc_edges $c $corner $v] {
        if {![dict get $e switched] || [dict get $e delay] > [dict get $corner delay_limit]} { set ok 0 }
    }
    return $ok
}

# The audit's corner of a Liberty file: the kit's own, or a case copied under the kit's file name
proc file_corner {name {path {}}} {
    if {$path eq ""} {
        set path [dict get [pils::audit::files $name] $name]
    } else {
        set copy [file join [tcltest::temporaryDirectory] shifter_case sky130_fd_sc_hd__$name.lib]
        spit $copy [slurp $path]
        set path $copy
    }
    return [pils::audit::corner $name [pils::kit::header $path] $path]
}

test shifter-4.1 {tt_025C_1v80, kit SPICE: the floor works in arc.sp at floor + 10 mV and fails at floor - 10 mV} -body {
    set c [pils::cell::load $TAP plain]
    set corner [pils::corner::get tt_025C_1v80]
    set m [lindex [pils::shifter::measure $c [list $corner] 2] 0]
    set floor [dict get $m floor]
    list [dict get $m level_shifter_type] [expr {$floor > 0.8 && $floor < 1.1}] \
         [arc_works $c $corner [expr {$floor + 0.01}]] [arc_works $c $corner [expr {$floor - 0.01}]]
} -result {HL_LH 1 1 0}

test shifter-4.2 {ss_n40C_1v28, kit SPICE and the kit's own rails: LH runs halfway between the floor and VPWR (1.28 V) and
                  switches, so HL_LH; arc.sp at that VPWRIN gives cell_rise and cell_fall within 2%} -body {
    set c [pils::cell::load $TAP plain]
    set corner [file_corner ss_n40C_1v28]
    set m [lindex [pils::shifter::measure $c [list $corner] 2] 0]
    set lh [lindex [dict get $m points] end-1]
    set arc [arc_edges $c $corner [dict get $lh rail]]
    list [dict get $m level_shifter_type] [expr {abs([dict get $lh rail] - ([dict get $m floor] + 1.28) / 2) < 1e-4}] \
         [expr {abs([dict get $arc rise delay] / [dict get $lh cell_rise] - 1) < 0.02}] \
         [expr {abs([dict get $arc fall delay] / [dict get $lh cell_fall] - 1) < 0.02}]
} -result {HL_LH 1 1 1}

test shifter-4.3 {tests/cases/audit_below_floor.lib (ss/-40 C, every supply at 1.05 V): the shifter misses delay_limit with
                  VPWRIN at VPWR, so the session stops after the bracket's two ends and gives the reason, with no
                  direction or floor; arc.sp at VPWRIN = VPWR misses it too, with delays within 2% of the reason's} -body {
    set c [pils::cell::load $TAP plain]
    set corner [file_corner ss_n40C_1v28 [case audit_below_floor.lib]]
    set m [lindex [pils::shifter::measure $c [list $corner] 2] 0]
    set p [lindex [dict get $m points] 1]
    set arc [arc_edges $c $corner 1.05]
    set close 1
    foreach edge {rise fall} {
        if {[dict get $p switched_$edge] != [dict get $arc $edge switched]} { set close 0; continue }
        if {[dict get $p switched_$edge] && abs([dict get $arc $edge delay] / [dict get $p cell_$edge] - 1) >= 0.02} { set close 0 }
    }
    list [dict get $m level_shifter_type] [dict get $m floor] [llength [dict get $m points]] \
         [string match {with VPWRIN at VPWR (1.050 V) X * so VPWR lies at or below the floor of VPWRIN} [dict get $m reason]] \
         [arc_works $c $corner 1.05] $close
} -result {{} {} 2 1 0 1}

file delete -force [file join [tcltest::temporaryDirectory] shifter_case]
cleanupTests
