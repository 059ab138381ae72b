# ==================================================================================================
# models.test: shared sessions and the writer's edges, without a simulator
# ==================================================================================================
source [file join [file dirname [info script]] .. common.tcl]

set TAP sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2
set ISO sky130_fd_sc_hd__lpflow_inputiso1p_1

test models-1.1 {a cell with no low rail shares one session between the two tt corners; the shifter does not} -body {
    set t [pils::models::triples [list $TAP $ISO] {tt_025C_1v80 ss_125C_1v60_lv1v20 tt_025C_1v80_lv1v10} c]
    lmap s [pils::models::sessions $t] { list [string range [lindex $s 0] 24 end] [lindex $s 2] }
} -result {{lsbuf_lh_hl_isowell_tap_2 tt_025C_1v80} {lsbuf_lh_hl_isowell_tap_2 ss_125C_1v60_lv1v20} {lsbuf_lh_hl_isowell_tap_2 tt_025C_1v80_lv1v10} {inputiso1p_1 {tt_025C_1v80 tt_025C_1v80_lv1v10}} {inputiso1p_1 ss_125C_1v60_lv1v20}}

test models-1.2 {the CI cells and corners give one deck fewer per cell without a low rail: 7 sessions for 8 libraries} -body {
    set t [pils::models::triples [list $TAP $ISO] {tt_025C_1v80 ss_125C_1v60_lv1v20 tt_025C_1v80_lv1v10} {c plain}]
    list [llength $t] [llength [pils::models::sessions $t]]
} -result {8 7}

test models-1.3 {a shared session runs with the longer delay limit of its corners, in either order} -body {
    list [format %.3g [dict get [pils::models::session_corner {tt_025C_1v80 tt_025C_1v80_lv1v10}] delay_limit]] \
         [format %.3g [dict get [pils::models::session_corner {tt_025C_1v80_lv1v10 tt_025C_1v80}] delay_limit]]
} -result {5e-09 5e-09}

# Figures of one cell whose rise and fall capacitances and tables differ, for the writer.
proc figures_of {c} {
    set t [dict create index_1 {0.01 0.1} index_2 {0.001 0.01} values {{1 2} {3 4}}]
    set arcs {}
    foreach a [dict get $c arcs] {
        lappend arcs [dict create related [dict get $a related] pin [dict get $a pin] sense [dict get $a sense] \
            tables [dict create cell_rise $t rise_transition $t cell_fall $t fall_transition $t rise_power $t fall_power $t]]
    }
    set cap {}
    foreach pin [dict get $c inputs] { dict set cap $pin [dict create rise 0.001 fall 0.002] }
    return [dict create arcs $arcs capacitance $cap leakage {} cell_leakage_power 0.0]
}

test models-2.1 {the writer gives rise_capacitance the input's rising edge and fall_capacitance its falling edge} -body {
    set c [pils::cell::load $ISO plain]
    set out [file join [tcltest::temporaryDirectory] pils_writer]
    pils::table::set_grid $ISO [dict create input_net_transition {0.01 0.1} total_output_net_capacitance {0.001 0.01}]
    set path [pils::liberty::write $c [pils::corner::get tt_025C_1v80] [figures_of $c] test $out]
    set text [slurp $path]
    list [regexp {pin \(A\) \{[^\}]*rise_capacitance : 0\.001;\s*fall_capacitance : 0\.002;} $text] \
         [regexp {pin \(A\) \{[^\}]*\n      capacitance : 0\.0015;} $text]
} -cleanup {
    file delete -force $out
    pils::table::load_grids
} -result {1 1}

test models-2.3 {the written header states the provenance of every table and the slew definition in order} -body {
    set c [pils::cell::load $ISO plain]
    set out [file join [tcltest::temporaryDirectory] pils_writer]
    pils::table::set_grid $ISO [dict create input_net_transition {0.01 0.1} total_output_net_capacitance {0.001 0.01}]
    set text [slurp [pils::liberty::write $c [pils::corner::get tt_025C_1v80] [figures_of $c] test $out]]
    set head [string range $text 0 [string first "*/" $text]]
    list [regexp {\n   Every table entry is a measured ngspice value \(decks/arc\.sp\)\. Input edges are straight ramps\n   whose slew_lower\.\.slew_upper share of the pin's own swing lasts the index value x slew_derate_from_library;\n   units, thresholds and derate are those of sky130_fd_sc_hd__tt_025C_1v80\.lib\. \*} $head] \
         [regexp {^/\* Generated file: do not edit\. Written by pils \(lib/pils/liberty\.tcl\), command: test\n} $head]
} -cleanup {
    file delete -force $out
    pils::table::load_grids
} -result {1 1}

test models-2.2 {a level shifter whose direction was not measured is not written} -body {
    set c [pils::cell::load $TAP plain]
    pils::table::set_grid $TAP [dict create input_net_transition {0.01 0.1} total_output_net_capacitance {0.001 0.01}]
    pils::liberty::write $c [pils::corner::get tt_025C_1v80] [figures_of $c] test [file join [tcltest::temporaryDirectory] pils_writer]
} -cleanup {
    file delete -force [file join [tcltest::temporaryDirectory] pils_writer]
    pils::table::load_grids
} -returnCodes error -match glob -result {*level_shifter_type was not measured*}

test models-3.1 {no internal_power entry of the committed Liberty samples is negative} -body {
    set neg {}
    foreach f [glob [file join $::pils::root liberty * * *.lib]] {
        foreach {- body} [regexp -all -inline {(?:rise|fall)_power \(\w+\) \{\s*values \(([^;]*)\);} [slurp $f]] {
            foreach v [regexp -all -inline {[-+]?[0-9.]+(?:e[-+]?[0-9]+)?} $body] {
                if {$v < 0} { lappend neg "[file tail $f] $v" }
            }
        }
    }
    list [llength [glob [file join $::pils::root liberty * * *.lib]]] $neg
} -result {16 {}}

cleanupTests
