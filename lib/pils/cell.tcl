# ==================================================================================================
# cell.tcl: cells from netlists and cells/ descriptions
# ==================================================================================================

namespace eval pils::cell {
    variable desc
}

# ---- Boolean functions (Liberty form) ------------------------------------------------------------

# Liberty function to a Tcl expression over $v(PIN): ! & * juxtaposition | + ^ ( ) 0 1
proc pils::cell::to_expr {text} {
    set toks [regexp -all -inline {[A-Za-z_][A-Za-z0-9_\[\]]*|[01]|[!'&*|+^()]|\S} $text]
    set out {}
    set prevOperand 0
    foreach t $toks {
        if {[regexp {^[A-Za-z_]} $t]} {
            if {$prevOperand} { append out " && " }
            append out "\$v($t)"
            set prevOperand 1
        } elseif {$t in {0 1}} {
            if {$prevOperand} { append out " && " }
            append out $t
            set prevOperand 1
        } elseif {$t eq "("} {
            if {$prevOperand} { append out " && " }
            append out "("
            set prevOperand 0
        } elseif {$t eq ")"} {
            append out ")"
            set prevOperand 1
        } elseif {$t eq "!"} {
            if {$prevOperand} { append out " && " }
            append out "!"
            set prevOperand 0
        } elseif {$t eq "'"} {
            error "pils: postfix ' in '$text' is not read; write !"
        } elseif {$t in {& *}} {
            append out " && "; set prevOperand 0
        } elseif {$t in {| +}} {
            append out " || "; set prevOperand 0
        } elseif {$t eq "^"} {
            append out " ^ "; set prevOperand 0
        } else {
            error "pils: cannot read '$t' in the function '$text'"
        }
    }
    return $out
}

proc pils::cell::names_in {text} {
    set names {}
    foreach t [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $text] {
        if {$t ni $names} { lappend names $t }
    }
    return $names
}

# evaluate FUNCTION {PIN 0|1 ...} -> 0|1
proc pils::cell::evaluate {text levels} {
    set e [to_expr $text]
    foreach n [names_in $text] {
        if {![dict exists $levels $n]} { error "pils: the function '$text' names $n, which has no level" }
        set v($n) [dict get $levels $n]
    }
    if {[catch {expr $e} r]} { error "pils: the function '$text' cannot be evaluated: $r" }
    return [expr {$r ? 1 : 0}]
}

# every assignment, the first pin slowest
proc pils::cell::assignments {pins} {
    set out [list {}]
    foreach p $pins {
        set next {}
        foreach a $out {
            lappend next [dict merge $a [dict create $p 0]] [dict merge $a [dict create $p 1]]
        }
        set out $next
    }
    return $out
}

# `when` text: !A&SLEEP
proc pils::cell::when_text {levels} {
    set parts {}
    dict for {p v} $levels { lappend parts [expr {$v ? $p : "!$p"}] }
    if {![llength $parts]} { return 1 }
    return [join $parts &]
}

# arc_of FUNCTION INPUTS IN -> {sense S states {SIDE ...}}: the side states under which IN moves the output
proc pils::cell::arc_of {function inputs in} {
    set others [lsearch -all -inline -not -exact $inputs $in]
    set states {}
    set pos 0; set neg 0
    foreach a [assignments $others] {
        set f0 [evaluate $function [dict merge $a [dict create $in 0]]]
        set f1 [evaluate $function [dict merge $a [dict create $in 1]]]
        if {$f0 == $f1} continue
        lappend states $a
        if {$f1 > $f0} { incr pos } else { incr neg }
    }
    if {![llength $states]} { return {} }
    set sense [expr {$pos && $neg ? "non_unate" : ($pos ? "positive_unate" : "negative_unate")}]
    return [dict create sense $sense states $states]
}

# ---- cells/CELL.tcl ------------------------------------------------------------------------------

# The description is read one command at a time, so that every error and every later check
# against the netlist can name the file's line.
proc pils::cell::description {cell {file {}}} {
    if {$file eq ""} { set file [file join $::pils::root cells $cell.tcl] }
    set name [pils::run::relative $file]
    if {![file exists $file]} { error "pils: no description $name" }
    set d [dict create function {} source_domain {} level_shifter {} isolation {} latch {} latch_group {} \
        pg_type {} no_device {} always_on 0 power_down_function {} file $name lines {}]
    set i [interp create -safe]
    foreach cmd [$i eval info commands] { if {$cmd ni {if expr set list}} { $i hide $cmd } }
    foreach {cmd n} {function 2 source_domain 1 level_shifter 1 isolation 3 latch 2 latch_group 3
                     pg_type 2 no_device 2 always_on 0 power_down_function 1} {
        $i alias $cmd pils::cell::Record $cmd $n
    }
    set f [open $file r]; set text [read $f]; close $f
    variable rec {}
    variable line 0
    pils::run::eval_lines $i $text $name ::pils::cell::line
    interp delete $i
    set number [llength [split [string trimright $text \n] \n]]
    foreach r $rec {
        lassign $r k v at
        switch -- $k {
            function {
                set out [lindex $v 0]
                if {[dict exists $d function $out]} { error "pils: $name:$at: function $out is given twice" }
                dict set d function $out [lindex $v 1]
                dict set d lines "function $out" $at
            }
            pg_type - no_device {
                set port [lindex $v 0]
                foreach other {pg_type no_device} {
                    if {[dict exists $d $other $port]} { error "pils: $name:$at: the pg_type of $port is given twice" }
                }
                dict set d $k $port [lindex $v 1]
                dict set d lines "$k $port" $at
            }
            default {
                if {[dict exists $d lines $k]} { error "pils: $name:$at: $k is given twice" }
                dict set d $k $v
                dict set d lines $k $at
            }
        }
    }
    if {![dict size [dict get $d function]]} { error "pils: $name:$number: the file ends and gives no function" }
    if {[dict get $d source_domain] eq ""} { error "pils: $name:$number: the file ends and gives no source_domain" }
    return $d
}

proc pils::cell::Record {cmd n args} {
    variable rec
    variable line
    if {[llength $args] != $n} { error "$cmd takes $n argument(s), not [llength $args]" }
    switch -- $cmd {
        function {
            lassign $args out f
            if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $out]} { error "function: '$out' is no pin name" }
            if {![llength [names_in $f]]} { error "function $out: '$f' names no input" }
            if {[catch {evaluate $f [Zeros $f]} err]} { error "function $out: '$f' cannot be read" }
            set v $args
        }
        isolation {
            lassign $args en active level
            if {$active ni {0 1} || $level ni {0 1 hold}} {
                error "isolation takes the enable pin, its active level and the clamp level (0, 1 or hold)"
            }
            set v [dict create enable $en active $active level $level]
        }
        latch_group {
            lassign $args state inverse attrs
            foreach n [list $state $inverse] {
                if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $n]} { error "latch_group: '$n' is no state name" }
            }
            if {$state eq $inverse} { error "latch_group: the state and its inverse are both $state" }
            if {[catch {dict size $attrs}] || [lsort [dict keys $attrs]] ne {data_in enable}} {
                error "latch_group $state $inverse takes {data_in PIN enable PIN}"
            }
            dict for {k pin} $attrs {
                if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $pin]} { error "latch_group: $k '$pin' is not one pin" }
            }
            if {[dict get $attrs data_in] eq [dict get $attrs enable]} { error "latch_group: data_in and enable are both [dict get $attrs enable]" }
            set v [dict create state $state inverse $inverse data_in [dict get $attrs data_in] enable [dict get $attrs enable]]
        }
        pg_type {
            lassign $args port type
            if {$type ni {backup_power backup_ground}} {
                error "pg_type $port: '$type' is no type the netlist cannot give (backup_power, backup_ground)"
            }
            set v $args
        }
        no_device {
            lassign $args port type
            if {$type ni {primary_power primary_ground}} {
                error "no_device $port: '$type' is neither primary_power nor primary_ground"
            }
            set v $args
        }
        always_on { set v 1 }
        power_down_function {
            set f [lindex $args 0]
            if {![llength [names_in $f]] || [catch {evaluate $f [Zeros $f]} err]} { error "power_down_function: '$f' cannot be read" }
            set v $f
        }
        latch   { set v $args }
        default { set v [lindex $args 0] }
    }
    lappend rec [list $cmd $v $line]
    return
}

