# ==================================================================================================
# cell.test: netlist-derived pins, rails and arcs
# ==================================================================================================
source [file join [file dirname [info script]] .. common.tcl]

set TAP sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2
set ISO sky130_fd_sc_hd__lpflow_inputiso1p_1
set SRC sky130_fd_sc_hd__lpflow_isobufsrc_8
set KAP sky130_fd_sc_hd__lpflow_clkinvkapwr_2
set LATCH sky130_fd_sc_hd__lpflow_inputisolatch_1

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

# ---- the isolation buffer and the KAPWR inverter -------------------------------------------------

test cell-8.1 {isobufsrc_8 read back: X = A & !SLEEP, clamped to 0 by SLEEP = 1, every pin on VPWR} -body {
    set d [pils::cell::description $SRC]
    set c [pils::cell::load $SRC plain]
    list [dict get $d function] [dict get $d isolation] [dict get $d source_domain] [dict get $d lines] \
         [lmap p {A SLEEP X} { dict get $c pins $p related_power_pin }] [dict get $c pg] \
         [lmap a [dict get $c arcs] { list [dict get $a related] [dict get $a sense] [dict get $a states] }]
} -result {{X {A & !SLEEP}} {enable SLEEP active 1 level 0} VPWR {{function X} 6 source_domain 7 isolation 10} {VPWR VPWR VPWR} {VGND primary_ground VNB pwell VPB nwell VPWR primary_power} {{A positive_unate {{SLEEP 0}}} {SLEEP negative_unate {{A 1}}}}}

test cell-8.2 {clkinvkapwr_2 read back: Y = !A on KAPWR as backup_power, always_on, its power_down_function, and
               VPWR kept as primary_power though it reaches no device; the same on both netlists} -body {
    set d [pils::cell::description $KAP]
    set out [list [dict get $d function] [dict get $d pg_type] [dict get $d always_on] \
        [dict get $d power_down_function] [dict get $d no_device]]
    foreach flavour {plain c} {
        set c [pils::cell::load $KAP $flavour]
        lappend out [dict get $c pg] [dict get $c pins A related_power_pin] [dict get $c pins Y related_power_pin]
    }
    set out
} -result {{Y !A} {KAPWR backup_power} 1 {!KAPWR + VGND} {VPWR primary_power} {KAPWR backup_power VGND primary_ground VNB pwell VPB nwell VPWR primary_power} KAPWR KAPWR {KAPWR backup_power VGND primary_ground VNB pwell VPB nwell VPWR primary_power} KAPWR KAPWR}

test cell-8.3 {the netlist alone makes KAPWR primary_power and VPWR none, which the description overrides} -body {
    pils::netlist::pg_types [pils::netlist::load $KAP plain] {A Y}
} -result {KAPWR primary_power VGND primary_ground VNB pwell VPB nwell VPWR none}

# Error of reading CASE, for CELL's netlist when given (the netlist checks), else of the reader alone.
proc read_error {name {cell {}}} {
    if {[catch {
        set d [pils::cell::description x [case $name]]
        if {$cell ne ""} { pils::cell::build $cell $d [pils::netlist::load $cell plain] }
    } err]} { return $err }
    return "no error"
}

test cell-9.1 {a garbled or missing field of a description fails with the file's line} -body {
    set out {}
    foreach {name want} {
        cell_unknown_command.tcl   {*cell_unknown_command.tcl:4: invalid command name "clamp_level"}
        cell_pg_type_unknown.tcl   {*cell_pg_type_unknown.tcl:5: pg_type KAPWR: 'always_power' is no type*}
        cell_function_garbled.tcl  {*cell_function_garbled.tcl:2: function Y: '!A &' cannot be read}
        cell_never_closed.tcl      {*cell_never_closed.tcl:4: the command that starts here is never closed}
        cell_always_on_argument.tcl {*cell_always_on_argument.tcl:5: always_on takes 0 argument(s), not 1}
        cell_twice.tcl             {*cell_twice.tcl:4: source_domain is given twice}
        cell_pdf_garbled.tcl       {*cell_pdf_garbled.tcl:5: power_down_function: '!KAPWR +' cannot be read}
        cell_no_function.tcl       {*cell_no_function.tcl:2: the file ends and gives no function}
        cell_no_source_domain.tcl  {*cell_no_source_domain.tcl:4: the file ends and gives no source_domain}
    } {
        set e [read_error $name]
        lappend out [expr {[string match $want $e] ? "ok" : "$name: $e"}]
    }
    set out
} -result {ok ok ok ok ok ok ok ok ok}

test cell-9.2 {a description that the KAPWR inverter's netlist contradicts fails with the line that says it} -body {
    set out {}
    foreach {name want} {
        cell_kapwr_no_device_vgnd.tcl  {*cell_kapwr_no_device_vgnd.tcl:5: no_device VGND, and * connects it to the * terminal of X*}
        cell_kapwr_backup_ground.tcl   {*cell_kapwr_backup_ground.tcl:5: pg_type VGND backup_power needs a primary_power rail, and the netlist makes VGND primary_ground}
        cell_kapwr_primary.tcl         {*cell_kapwr_primary.tcl:5: always_on, and Y is powered by KAPWR, which is primary_power, not backup_power}
        cell_kapwr_pdf_vpwr.tcl        {*cell_kapwr_pdf_vpwr.tcl:6: power_down_function '!VPWR + VGND' does not name KAPWR, the rail of Y}
        cell_kapwr_pdf_always_true.tcl {*cell_kapwr_pdf_always_true.tcl:5: power_down_function 'KAPWR + VGND' is true with every rail up}
    } {
        set e [read_error $name $KAP]
        lappend out [expr {[string match $want $e] ? "ok" : "$name: $e"}]
    }
    set out
} -result {ok ok ok ok ok}

