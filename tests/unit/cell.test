# ==================================================================================================
# cell.test: netlist-derived pins, rails and arcs
# ==================================================================================================
source [file join [file dirname [info script]] .. common.tcl]

set TAP sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2
set ISO sky130_fd_sc_hd__lpflow_inputiso1p_1

test cell-1.1 {functions: Liberty operators and juxtaposition} -body {
    list [pils::cell::evaluate {A | SLEEP} {A 0 SLEEP 1}] [pils::cell::evaluate {!(A & B)} {A 1 B 1}] \
         [pils::cell::evaluate {A B + !C} {A 1 B 0 C 1}] [pils::cell::evaluate {A ^ B} {A 1 B 0}]
} -result {1 0 0 1}

test cell-1.2 {a function that names a pin with no level fails} -body {
    pils::cell::evaluate {A & D} {A 1}
} -returnCodes error -match glob -result {*names D*}

test cell-1.3 {arcs: sense and side states from the function} -body {
    list [pils::cell::arc_of {A | SLEEP} {A SLEEP} A] [pils::cell::arc_of {!(A & B)} {A B} B] \
         [dict get [pils::cell::arc_of {A ^ B} {A B} A] sense]
} -result {{sense positive_unate states {{SLEEP 0}}} {sense negative_unate states {{A 1}}} non_unate}

test cell-1.4 {when text of a state} -body {
    list [pils::cell::when_text {A 0 SLEEP 1}] [pils::cell::when_text {}]
} -result {!A&SLEEP 1}

test cell-2.1 {the shifter's rails from its netlist: A on VPWRIN, X on VPWR, no VNB} -body {
    set c [pils::cell::load $TAP plain]
    list [dict get $c pg] [dict get $c pins A related_power_pin] [dict get $c pins X related_power_pin] \
         [dict get $c pins A related_ground_pin] [lmap a [dict get $c arcs] { list [dict get $a related] [dict get $a sense] }]
} -result {{VGND primary_ground VPB nwell VPWRIN primary_power VPWR primary_power} VPWRIN VPWR VGND {{A positive_unate}}}

test cell-2.2 {the isolation cell's data input reaches VPWR through a series pull-up} -body {
    set c [pils::cell::load $ISO plain]
    list [dict get $c pins A related_power_pin] [dict get $c pins SLEEP related_power_pin] [dict get $c pg]
} -result {VPWR VPWR {VGND primary_ground VNB pwell VPB nwell VPWR primary_power}}

test cell-3.1 {a description whose source domain is not the netlist's fails} -body {
    set d [pils::cell::description $TAP]
    dict set d source_domain VPWR
    pils::cell::build $TAP $d [pils::netlist::load $TAP plain]
} -returnCodes error -match glob -result {*source_domain VPWR*sources the devices of A from VPWRIN*}

test cell-3.2 {an isolation level the function does not give fails} -body {
    set d [pils::cell::description $ISO]
    dict set d isolation [dict create enable SLEEP active 1 level 0]
    pils::cell::build $ISO $d [pils::netlist::load $ISO plain]
} -returnCodes error -match glob -result {*with SLEEP=1 the function of X is not 0*}

test cell-3.4 {an enable of the wrong active level fails: SLEEP=0 does not clamp X} -body {
    set d [pils::cell::description $ISO]
    dict set d isolation [dict create enable SLEEP active 0 level 1]
    pils::cell::build $ISO $d [pils::netlist::load $ISO plain]
} -returnCodes error -match glob -result {*with SLEEP=0 the function of X is not 1*}

test cell-3.3 {a function naming a pin the netlist lacks fails} -body {
    set d [pils::cell::description $ISO]
    dict set d function [dict create X {A | SLEEP_B}]
    pils::cell::build $ISO $d [pils::netlist::load $ISO plain]
} -returnCodes error -match glob -result {*SLEEP_B, which is no port*}

test cell-4.1 {the kit netlist's scale: w=650000u is 0.65 um} -body {
    set n [pils::netlist::load $TAP plain]
    set d [lindex [dict get $n devices] 0]
    list [format %.3g [dict get $d w]] [format %.3g [dict get $d l]]
} -result {6.5e-07 1.5e-07}

test cell-4.2 {a cell the netlist file lacks fails} -body {
    pils::netlist::subckt_text [pils::netlist::kit_spice] sky130_fd_sc_hd__nokit_cell_1
} -returnCodes error -match glob -result {*has no .subckt sky130_fd_sc_hd__nokit_cell_1*}

test cell-4.3 {the extracted flavour without its netlist names the command that makes it} -body {
    pils::netlist::subckt_text /nonexistent/build/extracted/x.spice x
} -returnCodes error -match glob -result {*signoff extract*}

test cell-5.1 {a description with a command it does not know fails} -body {
    pils::cell::description x [case cell_unknown_command.tcl]
} -returnCodes error -match glob -result {*clamp_level*}

test cell-5.2 {a description with no function fails} -body {
    pils::cell::description x [case cell_no_function.tcl]
} -returnCodes error -match glob -result {*gives no function*}

test cell-6.1 {related_bias_pin from the netlist: VPWR of both cells on VPB, VGND of the isolation cell on VNB, none
               for the shifter's VPWRIN and VGND, whose devices sit in their own well} -body {
    set t [pils::netlist::load $TAP plain]
    set i [pils::netlist::load $ISO plain]
    list [pils::netlist::bias_of $t VPWR primary_power] [pils::netlist::bias_of $t VPWRIN primary_power] \
         [pils::netlist::bias_of $t VGND primary_ground] [pils::netlist::bias_of $i VPWR primary_power] \
         [pils::netlist::bias_of $i VGND primary_ground]
} -result {VPB {} {} VPB VNB}

test cell-7.1 {area from the kit LEF's own MACRO: 2.30 x 2.72 um for inputiso1p_1} -body {
    format %.4f [pils::liberty::area $ISO]
} -result 6.2560

test cell-7.2 {a cell the kit LEF lacks fails} -body {
    pils::liberty::area sky130_fd_sc_hd__nokit_cell_1
} -returnCodes error -match glob -result {*has no MACRO sky130_fd_sc_hd__nokit_cell_1*}

cleanupTests