proc pils::cell::Zeros {text} {
    set out {}
    foreach n [names_in $text] { dict set out $n 0 }
    return $out
}

# At CELL D KEY -> "cells/CELL.tcl:LINE" of the command that gave KEY, or the file alone
proc pils::cell::At {cell d key} {
    if {![dict exists $d file]} { return "cells/$cell.tcl" }
    if {[dict exists $d lines $key]} { return "[dict get $d file]:[dict get $d lines $key]" }
    return [dict get $d file]
}

# ---- the cell ------------------------------------------------------------------------------------

# supplies of one pg_type
proc pils::cell::Supplies {ports signals pg type} {
    set out {}
    foreach r $ports {
        if {$r ni $signals && [dict get $pg $r] eq $type} { lappend out $r }
    }
    return $out
}

# load CELL FLAVOUR -> dict name flavour netlist pg inputs outputs pins arcs states, and the description
proc pils::cell::load {cell flavour} {
    set d [description $cell]
    set nl [pils::netlist::load $cell $flavour]
    return [build $cell $d $nl]
}

proc pils::cell::build {cell d nl} {
    if {![dict exists $d latch_group]} { dict set d latch_group {} }
    set ports [dict get $nl ports]
    set outputs [dict keys [dict get $d function]]
    set group [dict get $d latch_group]
    set inputs {}
    if {[dict size $group]} {
        set vars [list [dict get $group state] [dict get $group inverse]]
        dict for {out f} [dict get $d function] {
            if {[names_in $f] ne [list [dict get $group state]] && [names_in $f] ne [list [dict get $group inverse]]} {
                error "pils: [At $cell $d "function $out"]: function $out '$f' names other than one state of the latch_group ([join $vars {, }])"
            }
        }
        set inputs [lsort [list [dict get $group data_in] [dict get $group enable]]]
    } else {
        dict for {out f} [dict get $d function] {
            foreach n [names_in $f] { if {$n ni $inputs && $n ni $outputs} { lappend inputs $n } }
        }
        set inputs [lsort $inputs]
    }
    foreach p [concat $inputs $outputs] {
        if {$p ni $ports} { error "pils: [At $cell $d "function [lindex $outputs 0]"] names pin $p, which is no port of [dict get $nl file]" }
    }
    set signals [concat $inputs $outputs]
    set pg [pils::netlist::pg_types $nl $signals]
    set pins {}
    foreach p $signals {
        set dir [expr {$p in $inputs ? "input" : "output"}]
        set up {}; set down {}
        foreach dev [dict get $nl devices] {
            set pf [pils::netlist::is_pfet $dev]
            if {$dir eq "input" && [dict get $dev g] ne $p} continue
            if {$dir eq "output" && [dict get $dev d] ne $p && [dict get $dev s] ne $p} continue
            set chan [expr {$dir eq "output" ? $p : ""}]
            if {$dir eq "input"} {
                # the rails behind the channels this input gates
                foreach end [list [dict get $dev d] [dict get $dev s]] {
                    if {$end in $ports} {
                        if {$pf} { lappend up $end } else { lappend down $end }
                    } else {
                        foreach r [pils::netlist::rails_of $nl $end [expr {$pf ? "p" : "n"}]] {
                            if {$pf} { lappend up $r } else { lappend down $r }
                        }
                    }
                }
            } else {
                foreach r [pils::netlist::rails_of $nl $p [expr {$pf ? "p" : "n"}]] {
                    if {$pf} { lappend up $r } else { lappend down $r }
                }
            }
        }
        set up [Supplies [lsort -unique $up] $signals $pg primary_power]
        set down [Supplies [lsort -unique $down] $signals $pg primary_ground]
        if {[llength $up] != 1 || [llength $down] != 1} {
            error "pils: [dict get $nl file]: pin $p of $cell is sourced by power [list $up] and ground [list $down]; one of each is needed"
        }
        set pd [dict create direction $dir related_power_pin [lindex $up 0] related_ground_pin [lindex $down 0]]
        if {$dir eq "output"} { dict set pd function [dict get $d function $p] }
        dict set pins $p $pd
    }
    # source domain against the data inputs' rail
    set src [dict get $d source_domain]
    if {$src eq ""} { error "pils: [At $cell $d source_domain] gives no source_domain" }
    set enable [expr {[dict size [dict get $d isolation]] ? [dict get $d isolation enable] : ""}]
    foreach p $inputs {
        if {$p eq $enable} continue
        set got [dict get $pins $p related_power_pin]
        if {$got ne $src} {
            error "pils: [At $cell $d source_domain]: source_domain $src, and the netlist sources the devices of $p from $got"
        }
    }
    set arcs {}
    if {[dict size $group]} {
        set arcs [LatchArcs $d $outputs]
    } else {
        foreach out $outputs {
            foreach in $inputs {
                set a [arc_of [dict get $d function $out] $inputs $in]
                if {![dict size $a]} continue
                lappend arcs [dict merge $a [dict create related $in pin $out timing_type combinational]]
            }
        }
    }
    if {[dict size [dict get $d isolation]]} {
        set en [dict get $d isolation enable]
        set active [dict get $d isolation active]
        set lvl [dict get $d isolation level]
        if {$en ni $inputs} { error "pils: [At $cell $d isolation]: isolation pin $en is no input" }
        if {$lvl eq "hold" || [dict size $group]} {
            # a latch isolates by closing: its enable at the level that holds the state
            if {![dict size $group] || $lvl ne "hold" || $en ne [dict get $group enable] || $active != 0} {
                error "pils: [At $cell $d isolation]: a latch isolates by holding, with its latch_group's enable at 0 (isolation ENABLE 0 hold), and a clamp level is for a cell with no latch_group"
            }
        }
        foreach a [expr {$lvl eq "hold" ? {} : [assignments $inputs]}] {
            if {[dict get $a $en] != $active} continue
            foreach out $outputs {
                if {[evaluate [dict get $d function $out] $a] != $lvl} {
                    error "pils: [At $cell $d isolation]: with $en=$active the function of $out is not $lvl at [when_text $a]"
                }
            }
        }
    }
    set pg [PgTypes $cell $d $nl $pg $pins $outputs]
    set states [assignments $inputs]
    if {[dict size $group]} { set states [LatchStates $d $inputs $outputs] }
    return [dict merge $d [dict create name $cell flavour [dict get $nl flavour] netlist $nl pg $pg \
        inputs $inputs outputs $outputs pins $pins arcs $arcs states $states]]
}