test cell-9.3 {a source_domain that the netlist contradicts names the line of the committed description} -body {
    set d [pils::cell::description $KAP]
    dict set d source_domain VPWR
    pils::cell::build $KAP $d [pils::netlist::load $KAP plain]
} -returnCodes error -match glob -result {*cells/sky130_fd_sc_hd__lpflow_clkinvkapwr_2.tcl:7: source_domain VPWR, and the netlist sources the devices of A from KAPWR}

test cell-9.4 {the isolation buffer described with a clamp of 1 fails at the isolation line: SLEEP = 1 gives X = 0} -body {
    set d [pils::cell::description $SRC]
    dict set d isolation level 1
    pils::cell::build $SRC $d [pils::netlist::load $SRC plain]
} -returnCodes error -match glob -result {*isobufsrc_8.tcl:10: with SLEEP=1 the function of X is not 1*}

# ---- the isolation latch -------------------------------------------------------------------------

test cell-10.1 {the isolation latch read back: Q = IQ of a latch with data_in D and enable SLEEP_B, every pin on VPWR,
                D to Q while SLEEP_B = 1 and SLEEP_B's opening edge to Q, its rise from D = 1 and its fall from D = 0} -body {
    set d [pils::cell::description $LATCH]
    set c [pils::cell::load $LATCH c]
    list [dict get $d latch_group] [dict get $d function] [dict get $d isolation] [dict get $d latch] \
         [dict get $c inputs] [lmap p {D SLEEP_B Q} { dict get $c pins $p related_power_pin }] \
         [lmap a [dict get $c arcs] { list [dict get $a related] [dict get $a timing_type] [dict get $a sense] [dict get $a states] \
             [expr {[dict exists $a edge_states] ? [dict get $a edge_states] : {}}] }]
} -result {{state IQ inverse IQ_N data_in D enable SLEEP_B} {Q IQ} {enable SLEEP_B active 0 level hold} {a_476_47 a_629_21} {D SLEEP_B} {VPWR VPWR VPWR} {{D combinational positive_unate {{SLEEP_B 1}} {}} {SLEEP_B rising_edge non_unate {{}} {rise {D 1} fall {D 0}}}}}

test cell-10.2 {the latch's DC states: open, Q follows D; closed, Q holds either level whatever D is (the kit's six)} -body {
    set c [pils::cell::load $LATCH plain]
    lmap st [dict get $c states] { pils::cell::when_text $st }
} -result {!D&!SLEEP_B&!Q !D&!SLEEP_B&Q !D&SLEEP_B&!Q D&!SLEEP_B&!Q D&!SLEEP_B&Q D&SLEEP_B&Q}

test cell-10.3 {a closed latch's state needs Q's level; an open one takes it from D, whatever is given} -body {
    set c [pils::cell::load $LATCH plain]
    list [pils::cell::when_text [pils::cell::state_of $c {D 1 SLEEP_B 1}]] \
         [pils::cell::when_text [pils::cell::state_of $c {D 1 SLEEP_B 0 Q 0}]] \
         [catch {pils::cell::state_of $c {D 1 SLEEP_B 0}} e] $e
} -match glob -result {D&SLEEP_B&Q D&!SLEEP_B&!Q 1 {*closed latch's state D&!SLEEP_B needs the level of Q}}

test cell-10.4 {the storage nodes the description names are nodes of both netlists} -body {
    lmap fl {c plain} {
        set nodes [pils::netlist::internal_nodes [pils::netlist::load $LATCH $fl]]
        lmap n {a_476_47 a_629_21} { expr {$n in $nodes || "$n#" in $nodes} }
    }
} -result {{1 1} {1 1}}

test cell-10.5 {a latch_group without its enable, a latch output named by its data pin, a latch with a clamp level
                and a gate said to hold each fail at their line} -body {
    set out {}
    foreach {name cell want} [list \
        cell_latch_group_garbled.tcl {}     {*cell_latch_group_garbled.tcl:2: latch_group IQ IQ_N takes {data_in PIN enable PIN}} \
        cell_latch_function_data.tcl $LATCH {*cell_latch_function_data.tcl:3: function Q 'D' names other than one state of the latch_group (IQ, IQ_N)} \
        cell_latch_clamp_level.tcl $LATCH   {*cell_latch_clamp_level.tcl:5: a latch isolates by holding*} \
        cell_hold_no_latch.tcl $ISO         {*cell_hold_no_latch.tcl:4: a latch isolates by holding*}] {
        set e [read_error $name $cell]
        lappend out [expr {[string match $want $e] ? "ok" : "$name: $e"}]
    }
    set out
} -result {ok ok ok ok}

cleanupTests
