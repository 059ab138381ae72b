# ==================================================================================================
# liberty.tcl: the multi-rail Liberty writer
# ==================================================================================================

namespace eval pils::liberty {}

# adding 0.0 turns a negative zero (a rail that draws nothing) into 0
proc pils::liberty::num {x} { return [format %.7g [expr {$x + 0.0}]] }

proc pils::liberty::path {flavour corner cell {out {}}} {
    if {$out eq ""} { set out [file join $::pils::root build lib] }
    return [file join $out $flavour $corner $cell.lib]
}

# area from the kit LEF's SIZE (um2)
proc pils::liberty::area {cell} {
    set lef [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]
    set f [open $lef r]; set text [read $f]; close $f
    set i [string first "MACRO $cell\n" $text]
    if {$i < 0} { error "pils: [file tail $lef] has no MACRO $cell" }
    set j [string first "END $cell\n" $text $i]
    if {$j < 0} { error "pils: [file tail $lef]: MACRO $cell has no END" }
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} [string range $text $i $j] -> w h]} { error "pils: MACRO $cell has no SIZE" }
    return [expr {$w * $h}]
}

proc pils::liberty::values_text {t indent} {
    set rows [lmap r [dict get $t values] { string cat "\"" [join [lmap v $r { num $v }] ", "] "\"" }]
    return "values ( \\\n$indent  [join $rows ", \\\n$indent  "] );"
}

proc pils::liberty::index_text {l} { return "\"[join [lmap v $l { num $v }] {, }]\"" }