# ---- latches -------------------------------------------------------------------------------------

# Arcs of a latch (enable high is transparent): data_in to each output while open, and the enable's
# opening edge to each output, whose rise and fall each come from one level of data_in. Each arc's
# states are its transients' side states; edge_states give, per output edge, the inputs it needs.
proc pils::cell::LatchArcs {d outputs} {
    set g [dict get $d latch_group]
    set data [dict get $g data_in]
    set en [dict get $g enable]
    set arcs {}
    foreach out $outputs {
        set inverted [expr {[dict get $d function $out] ne [dict get $g state]}]
        lappend arcs [dict create related $data pin $out timing_type combinational \
            sense [expr {$inverted ? "negative_unate" : "positive_unate"}] states [list [dict create $en 1]]]
        lappend arcs [dict create related $en pin $out timing_type rising_edge sense non_unate states [list {}] \
            edge_states [dict create rise [dict create $data [expr {!$inverted}]] fall [dict create $data [expr {$inverted}]]]]
    }
    return $arcs
}

# DC states of a latch: open, the outputs follow data_in; closed, each output holds either level
# whatever data_in is. Each state gives the inputs and then the outputs, as its `when` reads.
proc pils::cell::LatchStates {d inputs outputs} {
    set g [dict get $d latch_group]
    set out {}
    foreach a [assignments $inputs] {
        if {[dict get $a [dict get $g enable]]} {
            set st $a
            foreach o $outputs { dict set st $o [latch_output $d $o [dict get $a [dict get $g data_in]]] }
            lappend out $st
        } else {
            foreach held {0 1} {
                set st $a
                foreach o $outputs { dict set st $o [latch_output $d $o $held] }
                lappend out $st
            }
        }
    }
    return $out
}

