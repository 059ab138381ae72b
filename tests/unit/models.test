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
            timing_type [dict get $a timing_type] tables [dict create cell_rise $t rise_transition $t cell_fall $t fall_transition $t rise_power $t fall_power $t]]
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

test models-2.4 {the KAPWR inverter is written with KAPWR as backup_power, always_on, the description's
                 power_down_function, VPWR kept with its comment, and a leakage_power per state and pg_pin,
                 KAPWR's included and VPWR's negative zero written as 0} -body {
    set KAP sky130_fd_sc_hd__lpflow_clkinvkapwr_2
    set c [pils::cell::load $KAP plain]
    set out [file join [tcltest::temporaryDirectory] pils_writer]
    pils::table::set_grid $KAP [dict create input_net_transition {0.01 0.1} total_output_net_capacitance {0.001 0.01}]
    set fig [figures_of $c]
    dict set fig leakage [list [dict create when !A pg {KAPWR 0.25 VPB 0.5 VPWR -0.0} total 0.75] \
                               [dict create when A pg {KAPWR 0.125 VPB 4 VPWR 0.0} total 4.125]]
    set text [slurp [pils::liberty::write $c [pils::corner::get tt_025C_1v80] $fig test $out]]
    set leak [regexp -all -inline {when : "([^"]+)";\s*related_pg_pin : (\w+);\s*value : ([^;]+);} $text]
    list [regexp {\n    always_on : true;\n} $text] \
         [regexp {pg_pin \(KAPWR\) \{\s*pg_type : backup_power;\s*voltage_name : KAPWR;\s*\}} $text] \
         [regexp {/\* VPWR reaches no device of the netlist[^*]*\*/\s*pg_pin \(VPWR\) \{\s*pg_type : primary_power;} $text] \
         [regexp {pin \(Y\) \{[^\}]*related_power_pin : KAPWR;[^\}]*power_down_function : "!KAPWR \+ VGND";} $text] \
         [regexp {pin \(A\) \{[^\}]*related_power_pin : KAPWR;[^\}]*input_signal_level : KAPWR;} $text] \
         [lmap {- w p v} $leak { list $w $p $v }]
} -cleanup {
    file delete -force $out
    pils::table::load_grids
} -result {1 1 1 1 1 {{!A KAPWR 0.25} {!A VPB 0.5} {!A VPWR 0} {A KAPWR 0.125} {A VPB 4} {A VPWR 0}}}

test models-2.5 {the isolation buffer is written with SLEEP as its isolation_cell_enable_pin, A as its data pin,
                 X = A & !SLEEP and the power_down_function of its own rails} -body {
    set SRC sky130_fd_sc_hd__lpflow_isobufsrc_8
    set c [pils::cell::load $SRC plain]
    set out [file join [tcltest::temporaryDirectory] pils_writer]
    pils::table::set_grid $SRC [dict create input_net_transition {0.01 0.1} total_output_net_capacitance {0.001 0.01}]
    set text [slurp [pils::liberty::write $c [pils::corner::get tt_025C_1v80] [figures_of $c] test $out]]
    list [regexp {\n    is_isolation_cell : true;\n} $text] [regexp {always_on} $text] \
         [regexp {pin \(SLEEP\) \{[^\}]*isolation_cell_enable_pin : true;} $text] \
         [regexp {pin \(A\) \{[^\}]*isolation_cell_data_pin : true;} $text] \
         [regexp {pin \(X\) \{[^\}]*function : "A & !SLEEP";[^\}]*power_down_function : "!VPWR \+ VGND";} $text]
} -cleanup {
    file delete -force $out
    pils::table::load_grids
} -result {1 0 1 1 1}