# write C CORNER FIGURES COMMAND ?OUT? -> OUT/FLAVOUR/CORNER/CELL.lib, library pils_FLAVOUR_CELL_CORNER
proc pils::liberty::write {c corner fig command {out {}}} {
    set cell [dict get $c name]
    set flavour [dict get $c flavour]
    set cn [dict get $corner name]
    set h [dict get $corner header]
    set raw [dict get $h raw]
    set rails [pils::cell::rails $c $corner]
    set g [pils::table::grid $cell]
    set n1 [llength [dict get $g input_net_transition]]
    set n2 [llength [dict get $g total_output_net_capacitance]]
    set dtmpl "pils_delay_${n1}x${n2}"
    set ptmpl "pils_power_${n1}x${n2}"
    set nl [dict get $c netlist]
    set L {}
    lappend L "/* Generated file: do not edit. Written by pils (lib/pils/liberty.tcl), command: $command"
    lappend L "   Cell $cell, corner $cn ([dict get $corner process], [dict get $corner temperature] C), netlist flavour $flavour:"
    lappend L "   [file tail [dict get $nl file]] sha256 [pils::run::sha256_text [dict get $nl text]]"
    if {[pils::cell::is_latch $c]} {
        lappend L "   Every table entry is a measured ngspice value (decks/arc.sp; setup and hold by bisection in"
        lappend L "   decks/constraint.sp, the rule in its header). Input edges are straight ramps"
    } else {
        lappend L "   Every table entry is a measured ngspice value (decks/arc.sp). Input edges are straight ramps"
    }
    lappend L "   whose slew_lower..slew_upper share of the pin's own swing lasts the index value x slew_derate_from_library;"
    lappend L "   units, thresholds and derate are those of [file tail [dict get $h file]]. */"
    lappend L "library (pils_${flavour}_${cell}_${cn}) \{"
    lappend L "  technology (cmos);"
    lappend L "  delay_model : table_lookup;"
    foreach a {time_unit voltage_unit current_unit leakage_power_unit} {
        lappend L "  $a : \"[dict get $raw $a]\";"
    }
    lassign [split [dict get $raw capacitive_load_unit] ,] cn1 cu1
    lappend L "  capacitive_load_unit ([num $cn1], $cu1);"
    foreach a {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall
               slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall slew_upper_threshold_pct_rise
               slew_upper_threshold_pct_fall slew_derate_from_library} {
        lappend L "  $a : [num [dict get $raw $a]];"
    }
    set vpwr [dict get $corner rails VPWR]
    lappend L "  nom_process : 1;"
    lappend L "  nom_temperature : [num [dict get $corner temperature]];"
    lappend L "  nom_voltage : [num $vpwr];"
    lappend L "  operating_conditions (\"$cn\") \{"
    lappend L "    process : 1;"
    lappend L "    temperature : [num [dict get $corner temperature]];"
    lappend L "    voltage : [num $vpwr];"
    lappend L "  \}"
    lappend L "  default_operating_conditions : \"$cn\";"
    dict for {port v} $rails {
        lappend L "  voltage_map ($port, [num $v]);"
    }
    lappend L "  lu_table_template ($dtmpl) \{"
    lappend L "    variable_1 : input_net_transition;"
    lappend L "    variable_2 : total_output_net_capacitance;"
    lappend L "    index_1 ([index_text [dict get $g input_net_transition]]);"
    lappend L "    index_2 ([index_text [dict get $g total_output_net_capacitance]]);"
    lappend L "  \}"
    set ctmpl {}
    if {[dict exists $fig constraints] && [dict size [dict get $fig constraints]]} {
        set nr [llength [dict get $g related_pin_transition]]
        set nc [llength [dict get $g constrained_pin_transition]]
        set ctmpl "pils_constraint_${nr}x${nc}"
        lappend L "  lu_table_template ($ctmpl) \{"
        lappend L "    variable_1 : related_pin_transition;"
        lappend L "    variable_2 : constrained_pin_transition;"
        lappend L "    index_1 ([index_text [dict get $g related_pin_transition]]);"
        lappend L "    index_2 ([index_text [dict get $g constrained_pin_transition]]);"
        lappend L "  \}"
    }
    lappend L "  power_lut_template ($ptmpl) \{"
    lappend L "    variable_1 : input_transition_time;"
    lappend L "    variable_2 : total_output_net_capacitance;"
    lappend L "    index_1 ([index_text [dict get $g input_net_transition]]);"
    lappend L "    index_2 ([index_text [dict get $g total_output_net_capacitance]]);"
    lappend L "  \}"
    lappend L "  cell (\"$cell\") \{"
    lappend L "    area : [num [area $cell]];"
    if {[dict get $c level_shifter] ne ""} {
        foreach k {level_shifter_type input_voltage_range} {
            if {![dict exists $fig $k]} { error "pils: $cell at $cn: the level shifter's $k was not measured" }
        }
        lassign [dict get $fig input_voltage_range] vlow vhigh
        lappend L "    is_level_shifter : true;"
        lappend L "    level_shifter_type : [dict get $fig level_shifter_type];"
        lappend L "    input_voltage_range ([num $vlow], [num $vhigh]);"
    }
    set enable ""
    if {[dict size [dict get $c isolation]]} {
        set enable [dict get $c isolation enable]
        lappend L "    is_isolation_cell : true;"
    }
    if {[dict exists $c always_on] && [dict get $c always_on]} { lappend L "    always_on : true;" }
    if {[pils::cell::is_latch $c]} {
        set lg [dict get $c latch_group]
        lappend L "    latch (\"[dict get $lg state]\", \"[dict get $lg inverse]\") \{"
        lappend L "      data_in : \"[dict get $lg data_in]\";"
        lappend L "      enable : \"[dict get $lg enable]\";"
        lappend L "    \}"
    }
    set noDevice [expr {[dict exists $c no_device] ? [dict get $c no_device] : {}}]
    dict for {port type} [dict get $c pg] {
        if {$type eq "none"} { error "pils: $cell: port $port reaches no device; its pg_type is not known" }
        if {[dict exists $noDevice $port]} {
            lappend L "    /* $port reaches no device of the netlist: no channel, gate or body is on it, so it draws"
            lappend L "       no current. It is kept as a $type pg_pin so that the cell connects where $port is routed. */"
        }
        lappend L "    pg_pin ($port) \{"
        lappend L "      pg_type : $type;"
        if {$type in {primary_power primary_ground}} {
            set bias [pils::netlist::bias_of $nl $port $type]
            if {$bias ne ""} { lappend L "      related_bias_pin : $bias;" }
        }
        lappend L "      voltage_name : $port;"
        lappend L "    \}"
    }
    foreach l [dict get $fig leakage] {
        dict for {port p} [dict get $l pg] {
            lappend L "    leakage_power () \{"
            lappend L "      when : \"[dict get $l when]\";"
            lappend L "      related_pg_pin : $port;"
            lappend L "      value : [num $p];"
            lappend L "    \}"
        }
    }
    lappend L "    cell_leakage_power : [num [dict get $fig cell_leakage_power]];"
    # power_down_function: any power rail off or its ground on, unless the description gives it
    set pdf {}
    dict for {port type} [dict get $c pg] {
        if {$type eq "primary_power"} { lappend pdf "!$port" }
    }
    dict for {port type} [dict get $c pg] {
        if {$type eq "primary_ground"} { lappend pdf $port }
    }
    set pdf [join $pdf { + }]
    if {[dict exists $c power_down_function] && [dict get $c power_down_function] ne ""} {
        set pdf [dict get $c power_down_function]
    }
    foreach pin [dict get $c inputs] {
        set p [dict get $c pins $pin]
        lappend L "    pin ($pin) \{"
        lappend L "      direction : input;"
        lappend L "      related_power_pin : [dict get $p related_power_pin];"
        lappend L "      related_ground_pin : [dict get $p related_ground_pin];"
        lappend L "      input_signal_level : [dict get $p related_power_pin];"
        set cr [dict get $fig capacitance $pin rise]
        set cf [dict get $fig capacitance $pin fall]
        lappend L "      capacitance : [num [expr {($cr + $cf) / 2}]];"
        lappend L "      rise_capacitance : [num $cr];"
        lappend L "      fall_capacitance : [num $cf];"
        # the characterised slews
        lappend L "      max_transition : [num [lindex [dict get $g input_net_transition] end]];"
        if {[dict get $c level_shifter] ne ""} { lappend L "      level_shifter_data_pin : true;" }
        if {$enable ne ""} {
            if {$pin eq $enable} {
                lappend L "      isolation_cell_enable_pin : true;"
            } else {
                lappend L "      isolation_cell_data_pin : true;"
            }
        }
        if {[pils::cell::is_latch $c] && $pin eq [dict get $c latch_group enable]} { lappend L "      clock : true;" }
        if {$ctmpl ne "" && $pin eq [dict get $c latch_group data_in]} {
            foreach kind {setup hold} {
                lappend L "      timing () \{"
                lappend L "        related_pin : \"[dict get $c latch_group enable]\";"
                lappend L "        timing_type : ${kind}_falling;"
                foreach edge {rise fall} {
                    lappend L "        ${edge}_constraint ($ctmpl) \{"
                    lappend L "          [values_text [dict get $fig constraints [list $kind $edge]] {          }]"
                    lappend L "        \}"
                }
                lappend L "      \}"
            }
        }
        lappend L "    \}"
    }
    foreach pin [dict get $c outputs] {
        set p [dict get $c pins $pin]
        lappend L "    pin ($pin) \{"
        lappend L "      direction : output;"
        lappend L "      function : \"[dict get $p function]\";"
        lappend L "      related_power_pin : [dict get $p related_power_pin];"
        lappend L "      related_ground_pin : [dict get $p related_ground_pin];"
        lappend L "      power_down_function : \"$pdf\";"
        lappend L "      max_capacitance : [num [lindex [dict get $g total_output_net_capacitance] end]];"
        foreach a [dict get $fig arcs] {
            if {[dict get $a pin] ne $pin} continue
            lappend L "      timing () \{"
            lappend L "        related_pin : \"[dict get $a related]\";"
            lappend L "        timing_sense : [dict get $a sense];"
            lappend L "        timing_type : [expr {[dict exists $a timing_type] ? [dict get $a timing_type] : {combinational}}];"
            foreach t {cell_rise rise_transition cell_fall fall_transition} {
                lappend L "        $t ($dtmpl) \{"
                lappend L "          [values_text [dict get $a tables $t] {          }]"
                lappend L "        \}"
            }
            lappend L "      \}"
        }
        foreach a [dict get $fig arcs] {
            if {[dict get $a pin] ne $pin} continue
            lappend L "      internal_power () \{"
            lappend L "        related_pin : \"[dict get $a related]\";"
            foreach t {rise_power fall_power} {
                lappend L "        $t ($ptmpl) \{"
                lappend L "          [values_text [dict get $a tables $t] {          }]"
                lappend L "        \}"
            }
            lappend L "      \}"
        }
        lappend L "    \}"
    }
    lappend L "  \}"
    lappend L "\}"
    set file [path $flavour $cn $cell $out]
    pils::run::write_file $file "[join $L \n]\n"
    return $file
}