# the output's level with the latch's state at LEVEL
proc pils::cell::latch_output {d out level} {
    set g [dict get $d latch_group]
    return [evaluate [dict get $d function $out] [dict create [dict get $g state] $level [dict get $g inverse] [expr {!$level}]]]
}

proc pils::cell::is_latch {c} { return [expr {[dict exists $c latch_group] && [dict size [dict get $c latch_group]]}] }

# held C STATE -> 1 where a latch is closed in STATE, so that its outputs hold
proc pils::cell::held {c st} {
    if {![is_latch $c]} { return 0 }
    return [expr {![dict get $st [dict get $c latch_group enable]]}]
}

# output_level C PIN STATE -> 0|1: the function's level, or a latch's level as the state gives it
proc pils::cell::output_level {c pin st} {
    if {![is_latch $c]} { return [evaluate [dict get $c pins $pin function] $st] }
    if {![dict exists $st $pin]} { error "pils: [dict get $c name]: the state [when_text $st] gives no level of $pin" }
    return [dict get $st $pin]
}

# state_of C LEVELS -> the DC state of C with the input LEVELS; a latch's outputs must be given
# where it is closed, and follow data_in where it is open
proc pils::cell::state_of {c levels} {
    set out {}
    foreach pin [dict get $c inputs] {
        if {![dict exists $levels $pin]} { error "pils: [dict get $c name]: no level for input $pin" }
        dict set out $pin [dict get $levels $pin]
    }
    if {![is_latch $c]} { return $out }
    set g [dict get $c latch_group]
    foreach o [dict get $c outputs] {
        if {[dict get $out [dict get $g enable]]} {
            dict set out $o [latch_output $c $o [dict get $out [dict get $g data_in]]]
        } elseif {[dict exists $levels $o]} {
            dict set out $o [dict get $levels $o]
        } else {
            error "pils: [dict get $c name]: the closed latch's state [when_text $out] needs the level of $o"
        }
    }
    return $out
}