test models-2.6 {the isolation latch is written in Liberty's latch form: latch ("IQ", "IQ_N") with data_in D and enable
                 SLEEP_B, Q = IQ, D to Q combinational and SLEEP_B to Q rising_edge, setup_falling and hold_falling
                 of D to SLEEP_B with related_pin_transition as index_1, and Q in every leakage when} -body {
    set LATCH sky130_fd_sc_hd__lpflow_inputisolatch_1
    set c [pils::cell::load $LATCH plain]
    set out [file join [tcltest::temporaryDirectory] pils_writer]
    pils::table::set_grid $LATCH [dict create input_net_transition {0.01 0.1} total_output_net_capacitance {0.001 0.01} \
        related_pin_transition {0.01 0.5 1.5} constrained_pin_transition {0.01 1.5}]
    set fig [figures_of $c]
    set k 0
    foreach kind {setup hold} {
        foreach edge {rise fall} {
            dict set fig constraints [list $kind $edge] [dict create values [list [list $k.1 $k.2] [list $k.3 $k.4] [list $k.5 $k.6]]]
            incr k
        }
    }
    dict set fig leakage [lmap st [dict get $c states] { dict create when [pils::cell::when_text $st] pg {VPWR 1.0} total 1.0 }]
    set text [slurp [pils::liberty::write $c [pils::corner::get tt_025C_1v80] $fig test $out]]
    list [regexp {\n    latch \("IQ", "IQ_N"\) \{\n      data_in : "D";\n      enable : "SLEEP_B";\n    \}} $text] \
         [regexp {pin \(Q\) \{[^\}]*function : "IQ";} $text] \
         [regexp {related_pin : "D";\s*timing_sense : positive_unate;\s*timing_type : combinational;} $text] \
         [regexp {related_pin : "SLEEP_B";\s*timing_sense : non_unate;\s*timing_type : rising_edge;} $text] \
         [regexp {lu_table_template \(pils_constraint_3x2\) \{\s*variable_1 : related_pin_transition;\s*variable_2 : constrained_pin_transition;\s*index_1 \("0.01, 0.5, 1.5"\);\s*index_2 \("0.01, 1.5"\);} $text] \
         [regexp {timing_type : setup_falling;\s*rise_constraint \(pils_constraint_3x2\) \{\s*values \( \\\s*"0.1, 0.2", \\\s*"0.3, 0.4", \\\s*"0.5, 0.6" \);\s*\}\s*fall_constraint \(pils_constraint_3x2\) \{\s*values \( \\\s*"1.1, 1.2"} $text] \
         [regexp {timing_type : hold_falling;\s*rise_constraint \(pils_constraint_3x2\) \{\s*values \( \\\s*"2.1, 2.2"} $text] \
         [regexp {pin \(SLEEP_B\) \{[^\}]*isolation_cell_enable_pin : true;\s*clock : true;} $text] \
         [regexp -all {when : "[!A-Z_&]*&!?Q";} $text]
} -cleanup {
    file delete -force $out
    pils::table::load_grids
} -result {1 1 1 1 1 1 1 1 6}

test models-2.2 {a level shifter whose direction was not measured is not written} -body {
    set c [pils::cell::load $TAP plain]
    pils::table::set_grid $TAP [dict create input_net_transition {0.01 0.1} total_output_net_capacitance {0.001 0.01}]
    pils::liberty::write $c [pils::corner::get tt_025C_1v80] [figures_of $c] test [file join [tcltest::temporaryDirectory] pils_writer]
} -cleanup {
    file delete -force [file join [tcltest::temporaryDirectory] pils_writer]
    pils::table::load_grids
} -returnCodes error -match glob -result {*level_shifter_type was not measured*}

test models-3.1 {in the committed Liberty samples every arc's rise_power + fall_power is positive at every entry,
                 and a negative entry stands only where the moving input gates the output's own pull-up: the fall
                 of clkinvkapwr_2's A and of isobufsrc_8's SLEEP, whose pfets return their gate charge to the rail
                 as they turn off (tests/sim/arc.test arc-8.1 takes the sign from a second simulation)} -body {
    set files [glob [file join $::pils::root liberty * * *.lib]]
    set bad {}
    set negative {}
    foreach f $files {
        set cell [string range [file rootname [file tail $f]] 24 end]
        set groups [regexp -all -inline {internal_power \(\) \{\s*related_pin : "(\w+)";\s*rise_power \(\w+\) \{\s*values \(([^;]*)\);\s*\}\s*fall_power \(\w+\) \{\s*values \(([^;]*)\);} [slurp $f]]
        if {![llength $groups]} { lappend bad "[file tail $f] has no internal_power" }
        foreach {- rel rise fall} $groups {
            set r [regexp -all -inline {[-+]?[0-9.]+(?:e[-+]?[0-9]+)?} $rise]
            set l [regexp -all -inline {[-+]?[0-9.]+(?:e[-+]?[0-9]+)?} $fall]
            if {[llength $r] != [llength $l]} { lappend bad "[file tail $f] $rel: [llength $r] rise and [llength $l] fall entries" }
            foreach a $r b $l {
                if {$a + $b <= 0} { lappend bad "[file tail $f] $rel: rise $a + fall $b" }
                if {$a < 0} { lappend negative "$cell $rel rise" }
                if {$b < 0} { lappend negative "$cell $rel fall" }
            }
        }
    }
    list [llength $files] $bad [lsort -unique $negative]
} -result {37 {} {{clkinvkapwr_2 A fall} {isobufsrc_8 SLEEP fall}}}

test models-4.1 {a kit corner of a kit that is not on the machine (nokit) fails on its header file, and the models
                 command refuses a corner that spec/corners.tcl lacks} -body {
    pils::corner::load_spec [case corners_nokit.tcl] [case limits_ok.tcl]
    list [catch {pils::corner::get nokit_100C_1v80} e1] \
         [string match {*ships no Liberty file for corner nokit_100C_1v80*sky130_fd_sc_hd__nokit_100C_1v80.lib*} $e1] \
         [catch {pils::corner::load_spec; pils::models::triples [list $ISO] nokit_100C_1v80 c} e2] \
         [string match {*no corner nokit_100C_1v80 in spec/corners.tcl*} $e2]
} -cleanup {
    pils::corner::load_spec
} -result {1 1 1 1}

test models-4.2 {a part listed as left out that the build does not ask for fails before any run} -body {
    pils::models::build [list [list $ISO tt_025C_1v80 plain]] test {} {} [list $ISO/ss_n40C_1v60/plain]
} -returnCodes error -match glob -result {*inputiso1p_1/ss_n40C_1v60/plain is listed as left out, and the build asks for no such*}

test models-5.1 {the KAPWR inverter's arc deck takes every threshold from KAPWR: with KAPWR at 1.5 V and VPWR at
                 1.8 V, A and Y swing to 1.5 V, delay at 0.75 V and slew at 0.3 and 1.2 V; the energy counts KAPWR's
                 charge} -body {
    set c [pils::cell::load sky130_fd_sc_hd__lpflow_clkinvkapwr_2 plain]
    set corner [pils::corner::get tt_025C_1v80]
    dict set corner rails KAPWR 1.5
    set deck [pils::deck::arc $c $corner results.txt {{0.01} {0.0005}}]
    list [regexp -all -inline {meas tran [ds]_[rf] trig v\(\w+\) val=\S+ td=\S+ \w+=1 targ v\(\w+\) val=\S+} $deck] \
         [regexp {alter @va\[pwl\] = \[ 0 1\.5 } $deck] [regexp {meas tran q_p0_r integ i\(vkapwr\)} $deck] \
         [lrange [pils::table::edge_energy [dict create window 1e-9 charge {KAPWR -1e-14 VPWR 0.0}] {KAPWR 1.5 VPWR 1.8} {KAPWR 0.0 VPWR 0.0}] 0 0]
} -result {{{meas tran d_r trig v(a) val=0.75 td=$t1 fall=1 targ v(y) val=0.75} {meas tran s_r trig v(y) val=0.3 td=$t1 rise=1 targ v(y) val=1.2} {meas tran d_f trig v(a) val=0.75 td=$t2 rise=1 targ v(y) val=0.75} {meas tran s_f trig v(y) val=1.2 td=$t2 fall=1 targ v(y) val=0.3}} 1 1 1.5e-14}

cleanupTests
