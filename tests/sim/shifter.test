# ==================================================================================================
# shifter.test: the floor against arc.sp at floor +- 10 mV
# ==================================================================================================
source [file join [file dirname [info script]] .. common.tcl]

set TAP sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2

# Does arc.sp (a deck of its own) find that the shifter works with its input rail at V?
proc arc_works {c corner v} {
    dict set corner rails VPWRIN $v
    set slew [pils::corner::limit floor_slew]
    set load [pils::corner::limit floor_load]
    set deck [pils::deck::arc $c $corner results.txt [list [list $slew] [list $load]]]
    set job [dict create name "test/shifter/[format %.4f $v]" bench arc deck $deck netlist [dict get $c netlist text] process [dict get $corner process]]
    set p [lindex [dict get [lindex [pils::run::batch [list $job] 2] 0] points] 0]
    set ok 1
    foreach edge {rise fall} {
        set e [dict get $p edges $edge]
        if {![dict get $e switched] || [dict get $e delay] > [dict get $corner delay_limit]} { set ok 0 }
    }
    return $ok
}

test shifter-4.1 {tt_025C_1v80, kit SPICE: the floor works in arc.sp at floor + 10 mV and fails at floor - 10 mV} -body {
    set c [pils::cell::load $TAP plain]
    set corner [pils::corner::get tt_025C_1v80]
    set m [lindex [pils::shifter::measure $c [list $corner] 2] 0]
    set floor [dict get $m floor]
    list [dict get $m level_shifter_type] [expr {$floor > 0.8 && $floor < 1.1}] \
         [arc_works $c $corner [expr {$floor + 0.01}]] [arc_works $c $corner [expr {$floor - 0.01}]]
} -result {HL_LH 1 1 0}

cleanupTests