# ---- what the channels cannot give ---------------------------------------------------------------

# PgTypes CELL D NETLIST PG PINS OUTPUTS -> PG with the description's pg_type and no_device ports,
# each checked against the netlist, and always_on and power_down_function checked against the pins
proc pils::cell::PgTypes {cell d nl pg pins outputs} {
    foreach k {pg_type no_device always_on power_down_function} {
        if {![dict exists $d $k]} { dict set d $k [expr {$k eq "always_on" ? 0 : ""}] }
    }
    set over {backup_power primary_power backup_ground primary_ground}
    dict for {port type} [dict get $d pg_type] {
        set at [At $cell $d "pg_type $port"]
        if {![dict exists $pg $port]} { error "pils: $at: pg_type $port names no supply port of [dict get $nl file]" }
        set want [dict get $over $type]
        if {[dict get $pg $port] ne $want} {
            error "pils: $at: pg_type $port $type needs a $want rail, and the netlist makes $port [dict get $pg $port]"
        }
        dict set pg $port $type
    }
    dict for {port type} [dict get $d no_device] {
        set at [At $cell $d "no_device $port"]
        if {![dict exists $pg $port]} { error "pils: $at: no_device $port names no supply port of [dict get $nl file]" }
        foreach dev [dict get $nl devices] {
            foreach t {d g s b} {
                if {[dict get $dev $t] eq $port} {
                    error "pils: $at: no_device $port, and [dict get $nl file] connects it to the $t terminal of [dict get $dev name]"
                }
            }
        }
        dict set pg $port $type
    }
    if {[dict get $d always_on]} {
        foreach out $outputs {
            set rail [dict get $pins $out related_power_pin]
            if {[dict get $pg $rail] ne "backup_power"} {
                error "pils: [At $cell $d always_on]: always_on, and $out is powered by $rail, which is [dict get $pg $rail], not backup_power"
            }
        }
    }
    set pdf [dict get $d power_down_function]
    if {$pdf ne ""} {
        set at [At $cell $d power_down_function]
        foreach n [names_in $pdf] {
            if {![dict exists $pg $n]} { error "pils: $at: power_down_function names $n, which is no pg_pin" }
        }
        # true with any output's power rail down or its ground up, false with every rail at its level
        set up {}
        dict for {port type} $pg {
            dict set up $port [expr {$type in {primary_power backup_power nwell} ? 1 : 0}]
        }
        set need [names_in $pdf]
        set levels {}
        foreach n $need { dict set levels $n [dict get $up $n] }
        if {[evaluate $pdf $levels]} { error "pils: $at: power_down_function '$pdf' is true with every rail up" }
        foreach out $outputs {
            foreach rail [list [dict get $pins $out related_power_pin] [dict get $pins $out related_ground_pin]] {
                if {$rail ni $need} { error "pils: $at: power_down_function '$pdf' does not name $rail, the rail of $out" }
                set l $levels
                dict set l $rail [expr {![dict get $up $rail]}]
                if {![evaluate $pdf $l]} { error "pils: $at: power_down_function '$pdf' is false with $rail, the rail of $out, off" }
            }
        }
    }
    return $pg
}

# rails C CORNER -> {PORT V}
proc pils::cell::rails {c corner} {
    set rails [dict get $corner rails]
    set out {}
    dict for {port type} [dict get $c pg] {
        if {![dict exists $rails $port]} {
            error "pils: corner [dict get $corner name] gives no rail $port for [dict get $c name]"
        }
        dict set out $port [dict get $rails $port]
    }
    return $out
}

# swing C CORNER PIN -> {LOW HIGH} (V)
proc pils::cell::swing {c corner pin} {
    set r [rails $c $corner]
    set p [dict get $c pins $pin]
    return [list [dict get $r [dict get $p related_ground_pin]] [dict get $r [dict get $p related_power_pin]]]
}
