# ==================================================================================================
# sta.tcl: two-domain timing in OpenSTA, ngspice and Yosys
# ==================================================================================================

namespace eval pils::sta {
    variable top two_domain
    variable cellMemo {}
}

proc pils::sta::dir {args} { return [file join $::pils::root sta {*}$args] }
proc pils::sta::short {cell} { return [string map {sky130_fd_sc_hd__ {}} $cell] }

# One Tcl command at a time in a safe interpreter, so that an error names the file's line.
proc pils::sta::Source {file commands} {
    set name [pils::run::relative $file]
    if {![file exists $file]} { error "pils: no $name" }
    set i [interp create -safe]
    foreach cmd [$i eval info commands] { if {$cmd ni {if expr set list}} { $i hide $cmd } }
    foreach {cmd handler} $commands { $i alias $cmd {*}$handler }
    variable line 0
    pils::run::eval_lines $i [pils::run::read_file $file] $name ::pils::sta::line
    interp delete $i
}

# ==================================================================================================
# Paths and gate
# ==================================================================================================

# spec ?FILE? -> dict file paths {NAME {from through to initial events line}} gate {share at line}
proc pils::sta::spec {{file {}}} {
    if {$file eq ""} { set file [dir paths.tcl] }
    variable specPaths {}
    variable specGate {}
    Source $file {path pils::sta::PathCmd gate pils::sta::GateCmd}
    set name [pils::run::relative $file]
    if {![llength $specPaths]} { error "pils: $name defines no path" }
    if {![dict size $specGate]} { error "pils: $name gives no gate" }
    return [dict create file $name paths $specPaths gate $specGate]
}

proc pils::sta::PathCmd {name body} {
    variable specPaths
    variable line
    if {[dict exists $specPaths $name]} { error "path $name is given twice" }
    if {[llength $body] % 2} { error "path $name: the body is not a list of keys and values" }
    set p [dict create line $line]
    foreach {k v} $body {
        if {$k ni {from through to initial events}} { error "path $name: unknown key $k" }
        dict set p $k $v
    }
    foreach k {from through to initial events} {
        if {![dict exists $p $k]} { error "path $name lacks $k" }
    }
    foreach pin [dict get $p through] {
        if {![regexp {^[A-Za-z_]\w*/[A-Za-z_]\w*$} $pin]} { error "path $name: '$pin' is not INSTANCE/PIN" }
    }
    if {![llength [dict get $p through]]} { error "path $name goes through no instance" }
    set levels [dict get $p initial]
    if {[llength $levels] % 2} { error "path $name: initial is not a list of ports and levels" }
    dict for {port v} $levels {
        if {$v ni {0 1}} { error "path $name: initial level of $port is '$v', not 0 or 1" }
    }
    if {![dict exists $levels [dict get $p from]]} { error "path $name: initial gives no level for [dict get $p from]" }
    set timed 0
    set k 0
    foreach e [dict get $p events] {
        incr k
        lassign $e port v flag
        if {[llength $e] ni {2 3} || $v ni {0 1} || ([llength $e] == 3 && $flag ne "timed")} {
            error "path $name: event $k '$e' is not PORT LEVEL ?timed?"
        }
        if {![dict exists $levels $port]} { error "path $name: event $k moves $port, which initial does not name" }
        if {[dict get $levels $port] == $v} { error "path $name: event $k leaves $port at $v" }
        if {$flag eq "timed"} {
            if {$port ne [dict get $p from]} { error "path $name: event $k is timed and moves $port, not [dict get $p from]" }
            incr timed
        }
        dict set levels $port $v
    }
    if {!$timed} { error "path $name has no timed event" }
    dict set specPaths $name $p
    return
}

proc pils::sta::GateCmd {share at} {
    variable specGate
    variable line
    if {[dict size $specGate]} { error "gate is given twice" }
    if {![string is double -strict $share] || $share <= 0 || $share >= 1} { error "gate: '$share' is not a share between 0 and 1" }
    foreach cf $at {
        if {![regexp {^[A-Za-z0-9_]+/(c|plain)$} $cf]} { error "gate: '$cf' is not CORNER/FLAVOUR" }
    }
    set specGate [dict create share $share at $at line $line]
    return
}

# ==================================================================================================
# Structural Verilog
# ==================================================================================================

# verilog FILE -> dict file module ports dir {PORT input|output} wires instances assigns. An instance
# is {name cell pins {PIN NET} line}, an assign {lhs rhs line}; nets are plain identifiers.
proc pils::sta::verilog {file} {
    set name [pils::run::relative $file]
    if {![file exists $file]} { error "pils: no netlist $name" }
    set text [pils::run::read_file $file]
    # comments out, line breaks kept
    set out {}
    set at 0
    foreach {from to} [join [regexp -all -indices -inline {/\*.*?\*/|//[^\n]*} $text]] {
        append out [string range $text $at [expr {$from - 1}]] [regsub -all {[^\n]} [string range $text $from $to] {}]
        set at [expr {$to + 1}]
    }
    set text [append out [string range $text $at end]]
    if {[regexp -indices {[`\\\[]} $text m]} {
        set l [expr {[regexp -all {\n} [string range $text 0 [lindex $m 0]]] + 1}]
        error "pils: $name:$l: '[string index $text [lindex $m 0]]' is not read here (no directives, escaped names or buses)"
    }
    set d [dict create file $name module {} ports {} dir {} wires {} instances {} assigns {}]
    set ids {[A-Za-z_][A-Za-z0-9_]*}
    set pos 0
    set done 0
    foreach chunk [split $text ";"] {
        set l [expr {[regexp -all {\n} [string range $text 0 [expr {$pos - 1}]]] + 1}]
        if {[regexp -indices {\S} $chunk first]} { incr l [regexp -all {\n} [string range $chunk 0 [expr {[lindex $first 0] - 1}]]] }
        incr pos [expr {[string length $chunk] + 1}]
        set s [string trim [regsub -all {\s+} $chunk " "]]
        if {$s eq ""} continue
        if {$done} { error "pils: $name:$l: '$s' follows endmodule" }
        if {$s eq "endmodule"} { set done 1; continue }
        if {[dict get $d module] eq ""} {
            if {![regexp "^module ($ids) ?\\((.*)\\)\$" $s -> mod ports]} { error "pils: $name:$l: the file does not open with module NAME (PORTS)" }
            dict set d module $mod
            foreach p [split $ports ,] {
                set p [string trim $p]
                if {![regexp "^$ids\$" $p]} { error "pils: $name:$l: '$p' is not a port name" }
                dict lappend d ports $p
            }
            continue
        }
        if {[regexp "^(input|output|wire) (.*)\$" $s -> kind names]} {
            foreach n [split $names ,] {
                set n [string trim $n]
                if {![regexp "^$ids\$" $n]} { error "pils: $name:$l: '$n' is not a net name" }
                if {$kind eq "wire"} {
                    # a port may be declared a wire as well
                    if {$n in [dict get $d ports]} continue
                    if {$n in [dict get $d wires]} { error "pils: $name:$l: $n is declared twice" }
                    dict lappend d wires $n
                } else {
                    if {$n ni [dict get $d ports]} { error "pils: $name:$l: $kind $n is not in the port list" }
                    if {[dict exists $d dir $n]} { error "pils: $name:$l: $n is declared twice" }
                    dict set d dir $n $kind
                }
            }
            continue
        }
        if {[regexp "^assign ($ids) ?= ?(.+)\$" $s -> lhs rhs]} {
            dict lappend d assigns [dict create lhs $lhs rhs $rhs line $l]
            continue
        }
        if {[regexp "^($ids) ($ids) ?\\((.*)\\)\$" $s -> cell inst conns]} {
            set pins {}
            foreach c [split $conns ,] {
                set c [string trim $c]
                if {![regexp "^\\.($ids) ?\\( ?($ids) ?\\)\$" $c -> pin net]} { error "pils: $name:$l: '$c' is not .PIN(NET)" }
                if {[dict exists $pins $pin]} { error "pils: $name:$l: $inst connects $pin twice" }
                dict set pins $pin $net
            }
            foreach i [dict get $d instances] {
                if {[dict get $i name] eq $inst} { error "pils: $name:$l: instance $inst is given twice" }
            }
            dict lappend d instances [dict create name $inst cell $cell pins $pins line $l]
            continue
        }
        error "pils: $name:$l: '$s' is not read here"
    }
    if {!$done} { error "pils: $name ends without endmodule" }
    foreach p [dict get $d ports] {
        if {![dict exists $d dir $p]} { error "pils: $name: port $p has no direction" }
    }
    set known [concat [dict get $d ports] [dict get $d wires]]
    foreach i [dict get $d instances] {
        dict for {pin net} [dict get $i pins] {
            if {$net ni $known} { error "pils: $name:[dict get $i line]: net $net of [dict get $i name] is not declared" }
        }
    }
    foreach a [dict get $d assigns] {
        foreach n [concat [dict get $a lhs] [Identifiers [dict get $a rhs]]] {
            if {$n ni $known} { error "pils: $name:[dict get $a line]: net $n is not declared" }
        }
    }
    return $d
}

proc pils::sta::Identifiers {expr} { return [lsort -unique [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $expr]] }

proc pils::sta::instance {nl name} {
    foreach i [dict get $nl instances] {
        if {[dict get $i name] eq $name} { return $i }
    }
    error "pils: [dict get $nl file] has no instance $name"
}

# derive NETLIST KEEP DIRECTIONS -> NETLIST without the instances whose cell is not in KEEP, and
# cut {in {NET ...} out {NET ...} dropped {PORT ...} removed {INSTANCE ...}}. DIRECTIONS gives
# {CELL {PIN input|output}} of every kept cell. A wire left with no driver becomes an input port,
# one that lost a load an output port, so that what stands on either side of a removed instance is
# still timed; an output port left with no driver is dropped.
proc pils::sta::derive {nl keep directions} {
    set removed {}
    set kept {}
    foreach i [dict get $nl instances] {
        if {[dict get $i cell] in $keep} { lappend kept $i } else { lappend removed $i }
    }
    set drivers {}
    set loads {}
    dict for {p dir} [dict get $nl dir] {
        if {$dir eq "input"} { dict lappend drivers $p port } else { dict lappend loads $p port }
    }
    foreach i $kept {
        set cell [dict get $i cell]
        if {![dict exists $directions $cell]} { error "pils: no pin directions of $cell" }
        dict for {pin net} [dict get $i pins] {
            if {![dict exists $directions $cell $pin]} {
                error "pils: [dict get $nl file]:[dict get $i line]: $cell has no pin $pin"
            }
            if {[dict get $directions $cell $pin] eq "output"} { dict lappend drivers $net [dict get $i name] } else { dict lappend loads $net [dict get $i name] }
        }
        foreach pin [dict keys [dict get $directions $cell]] {
            if {![dict exists $i pins $pin]} { error "pils: [dict get $nl file]:[dict get $i line]: [dict get $i name] leaves pin $pin of $cell open" }
        }
    }
    foreach a [dict get $nl assigns] {
        dict lappend drivers [dict get $a lhs] assign
        foreach n [Identifiers [dict get $a rhs]] { dict lappend loads $n assign }
    }
    set cut [dict create in {} out {} dropped {} removed [lmap i $removed { dict get $i name }] instances $removed]
    set touched {}
    foreach i $removed {
        dict for {pin net} [dict get $i pins] { if {$net ni $touched} { lappend touched $net } }
    }
    set out $nl
    foreach net $touched {
        set driven [expr {[dict exists $drivers $net] && [llength [dict get $drivers $net]]}]
        set loaded [expr {[dict exists $loads $net] && [llength [dict get $loads $net]]}]
        if {$net in [dict get $nl ports]} {
            if {[dict get $nl dir $net] eq "output" && !$driven} {
                dict set out ports [lsearch -all -inline -not -exact [dict get $out ports] $net]
                dict unset out dir $net
                dict lappend cut dropped $net
            }
            continue
        }
        dict set out wires [lsearch -all -inline -not -exact [dict get $out wires] $net]
        if {!$driven && $loaded} {
            dict lappend out ports $net
            dict set out dir $net input
            dict lappend cut in $net
        } elseif {$driven} {
            dict lappend out ports $net
            dict set out dir $net output
            dict lappend cut out $net
        }
    }
    foreach i $kept {
        dict for {pin net} [dict get $i pins] {
            if {[dict get $directions [dict get $i cell] $pin] eq "input" &&
                !([dict exists $drivers $net] && [llength [dict get $drivers $net]]) && $net ni [dict get $cut in]} {
                error "pils: [dict get $nl file]:[dict get $i line]: pin $pin of [dict get $i name] is driven by nothing"
            }
        }
    }
    dict set out instances $kept
    return [list $out $cut]
}

# The netlist as Verilog; ports in the order given, inputs first.
proc pils::sta::verilog_text {nl {title {}}} {
    set t {}
    if {$title ne ""} { append t "// $title\n" }
    append t "module [dict get $nl module] ([join [dict get $nl ports] {, }]);\n"
    foreach kind {input output} {
        foreach p [dict get $nl ports] {
            if {[dict get $nl dir $p] eq $kind} { append t "  $kind $p;\n" }
        }
    }
    foreach w [dict get $nl wires] { append t "  wire $w;\n" }
    foreach a [dict get $nl assigns] { append t "  assign [dict get $a lhs] = [dict get $a rhs];\n" }
    foreach i [dict get $nl instances] {
        set conns [lmap {pin net} [dict get $i pins] { format ".%s(%s)" $pin $net }]
        append t "  [dict get $i cell] [dict get $i name] ([join $conns {, }]);\n"
    }
    append t "endmodule\n"
    return $t
}

# ==================================================================================================
# Written Liberty
# ==================================================================================================

# written CELLS CORNERS FLAVOURS OMIT -> list of {CORNER FLAVOUR {CELL PATH ...}}, one for each
# corner and flavour asked; a cell left out by OMIT is not in it, and a written file must exist.
proc pils::sta::written {cells corners flavours omit} {
    set triples [pils::models::triples $cells $corners $flavours]
    set names [lmap t $triples { join $t / }]
    foreach o $omit {
        if {$o ni $names} { error "pils: $o is listed as left out, and no such cell, corner and flavour is asked for" }
    }
    set groups {}
    foreach t $triples {
        lassign $t cell cn fl
        if {![dict exists $groups [list $cn $fl]]} { dict set groups [list $cn $fl] {} }
        if {[join $t /] in $omit} continue
        set path [pils::liberty::path $fl $cn $cell]
        if {![file exists $path]} { error "pils: no [pils::run::relative $path]: build the model first (make models)" }
        dict set groups [list $cn $fl] $cell $path
    }
    set out {}
    dict for {k libs} $groups { lappend out [list {*}$k $libs] }
    return $out
}

# lib_cell PATH CELL -> dict pins {PIN input|output} voltage_name {PG NAME} latch {data_in enable}
# function {PIN F} units {time capacitive_load}; the voltage_map of the header in voltage_map
proc pils::sta::lib_cell {path cell} {
    variable cellMemo
    if {[dict exists $cellMemo $path $cell]} { return [dict get $cellMemo $path $cell] }
    set g [pils::kit::cell_group $path $cell]
    if {$g eq ""} { error "pils: [pils::run::relative $path] has no cell $cell" }
    set h [pils::kit::header $path]
    set d [dict create pins {} voltage_name {} latch {} function {} voltage_map [dict get $h voltage_map] \
        units [dict create time [dict get $h units time] capacitive_load [dict get $h units capacitive_load]]]
    foreach p [pils::kit::find_all [lindex $g 3] group pg_pin] {
        set pg [string trim [lindex $p 2 0] "\""]
        dict set d voltage_name $pg [string trim [pils::kit::attr [lindex $p 3] voltage_name {}] "\""]
    }
    foreach p [pils::kit::find_all [lindex $g 3] group pin] {
        set pin [string trim [lindex $p 2 0] "\""]
        set dir [string trim [pils::kit::attr [lindex $p 3] direction {}] "\""]
        if {$dir ni {input output}} { error "pils: [pils::run::relative $path]: pin $pin of $cell has direction '$dir'" }
        dict set d pins $pin $dir
        set f [string trim [pils::kit::attr [lindex $p 3] function {}] "\""]
        if {$f ne ""} { dict set d function $pin $f }
    }
    set l [pils::kit::find_one [lindex $g 3] group latch]
    if {$l ne ""} {
        foreach k {data_in enable} {
            dict set d latch $k [string trim [pils::kit::attr [lindex $l 3] $k {}] "\""]
        }
    }
    dict set cellMemo $path $cell $d
    return $d
}

# OpenSTA 3.1 reads a pg_pin whose voltage_name has no voltage_map entry without a warning, so that
# is checked here before it reads the file. The SDC's numbers are in ns and pF.
proc pils::sta::lib_check {path cell} {
    set d [lib_cell $path $cell]
    set name [pils::run::relative $path]
    dict for {pg v} [dict get $d voltage_name] {
        if {$v eq ""} { error "pils: $name: pg_pin $pg of $cell has no voltage_name" }
        if {![dict exists $d voltage_map $v]} {
            error "pils: $name: pg_pin $pg of $cell names voltage $v, which has no voltage_map entry"
        }
    }
    if {abs([dict get $d units time] - 1e-9) > 1e-21 || abs([dict get $d units capacitive_load] - 1e-12) > 1e-24} {
        error "pils: $name: time_unit and capacitive_load_unit are not 1ns and 1 pf, the units of sta/two_domain.sdc"
    }
    return $d
}

# ==================================================================================================
# Constraints
# ==================================================================================================

# sdc_commands FILE -> list of {LINE TEXT}, one a complete command
proc pils::sta::sdc_commands {file} {
    set name [pils::run::relative $file]
    if {![file exists $file]} { error "pils: no constraints $name" }
    set out {}
    set command {}
    set number 0
    foreach row [split [string trimright [pils::run::read_file $file] \n] \n] {
        incr number
        if {$command eq ""} {
            if {[regexp {^\s*(#.*)?$} $row]} continue
            set at $number
        }
        append command $row \n
        if {![info complete $command]} continue
        lappend out [list $at [string trim $command]]
        set command {}
    }
    if {$command ne ""} { error "pils: $name:$at: the command that starts here is never closed" }
    return $out
}

# sdc_derive FILE REMOVED ?GONE? -> {TEXT DROPPED}: the commands that name no removed instance
# and no net in GONE, and {LINE TEXT} of those that do
proc pils::sta::sdc_derive {file removed {gone {}}} {
    set keep {}
    set dropped {}
    foreach c [sdc_commands $file] {
        set hit 0
        foreach inst $removed {
            if {[regexp "(^|\[^A-Za-z0-9_\])$inst/" [lindex $c 1]]} { set hit 1 }
        }
        foreach net $gone {
            if {[regexp "(^|\[^A-Za-z0-9_/\])${net}(\$|\[^A-Za-z0-9_/\])" [lindex $c 1]]} { set hit 1 }
        }
        if {$hit} { lappend dropped $c } else { lappend keep [lindex $c 1] }
    }
    return [list "[join $keep \n]\n" $dropped]
}

# constraints NETLIST0 NETLIST CUT -> {TEXT DROPPED}: sta/two_domain.sdc for the derived NETLIST
proc pils::sta::constraints {nl0 nl cut} {
    variable top
    set nets [concat [dict get $nl ports] [dict get $nl wires]]
    set gone [lmap n [concat [dict get $nl0 ports] [dict get $nl0 wires]] { if {$n in $nets} continue; set n }]
    return [sdc_derive [dir $top.sdc] [dict get $cut removed] $gone]
}

# sdc_values TEXT NETLIST WHERE -> dict transition {PORT ns} load {NET pF} clocks {PORT}: what
# path.sp takes from the constraints. Every command must be one this reader knows.
proc pils::sta::sdc_values {text nl where} {
    variable sdc [dict create transition {} load {} clocks {} period {} nl $nl]
    set i [interp create -safe]
    foreach cmd [$i eval info commands] { if {$cmd ni {if expr set list}} { $i hide $cmd } }
    foreach cmd {create_clock set_propagated_clock set_input_delay set_input_transition set_load set_false_path
                 get_ports get_nets get_pins all_inputs all_clocks} {
        $i alias $cmd pils::sta::Sdc $cmd
    }
    pils::run::eval_lines $i $text $where
    interp delete $i
    set nets [concat [dict get $nl ports] [dict get $nl wires]]
    dict for {net v} [dict get $sdc load] {
        if {$net ni $nets} { error "pils: $where: set_load names $net, which is no net of [dict get $nl module]" }
    }
    foreach p [dict get $nl ports] {
        if {[dict get $nl dir $p] eq "input" && ![dict exists $sdc transition $p]} {
            error "pils: $where: input $p has no set_input_transition"
        }
    }
    return [dict remove $sdc nl]
}

proc pils::sta::Sdc {cmd args} {
    variable sdc
    set nl [dict get $sdc nl]
    switch -- $cmd {
        get_ports {
            set names [join $args]
            foreach n $names { if {$n ni [dict get $nl ports]} { error "get_ports: no port $n" } }
            return [lmap n $names { list port $n }]
        }
        get_nets {
            set names [join $args]
            foreach n $names {
                if {$n ni [dict get $nl ports] && $n ni [dict get $nl wires]} { error "get_nets: no net $n" }
            }
            return [lmap n $names { list net $n }]
        }
        get_pins { return [lmap n [join $args] { list pin $n }] }
        all_inputs {
            return [lmap p [dict get $nl ports] { if {[dict get $nl dir $p] ne "input"} continue; list port $p }]
        }
        all_clocks { return [list [list clock all]] }
        create_clock {
            set objects [lindex $args end]
            set k [lsearch -exact $args -period]
            if {$k < 0 || ![string is double -strict [lindex $args $k+1]]} { error "create_clock: no -period" }
            foreach o $objects {
                if {[lindex $o 0] ne "port"} { error "create_clock: a clock here is a port" }
                dict lappend sdc clocks [lindex $o 1]
                dict set sdc period [lindex $o 1] [lindex $args $k+1]
            }
        }
        set_input_transition {
            lassign $args value objects
            if {[llength $args] != 2 || ![string is double -strict $value] || $value <= 0} {
                error "set_input_transition: only 'set_input_transition VALUE PORTS' is read here"
            }
            foreach o $objects {
                if {[lindex $o 0] ne "port"} { error "set_input_transition: [lindex $o 1] is no port" }
                dict set sdc transition [lindex $o 1] $value
            }
        }
        set_load {
            lassign $args value objects
            if {[llength $args] != 2 || ![string is double -strict $value] || $value < 0} {
                error "set_load: only 'set_load VALUE NETS' is read here"
            }
            foreach o $objects {
                if {[lindex $o 0] ni {port net}} { error "set_load: [lindex $o 1] is neither a port nor a net" }
                if {[dict exists $sdc load [lindex $o 1]]} { error "set_load: [lindex $o 1] is loaded twice" }
                dict set sdc load [lindex $o 1] $value
            }
        }
        default {}
    }
    return
}

# ==================================================================================================
# Timed paths
# ==================================================================================================

# plan SPEC NETLIST CUT CELLS CLOCKS -> {TIMED UNTIMED}. CELLS gives lib_cell of every kept cell.
# A path through a removed instance is not timed; each run of kept instances along it is timed as a
# path of its own, from and to the ports that the removal made. TIMED items: {name origin from to
# through initial events segments}; a segment {from through to}, split at a latch's data pin,
# which OpenSTA ends a path at and starts the next from.
proc pils::sta::plan {spec nl cut cells clocks} {
    set timed {}
    set untimed {}
    set seen {}
    set seenAt {}
    dict for {name p} [dict get $spec paths] {
        set removed [dict get $cut removed]
        set through [dict get $p through]
        foreach pin $through {
            set inst [lindex [split $pin /] 0]
            if {$inst in $removed} continue
            set i [instance $nl $inst]
            set pn [lindex [split $pin /] 1]
            if {![dict exists $i pins $pn]} { error "pils: [dict get $spec file]: path $name goes through $pin, which [dict get $nl file] does not connect" }
        }
        set hit [lsearch -all -inline -regexp $through "^([join $removed |])/"]
        if {![llength $removed] || ![llength $hit]} {
            set whole "[dict get $p from] to [dict get $p to]"
            if {$whole in $seen} { error "pils: [dict get $spec file]: two paths run from [dict get $p from] to [dict get $p to]" }
            lappend seen $whole
            lappend seenAt [llength $timed]
            lappend timed [Item $whole $name [dict get $p from] [dict get $p to] $through [dict get $p initial] [dict get $p events] $nl $cells $clocks]
            continue
        }
        lappend untimed [dict create name "[dict get $p from] to [dict get $p to]" origin $name through [lmap h $hit { lindex [split $h /] 0 }]]
        # runs of kept instances
        set runs {}
        set run {}
        foreach pin $through {
            if {[lindex [split $pin /] 0] in $removed} {
                lappend runs [list $run $pin]
                set run {}
            } else {
                lappend run $pin
            }
        }
        lappend runs [list $run {}]
        set k 0
        foreach r $runs {
            lassign $r pins next
            incr k
            if {![llength $pins]} continue
            if {$k == 1} {
                set from [dict get $p from]
                set initial [dict get $p initial]
                set events [dict get $p events]
            } else {
                set inst [lindex [split [lindex $pins 0] /] 0]
                set from [dict get [instance $nl $inst] pins [lindex [split [lindex $pins 0] /] 1]]
                if {$from ni [dict get $cut in]} { error "pils: path $name: $from was not cut to an input" }
                set initial [dict merge [dict get $p initial] [dict create $from 0]]
                set events [list [list $from 1 timed] [list $from 0 timed]]
            }
            if {$next eq ""} {
                set to [dict get $p to]
            } else {
                lassign [split $next /] inst pn
                set to [dict get [instance [dict create file [dict get $nl file] instances [dict get $cut instances]] $inst] pins $pn]
                if {$to ni [dict get $cut out]} { error "pils: path $name: $to was not cut to an output" }
            }
            set partName "$from to $to"
            set k2 [lsearch -exact $seen $partName]
            if {$k2 >= 0} {
                # one part of two paths
                set item [lindex $timed [lindex $seenAt $k2]]
                dict lappend item origins $name
                lset timed [lindex $seenAt $k2] $item
                continue
            }
            lappend seen $partName
            lappend seenAt [llength $timed]
            # ports the removal took away hold no level
            set kept {}
            dict for {port v} $initial { if {$port in [dict get $nl ports]} { dict set kept $port $v } }
            set events [lmap e $events { if {[lindex $e 0] ni [dict get $nl ports]} continue; set e }]
            lappend timed [Item $partName $name $from $to $pins $kept $events $nl $cells $clocks]
        }
    }
    return [list $timed $untimed]
}

proc pils::sta::Item {name origin from to through initial events nl cells clocks} {
    # an input that a removal made starts low unless the path moves it
    foreach p [dict get $nl ports] {
        if {[dict get $nl dir $p] eq "input" && ![dict exists $initial $p]} { dict set initial $p 0 }
    }
    set segments {}
    set segFrom $from
    set segThrough {}
    set k 0
    foreach pin $through {
        lassign [split $pin /] inst pn
        set i [instance $nl $inst]
        set latch [dict get $cells [dict get $i cell] latch]
        if {[dict size $latch] && $pn eq [dict get $latch enable]} {
            if {$k != 0 || $from ni $clocks} { error "pils: path $name reaches the enable $pin other than from its clock" }
            set segFrom $pin
        } elseif {[dict size $latch] && $pn eq [dict get $latch data_in] && $k > 0} {
            lappend segments [dict create from $segFrom through $segThrough to $pin]
            set segFrom $pin
            set segThrough {}
        } else {
            if {$k == 0 && $from in $clocks} { error "pils: path $name starts at clock $from and reaches $pin, no latch enable" }
            lappend segThrough $pin
        }
        incr k
    }
    lappend segments [dict create from $segFrom through $segThrough to $to]
    return [dict create name $name id [string map {{ } _} $name] origin $origin origins [list $origin] from $from to $to \
        through $through initial $initial events $events segments $segments]
}

# The report_checks of every segment, both edges at each end: {NAME ARGUMENTS}
proc pils::sta::queries {timed} {
    set out {}
    foreach t $timed {
        set s 0
        foreach seg [dict get $t segments] {
            foreach fe {rise fall} {
                foreach te {rise fall} {
                    set a [list -${fe}_from [dict get $seg from]]
                    foreach p [dict get $seg through] { lappend a -through $p }
                    lappend a -${te}_to [dict get $seg to]
                    lappend out [list [QueryName [dict get $t name] $s $fe $te] $a]
                }
            }
            incr s
        }
    }
    return $out
}

proc pils::sta::QueryName {name segment fe te} { return "[string map {{ } _} $name]/$segment/$fe/$te" }

# ==================================================================================================
# OpenSTA
# ==================================================================================================

# run_sta DIR MODE LIBS NETLIST SDC SDF QUERIES -> log path. MODE time writes SDF, readback reads it.
proc pils::sta::run_sta {dir mode libs netlist sdc sdf queries} {
    variable top
    if {[auto_execok sta] eq ""} { error "pils: sta (OpenSTA) is not on PATH" }
    set script [list "set pils_libs [list $libs]" "set pils_netlist [list $netlist]" "set pils_top $top" \
        "set pils_sdc [list $sdc]" "set pils_sdf [list $sdf]" "set pils_mode $mode" "set pils_reports [list $queries]" \
        "source [list [dir time.tcl]]"]
    set run [file join $dir $mode.tcl]
    pils::run::write_file $run "[join $script \n]\n"
    set log [file join $dir $mode.log]
    set code [catch {exec env -C $dir sta -no_init -no_splash -exit $run 2>@1} text]
    pils::run::write_file $log "$text\n"
    if {$code} {
        set n 0
        foreach line [split $text \n] {
            incr n
            if {[regexp {^\s*(Warning|Error)\y} $line]} { error "pils: [pils::run::relative $log]:$n: OpenSTA: [string trim $line]" }
        }
        error "pils: sta failed on [pils::run::relative $run]; see [pils::run::relative $log]"
    }
    return $log
}

# sta_log LOG QUERIES MODE -> dict QUERY {found 0} or {found 1 report}. Any warning or error,
# a report that does not parse, or a missing end fails with the log's line.
proc pils::sta::sta_log {log queries mode} {
    set name [pils::run::relative $log]
    if {![file exists $log]} { error "pils: no OpenSTA log $name" }
    set lines [split [pils::run::read_file $log] \n]
    set n 0
    foreach line $lines {
        incr n
        if {[regexp {^\s*(Warning|Error)\y} $line]} { error "pils: $name:$n: OpenSTA: [string trim $line]" }
    }
    set out {}
    set cur {}
    set body {}
    set done 0
    set sdf 0
    set n 0
    foreach line $lines {
        incr n
        if {[regexp {^pils_report = (\S+)$} $line -> q]} {
            if {$cur ne ""} { dict set out $cur [Report $name $body $at] }
            if {$done} { Fail $name $n "a report follows the end of the reports" }
            set cur $q
            set at $n
            set body {}
            continue
        }
        if {[regexp {^pils_reports_done = (\d+)$} $line -> count]} {
            if {$cur ne ""} { dict set out $cur [Report $name $body $at] }
            set cur {}
            set done 1
            if {$count != [llength $queries]} { Fail $name $n "the script ran $count reports for [llength $queries] asked" }
            continue
        }
        if {[regexp {^pils_sdf_written = } $line]} { set sdf 1; continue }
        if {$cur ne ""} { lappend body [list $n $line] }
    }
    if {!$done} { Fail $name $n "the log ends before the reports do" }
    if {$mode eq "time" && !$sdf} { Fail $name $n "the log ends before the SDF is written" }
    foreach q $queries {
        if {![dict exists $out [lindex $q 0]]} { Fail $name $n "no report [lindex $q 0]" }
    }
    return $out
}

proc pils::sta::Fail {file line msg} { error "pils: $file:$line: $msg" }

# Report FILE {{LINE TEXT} ...} START -> {found 0} or {found 1 given line pins {{line pin cell edge delay
# time slew cap} ...}}; START is the line of the report's name
proc pils::sta::Report {file body start} {
    set text [string trim [join [lmap b $body { lindex $b 1 }] \n]]
    if {$text eq "No paths found."} { return [dict create found 0] }
    set r [dict create found 1 given 0 pins {}]
    set arrival {}
    set last [expr {[llength $body] ? [lindex $body end 0] : $start}]
    foreach b $body {
        lassign $b n line
        if {$arrival ne ""} break
        if {[regexp {^(Startpoint|Endpoint): \S+} $line]} continue
        if {[regexp {^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+time given to startpoint\s*$} $line -> d t]} {
            dict set r given $t
            continue
        }
        if {[regexp {^\s*(-?\d+\.\d+)\s+data arrival time\s*$} $line -> t]} { set arrival [list $n $t]; continue }
        if {[regexp {^\s*((?:-?\d+\.\d+\s+){2,4})([\^v])\s+(\S+)\s+\(([^()\s]+)\)\s*$} $line -> numbers edge pin cell]} {
            set v [regexp -all -inline {\S+} $numbers]
            set slew {}
            set cap {}
            switch [llength $v] {
                4 { lassign $v cap slew delay time }
                3 { lassign $v slew delay time }
                2 { lassign $v delay time }
            }
            dict lappend r pins [dict create line $n pin $pin cell $cell edge [expr {$edge eq "^" ? "rise" : "fall"}] \
                delay $delay time $time slew $slew cap $cap]
            continue
        }
        if {[regexp {^\s*-*\s*$} $line] || [regexp {^\s*Cap\s+Slew\s+Delay\s+Time\s+Description\s*$} $line] ||
            [regexp {^Path (Group|Type): \S+$} $line] ||
            [regexp {^\s*(-?\d+\.\d+\s+){1,2}[\^v]?\s*(clock \S+ \((rise|fall) edge\)|clock network delay \((propagated|ideal)\)|clock source latency|input external delay)\s*$} $line]} {
            continue
        }
        Fail $file $n "'[string trim $line]' cannot be read"
    }
    if {$arrival eq ""} { Fail $file $last "the report ends without a data arrival time" }
    if {[llength [dict get $r pins]] < 2} { Fail $file [lindex $arrival 0] "the path has fewer than two pins" }
    if {abs([dict get [lindex [dict get $r pins] end] time] - [lindex $arrival 1]) > 1e-6} {
        Fail $file [lindex $arrival 0] "the data arrival time is not the last pin's time"
    }
    dict set r line [lindex $arrival 0]
    return $r
}

# chains ITEM REPORTS FILE -> the item's OpenSTA paths, both edges at each end: {from_edge to_edge
# delay arcs segments}; an arc {inst from to edge delay slew cap cell line}
proc pils::sta::chains {item reports file} {
    set out {}
    foreach fe {rise fall} {
        set partial [list [dict create from_edge $fe edge $fe delay 0.0 arcs {} lines {}]]
        set s 0
        foreach seg [dict get $item segments] {
            set next {}
            foreach c $partial {
                foreach te {rise fall} {
                    set q [QueryName [dict get $item name] $s [dict get $c edge] $te]
                    if {![dict exists $reports $q]} { error "pils: $file: no report $q" }
                    set r [dict get $reports $q]
                    if {![dict get $r found]} continue
                    lassign [Segment $r $seg $file] delay arcs
                    set nc $c
                    dict set nc edge $te
                    dict set nc delay [expr {[dict get $c delay] + $delay}]
                    dict set nc arcs [concat [dict get $c arcs] $arcs]
                    dict lappend nc lines [dict get $r line]
                    lappend next $nc
                }
            }
            set partial $next
            incr s
        }
        foreach c $partial {
            lappend out [dict create from_edge $fe to_edge [dict get $c edge] delay [dict get $c delay] \
                arcs [dict get $c arcs] lines [dict get $c lines]]
        }
    }
    return $out
}

# Segment REPORT SEGMENT FILE -> {DELAY ARCS}: the delay from the segment's first pin to its last,
# once the report is checked to run from, through and to the segment's own pins
proc pils::sta::Segment {r seg file} {
    set pins [dict get $r pins]
    set first [lindex $pins 0]
    set lastPin [lindex $pins end]
    if {[dict get $first pin] ne [dict get $seg from]} {
        Fail $file [dict get $first line] "the path starts at [dict get $first pin], not [dict get $seg from]"
    }
    if {[dict get $lastPin pin] ne [dict get $seg to]} {
        Fail $file [dict get $lastPin line] "the path ends at [dict get $lastPin pin], not [dict get $seg to]"
    }
    set names [lmap p $pins { dict get $p pin }]
    set at 0
    foreach t [dict get $seg through] {
        set k [lsearch -exact -start $at $names $t]
        if {$k < 0} { Fail $file [dict get $lastPin line] "the path does not pass $t" }
        set at $k
    }
    set delay [expr {[dict get $lastPin time] - [dict get $first time]}]
    set sum 0.0
    foreach p [lrange $pins 1 end] { set sum [expr {$sum + [dict get $p delay]}] }
    if {abs($sum - $delay) > 1e-6 * [llength $pins]} {
        Fail $file [dict get $lastPin line] "the pins' delays add to $sum, and their times span $delay"
    }
    set arcs {}
    foreach a [lrange $pins 0 end-1] b [lrange $pins 1 end] {
        lassign [split [dict get $a pin] /] ia pa
        lassign [split [dict get $b pin] /] ib pb
        if {$pb eq "" || $ia ne $ib} continue
        lappend arcs [dict create inst $ia from $pa to $pb edge [dict get $b edge] delay [dict get $b delay] \
            slew [dict get $a slew] cap [dict get $b cap] cell [dict get $b cell] line [dict get $b line]]
    }
    return [list $delay $arcs]
}

# ==================================================================================================
# SDF
# ==================================================================================================

# sdf FILE -> dict INST {FROM {TO {rise R fall F line N}}}, the max of each triple
proc pils::sta::sdf {file} {
    set name [pils::run::relative $file]
    if {![file exists $file]} { error "pils: no SDF $name" }
    set out {}
    set inst {}
    set n 0
    set closed 0
    foreach line [split [pils::run::read_file $file] \n] {
        incr n
        if {[regexp {^\s*\(INSTANCE\s*([^\s)]*)\s*\)} $line -> inst]} continue
        if {[regexp {^\s*\(IOPATH\s} $line]} {
            if {![regexp {^\s*\(IOPATH\s+(\((?:posedge|negedge)\s+[A-Za-z_]\w*\)|[A-Za-z_]\w*)\s+([A-Za-z_]\w*)\s+\(([^()]*)\)\s*\(([^()]*)\)\s*\)\s*$} $line -> from to rise fall]} {
                Fail $name $n "'[string trim $line]' is not an IOPATH this reader knows"
            }
            if {$inst eq ""} { Fail $name $n "an IOPATH outside an instance" }
            regexp {([A-Za-z_]\w*)\)?$} $from -> from
            set v {}
            foreach {edge triple} [list rise $rise fall $fall] {
                set parts [split $triple :]
                set max [lindex $parts end]
                if {![string is double -strict $max]} { Fail $name $n "the $edge value '$triple' is not a number" }
                dict set v $edge $max
            }
            dict set v line $n
            if {[dict exists $out $inst $from $to]} { Fail $name $n "a second IOPATH $from $to of $inst" }
            dict set out $inst $from $to $v
        }
        if {[regexp {^\)\s*$} $line]} { set closed 1 }
    }
    if {!$closed} { Fail $name $n "the file ends before the DELAYFILE closes" }
    return $out
}

# sdf_check CHAINS SDF FILE SDFNAME -> {ARCS WORST}: every cell arc of every chain equal as printed (1e-6)
# to its IOPATH value for the same output edge
proc pils::sta::sdf_check {chains sdf file sdfName} {
    set n 0
    set worst 0.0
    foreach c $chains {
        foreach a [dict get $c arcs] {
            set i [dict get $a inst]
            if {![dict exists $sdf $i [dict get $a from] [dict get $a to]]} {
                Fail $file [dict get $a line] "$sdfName has no IOPATH [dict get $a from] [dict get $a to] of $i"
            }
            set v [dict get $sdf $i [dict get $a from] [dict get $a to]]
            set d [expr {abs([dict get $v [dict get $a edge]] - [dict get $a delay])}]
            if {$d > 1.0001e-6} {
                Fail $sdfName [dict get $v line] "IOPATH [dict get $a from] [dict get $a to] of $i gives [dict get $v [dict get $a edge]] for its [dict get $a edge] edge, and report_checks printed [dict get $a delay] ([file tail $file] line [dict get $a line])"
            }
            if {$d > $worst} { set worst $d }
            incr n
        }
    }
    return [list $n $worst]
}

# ==================================================================================================
# path.sp
# ==================================================================================================

proc pils::sta::cell {name flavour} {
    variable cellMemo
    if {![dict exists $cellMemo spice $name $flavour]} { dict set cellMemo spice $name $flavour [pils::cell::load $name $flavour] }
    return [dict get $cellMemo spice $name $flavour]
}

proc pils::sta::node {net} { return "n_[string tolower $net]" }

# swing NETLIST CORNER FLAVOUR NET DIR -> {LOW HIGH RAIL}: the rail of the pins NET drives (DIR
# input) or of the pin that drives it (DIR output)
proc pils::sta::swing {nl corner flavour net dir} {
    set found {}
    foreach i [dict get $nl instances] {
        set c [cell [dict get $i cell] $flavour]
        dict for {pin n} [dict get $i pins] {
            if {$n ne $net || [dict get $c pins $pin direction] ne ($dir eq "input" ? "input" : "output")} continue
            lassign [pils::cell::swing $c $corner $pin] lo hi
            lappend found [list $lo $hi [dict get $c pins $pin related_power_pin] "[dict get $i name]/$pin"]
        }
    }
    if {![llength $found]} { error "pils: net $net of [dict get $nl module] reaches no pin that gives its swing" }
    lassign [lindex $found 0] lo hi rail
    foreach f $found {
        if {abs([lindex $f 0] - $lo) > 1e-9 || abs([lindex $f 1] - $hi) > 1e-9} {
            error "pils: net $net swings [lindex $f 0] to [lindex $f 1] V at [lindex $f 3] and $lo to $hi V at [lindex [lindex $found 0] 3]"
        }
    }
    return [list $lo $hi $rail]
}

# deck NETLIST SDC CORNER FLAVOUR TIMED ?RESULTS? -> {DECK NETLIST_TEXT}. SDC is sdc_values.
proc pils::sta::deck {nl sdc corner flavour timed {results results.txt}} {
    set h [dict get $corner header]
    set th [dict get $h thresholds]
    set u [dict get $h units]
    set nets [concat [dict get $nl ports] [dict get $nl wires]]
    set lower {}
    foreach n $nets {
        if {[dict exists $lower [string tolower $n]]} { error "pils: nets $n and [dict get $lower [string tolower $n]] are one node in SPICE" }
        dict set lower [string tolower $n] $n
    }
    # rails and instances
    set rails {}
    set instances {}
    set texts {}
    foreach i [dict get $nl instances] {
        set c [cell [dict get $i cell] $flavour]
        set r [pils::cell::rails $c $corner]
        dict for {port v} $r {
            if {[dict exists $rails $port] && abs([dict get $rails $port] - $v) > 1e-12} { error "pils: rail $port has two voltages" }
            dict set rails $port $v
        }
        set nodes {}
        foreach port [dict get $c netlist ports] {
            if {[dict exists $i pins $port]} {
                lappend nodes [node [dict get $i pins $port]]
            } elseif {[dict exists $r $port]} {
                lappend nodes [pils::deck::node $port]
            } else {
                error "pils: [dict get $i name]: port $port of [dict get $i cell] is neither connected nor a rail"
            }
        }
        lappend instances "x[dict get $i name] $nodes [dict get $i cell]"
        if {![dict exists $texts [dict get $i cell]]} { dict set texts [dict get $i cell] [dict get $c netlist text] }
    }
    set railLines {}
    foreach port [lsort [dict keys $rails]] {
        lappend railLines "[pils::deck::source $port] [pils::deck::node $port] 0 [pils::deck::num [dict get $rails $port]]"
    }
    # inputs and loads
    set inputs {}
    set saves {}
    set swings {}
    set ramps {}
    set ramp_per_slew [expr {[dict get $h slew_derate_from_library] /
        ([dict get $th slew_upper_threshold_pct_rise] - [dict get $th slew_lower_threshold_pct_rise])}]
    foreach p [dict get $nl ports] {
        if {[dict get $nl dir $p] ne "input"} continue
        lappend inputs "v_in_[string tolower $p] [node $p] 0 pwl(0 0 1 0)"
        lappend saves "v([node $p])"
        set loaded 0
        foreach i [dict get $nl instances] { if {$p in [dict values [dict get $i pins]]} { set loaded 1 } }
        if {$loaded} { dict set swings $p [swing $nl $corner $flavour $p input] }
        dict set ramps $p [expr {[dict get $sdc transition $p] * [dict get $u time] * $ramp_per_slew}]
    }
    set loads {}
    dict for {net c} [dict get $sdc load] {
        lappend loads "c_[string tolower $net] [node $net] 0 [pils::deck::num [expr {$c * [dict get $u capacitive_load]}]]"
    }
    set settle [pils::corner::limit settle_share]
    set ramp [tcl::mathfunc::max {*}[dict values $ramps]]
    set slot [expr {$ramp + 1.5 * [dict get $corner delay_limit] * [llength [dict get $nl instances]]}]
    set t0 1e-11
    # cases
    set cases {}
    foreach t $timed {
        set from [dict get $t from]
        set to [dict get $t to]
        lappend saves "v([node $to])"
        lassign [dict get $swings $from] ilo ihi irail
        lassign [swing $nl $corner $flavour $to output] olo ohi orail
        set levels [dict get $t initial]
        dict for {p -} $swings {
            if {![dict exists $levels $p]} { error "pils: path [dict get $t name] gives input $p no level" }
        }
        set pwl {}
        dict for {p v} $levels {
            if {![dict exists $swings $p]} continue
            lassign [dict get $swings $p] lo hi
            dict set pwl $p [list 0 [expr {$v ? $hi : $lo}]]
        }
        set measures {}
        set k 0
        foreach e [dict get $t events] {
            lassign $e p v flag
            if {![dict exists $swings $p]} { error "pils: path [dict get $t name] moves $p, which drives no pin" }
            set ts [expr {$t0 + $k * $slot}]
            lassign [dict get $swings $p] lo hi
            set old [lindex [dict get $pwl $p] end]
            set new [expr {$v ? $hi : $lo}]
            dict lappend pwl $p $ts $old [expr {$ts + [dict get $ramps $p]}] $new
            if {$flag eq "timed"} {
                set fe [expr {$v ? "rise" : "fall"}]
                append measures [pils::deck::fill path_event.sp [dict create K $k TONODE [node $to] FROMNODE [node $from] \
                    T_START [pils::deck::num $ts] T_END [pils::deck::num [expr {$ts + $slot}]] \
                    OUT_10 [pils::deck::level $olo $ohi $settle] OUT_90 [pils::deck::level $olo $ohi [expr {1 - $settle}]] \
                    FROM_EDGE $fe TH_IN [pils::deck::level $ilo $ihi [dict get $th input_threshold_pct_$fe]] \
                    TH_OUT_RISE [pils::deck::level $olo $ohi [dict get $th output_threshold_pct_rise]] \
                    TH_OUT_FALL [pils::deck::level $olo $ohi [dict get $th output_threshold_pct_fall]] RESULTS $results]]
            }
            incr k
        }
        # the last slot's end read inside the analysis
        set stop [expr {$t0 + $k * $slot + $slot / 1000}]
        set alters {}
        dict for {p points} $pwl {
            lappend alters "alter @v_in_[string tolower $p]\[pwl\] = \[ [join [lmap x $points { pils::deck::num $x }]] [pils::deck::num [expr {$stop * 2}]] [pils::deck::num [lindex $points end]] \]"
        }
        append cases [pils::deck::fill path_case.sp [dict create NAME [dict get $t id] FROM $from TO $to \
            THROUGH [join [dict get $t through]] IN_LOW [pils::deck::num $ilo] IN_HIGH [pils::deck::num $ihi] IN_RAIL $irail \
            OUT_LOW [pils::deck::num $olo] OUT_HIGH [pils::deck::num $ohi] OUT_RAIL $orail \
            TH_IN_RISE [pils::deck::level $ilo $ihi [dict get $th input_threshold_pct_rise]] \
            TH_IN_FALL [pils::deck::level $ilo $ihi [dict get $th input_threshold_pct_fall]] \
            PCT_IN_RISE [pils::deck::pct $th input_threshold_pct_rise] PCT_IN_FALL [pils::deck::pct $th input_threshold_pct_fall] \
            TH_OUT_RISE [pils::deck::level $olo $ohi [dict get $th output_threshold_pct_rise]] \
            TH_OUT_FALL [pils::deck::level $olo $ohi [dict get $th output_threshold_pct_fall]] \
            PCT_OUT_RISE [pils::deck::pct $th output_threshold_pct_rise] PCT_OUT_FALL [pils::deck::pct $th output_threshold_pct_fall] \
            PCT_SETTLE [format %g [expr {100 * $settle}]] \
            OUT_10 [pils::deck::level $olo $ohi $settle] OUT_90 [pils::deck::level $olo $ohi [expr {1 - $settle}]] \
            SLOT [pils::deck::num $slot] ALTERS [join $alters \n] \
            TSTEP [pils::deck::num [expr {$slot / 800}]] TSTOP [pils::deck::num $stop] \
            MEASURES $measures RESULTS $results]]
    }
    set text [pils::deck::fill path.sp [dict create DESIGN [dict get $nl module] CORNER [dict get $corner name] FLAVOUR $flavour \
        MODELS [pils::corner::model_lib] PROCESS [dict get $corner process] NETLIST netlist.spice \
        TEMPERATURE [dict get $corner temperature] RAILS [join $railLines \n] INSTANCES [join $instances \n] \
        INPUTS [join $inputs \n] LOADS [join $loads \n] SAVES [join [lsort -unique $saves]] RESULTS $results CASES $cases]]
    return [list $text [join [dict values $texts] \n]]
}

# read_path TEXT WHERE ?LOG? -> dict bench path paths {NAME {events {{event from_edge start final
# switched ?delay? line} ...}}}; one transient a path
proc pils::sta::read_path {text where {log {}}} {
    set paths {}
    set cur {}
    set ev {}
    set last 1
    foreach l [pils::measure::lines $text $where path] {
        lassign $l n name value
        set last $n
        set line "$name = $value"
        switch -- $name {
            path {
                if {$ev ne ""} { dict lappend paths $cur [CloseEvent $where $ev] }
                set ev {}
                if {[dict exists $paths $value]} { pils::measure::Fail $where "line $n '$line': path $value is given twice" }
                set cur $value
                dict set paths $cur {}
            }
            event {
                if {$cur eq ""} { pils::measure::Fail $where "line $n '$line' comes before any path" }
                if {![string is integer -strict $value] || $value < 0} { pils::measure::Fail $where "line $n '$line': an event is a count" }
                if {$ev ne ""} { dict lappend paths $cur [CloseEvent $where $ev] }
                set ev [dict create event $value line $n]
            }
            from_edge {
                if {$ev eq "" || [dict exists $ev from_edge] || $value ni {rise fall}} { pils::measure::Fail $where "line $n '$line' is out of place" }
                dict set ev from_edge $value
            }
            start - final {
                if {$ev eq "" || [dict exists $ev $name]} { pils::measure::Fail $where "line $n '$line' is out of place" }
                dict set ev $name [pils::measure::Number $where $line $value]
            }
            switched {
                if {$ev eq "" || [dict exists $ev switched] || $value ni {0 1}} { pils::measure::Fail $where "line $n '$line' is out of place" }
                dict set ev switched $value
            }
            delay {
                if {$ev eq "" || [dict exists $ev delay]} { pils::measure::Fail $where "line $n '$line' is out of place" }
                if {![dict exists $ev switched] || [dict get $ev switched] != 1} {
                    pils::measure::Fail $where "line $n '$line' gives a delay for an output that did not switch"
                }
                set v [pils::measure::Number $where $line $value]
                if {$v <= 0} { pils::measure::Fail $where "line $n '$line': a path delay must be positive" }
                dict set ev delay $v
            }
            default { pils::measure::Fail $where "line $n '$line' is not a line this bench prints" }
        }
    }
    if {$ev ne ""} { dict lappend paths $cur [CloseEvent $where $ev] }
    dict for {p events} $paths {
        if {![llength $events]} { pils::measure::Fail $where "line $last: path $p ends with no event" }
    }
    if {$log ne ""} { pils::measure::expect_transients $log [dict size $paths] paths $where }
    return [dict create bench path paths [dict map {p events} $paths { dict create events $events }]]
}

proc pils::sta::CloseEvent {where ev} {
    foreach k {from_edge start final switched} {
        if {![dict exists $ev $k]} { pils::measure::Fail $where "line [dict get $ev line]: event [dict get $ev event] lacks $k" }
    }
    if {[dict get $ev switched] == 1 && ![dict exists $ev delay]} {
        pils::measure::Fail $where "line [dict get $ev line]: event [dict get $ev event] switched and lacks its delay"
    }
    return $ev
}

pils::run::bench path pils::sta::read_path [list obj [dict create paths \
    [list map [list obj [dict create events [list list [list obj [dict create event n from_edge s start n final n switched n delay n line n]]]]]]]]

# ==================================================================================================
# The gate
# ==================================================================================================

# compare TIMED CHAINS RESULT CORNER WHERE -> rows {path from_edge to_edge sta ngspice error}, in
# the library time unit. Every timed event must switch and meet an OpenSTA path of the same edges,
# and every OpenSTA path must meet one.
proc pils::sta::compare {timed chains result corner where} {
    set unit [dict get $corner header units time]
    foreach t $timed {
        if {![dict exists $result paths [dict get $t id]]} { error "pils: $where has no result for path [dict get $t id]" }
    }
    set rows {}
    foreach t $timed {
        set name [dict get $t name]
        if {![dict exists $result paths [dict get $t id]]} { error "pils: $where has no result for path [dict get $t id]" }
        set events [dict get $result paths [dict get $t id] events]
        set want 0
        foreach e [dict get $t events] { if {[lindex $e 2] eq "timed"} { incr want } }
        if {[llength $events] != $want} { error "pils: $where: path $name has [llength $events] timed events, and the plan has $want" }
        set used {}
        foreach e $events {
            if {![dict get $e switched]} {
                error "pils: $where line [dict get $e line]: path $name, event [dict get $e event] ([dict get $t from] [dict get $e from_edge]): [dict get $t to] did not switch"
            }
            set te [expr {[dict get $e start] < [dict get $e final] ? "rise" : "fall"}]
            set match {}
            foreach c [dict get $chains $name] {
                if {[dict get $c from_edge] eq [dict get $e from_edge] && [dict get $c to_edge] eq $te} { set match $c }
            }
            if {$match eq ""} {
                error "pils: $where line [dict get $e line]: path.sp sees [dict get $t from] [dict get $e from_edge] move [dict get $t to] $te, and OpenSTA times no such path"
            }
            lappend used "[dict get $e from_edge]/$te"
            set ng [expr {[dict get $e delay] / $unit}]
            set sta [dict get $match delay]
            lappend rows [dict create path $name origin [dict get $t origin] from_edge [dict get $e from_edge] to_edge $te \
                sta $sta ngspice $ng error [expr {($sta - $ng) / $ng}] line [dict get $e line]]
        }
        foreach c [dict get $chains $name] {
            if {"[dict get $c from_edge]/[dict get $c to_edge]" ni $used} {
                error "pils: $where: OpenSTA times [dict get $t from] [dict get $c from_edge] to [dict get $t to] [dict get $c to_edge] on path $name, and path.sp never sees it"
            }
        }
    }
    return $rows
}

# gate ROWS SHARE -> {WORST MISSES}: the row of greatest |error|, and every row past SHARE
proc pils::sta::gate {rows share} {
    if {![llength $rows]} { error "pils: the gate has no path to judge" }
    set worst {}
    set misses {}
    foreach r $rows {
        set e [expr {abs([dict get $r error])}]
        if {$worst eq "" || $e > abs([dict get $worst error])} { set worst $r }
        if {$e > $share} { lappend misses $r }
    }
    return [list $worst $misses]
}

# ==================================================================================================
# One corner and flavour
# ==================================================================================================

proc pils::sta::work_dir {args} { return [pils::run::build_dir sta {*}$args] }

# time_corner CORNER FLAVOUR LIBS SPEC ?OMITTED? -> dict of what OpenSTA gave: netlist cut untimed
# timed chains sdf readback files. LIBS {CELL PATH} are the written cells; OMITTED names the cells
# that are left out on purpose, the others of the netlist being not written.
proc pils::sta::time_corner {cn fl libs spec {omitted {}}} {
    variable top
    set dir [work_dir $fl $cn]
    file delete -force $dir
    file mkdir $dir
    set nl0 [verilog [dir $top.v]]
    set cells {}
    set directions {}
    dict for {cell path} $libs {
        dict set cells $cell [lib_check $path $cell]
        dict set directions $cell [dict get $cells $cell pins]
    }
    lassign [derive $nl0 [dict keys $libs] $directions] nl cut
    set reasons {}
    foreach i [dict get $nl0 instances] {
        if {[dict get $i name] ni [dict get $cut removed]} continue
        dict set reasons [dict get $i name] [expr {[dict get $i cell] in $omitted ? "left out of the written library" : "not written"}]
    }
    set netlist [file join $dir $top.v]
    pils::run::write_file $netlist [verilog_text $nl "derived by pils from sta/$top.v for $cn ($fl)"]
    lassign [constraints $nl0 $nl $cut] sdcText dropped
    set sdc [file join $dir $top.sdc]
    pils::run::write_file $sdc $sdcText
    set sdcv [sdc_values $sdcText $nl [pils::run::relative $sdc]]
    lassign [plan $spec $nl $cut $cells [dict get $sdcv clocks]] timed untimed
    set qs [queries $timed]
    set sdf [file join $dir $top.sdf]
    set libPaths [dict values $libs]

    set log [run_sta $dir time $libPaths $netlist $sdc $sdf $qs]
    set reports [sta_log $log $qs time]
    set chains {}
    foreach t $timed { dict set chains [dict get $t name] [chains $t $reports [pils::run::relative $log]] }
    set delays [sdf $sdf]
    set all [concat {*}[dict values $chains]]
    lassign [sdf_check $all $delays [pils::run::relative $log] [pils::run::relative $sdf]] arcs worst

    # a fresh session with the SDF annotated gives the same paths
    set back [run_sta $dir readback $libPaths $netlist $sdc $sdf $qs]
    set reports2 [sta_log $back $qs readback]
    set backWorst 0.0
    foreach t $timed {
        set name [dict get $t name]
        set again [chains $t $reports2 [pils::run::relative $back]]
        sdf_check $again $delays [pils::run::relative $back] [pils::run::relative $sdf]
        foreach c [dict get $chains $name] {
            set m {}
            foreach a $again {
                if {[dict get $a from_edge] eq [dict get $c from_edge] && [dict get $a to_edge] eq [dict get $c to_edge]} { set m $a }
            }
            if {$m eq ""} { error "pils: [pils::run::relative $back]: with the SDF read back, OpenSTA has no path $name [dict get $c from_edge] to [dict get $c to_edge]" }
            set d [expr {abs([dict get $m delay] - [dict get $c delay])}]
            if {$d > 1e-6 * (1 + [llength [dict get $c arcs]])} {
                error "pils: [pils::run::relative $back]: with the SDF read back, path $name [dict get $c from_edge] to [dict get $c to_edge] is [dict get $m delay] ns, [dict get $c delay] ns before"
            }
            if {$d > $backWorst} { set backWorst $d }
        }
        if {[llength $again] != [llength [dict get $chains $name]]} {
            error "pils: [pils::run::relative $back]: with the SDF read back, path $name has [llength $again] edges, [llength [dict get $chains $name]] before"
        }
    }
    return [dict create corner $cn flavour $fl libs $libs netlist $nl cut $cut reasons $reasons dropped $dropped \
        sdc $sdcv timed $timed untimed $untimed chains $chains sdf_arcs $arcs sdf_worst $worst readback_worst $backWorst \
        files [dict create log $log readback $back sdf $sdf netlist $netlist constraints $sdc]]
}

# path_job TIMING -> job of path.sp for the corner and flavour that time_corner timed
proc pils::sta::path_job {t} {
    set corner [pils::corner::get [dict get $t corner]]
    lassign [deck [dict get $t netlist] [dict get $t sdc] $corner [dict get $t flavour] [dict get $t timed]] text netlist
    return [dict create name "path/[dict get $t flavour]/[dict get $t corner]/two_domain" bench path deck $text \
        netlist $netlist process [dict get $corner process]]
}

# ==================================================================================================
# Yosys
# ==================================================================================================

# merge LIBS NAME -> text of one library holding every cell of LIBS {CELL PATH}, each file a pils
# Liberty of the same corner. Table templates take the cell's name, since two files may give one
# template name different indexes.
proc pils::sta::merge {libs name} {
    set header {}
    set shared {}
    set maps {}
    set templates {}
    set bodies {}
    dict for {cell path} $libs {
        set file [pils::run::relative $path]
        set h [pils::kit::header $path]
        set part [list [pils::kit::shared_part $h] [dict get $h operating_conditions]]
        if {$shared eq ""} { set shared $part } elseif {$part ne $shared} {
            error "pils: $file differs from [pils::run::relative [lindex [dict values $libs] 0]] in units, thresholds or operating_conditions"
        }
        set lines [split [string trimleft [regsub {^/\*.*?\*/} [pils::run::read_file $path] {}] \n] \n]
        set k [lsearch -regexp $lines {^  cell \(}]
        set end [lsearch -regexp $lines {^\}\s*$}]
        if {$k < 0 || $end < $k || ![regexp {^library \(} [lindex $lines 0]]} { error "pils: $file is not laid out as pils writes Liberty" }
        set map {}
        set own {}
        set group {}
        foreach line [lrange $lines 1 [expr {$k - 1}]] {
            if {$group ne ""} {
                lappend group $line
                if {$line eq "  \}"} { lappend templates [join $group \n]; set group {} }
                continue
            }
            if {[regexp {^  (lu_table_template|power_lut_template) \((\S+)\) \{$} $line -> kind t]} {
                dict set map "($t)" "(${t}__[short $cell])"
                set group [list "  $kind (${t}__[short $cell]) \{"]
                continue
            }
            if {[regexp {^  voltage_map \((\S+), (\S+)\);$} $line -> v volts]} {
                if {[dict exists $maps $v] && abs([dict get $maps $v] - $volts) > 1e-9} {
                    error "pils: $file maps $v to $volts V, another file to [dict get $maps $v] V"
                }
                dict set maps $v $volts
                continue
            }
            lappend own $line
        }
        if {$group ne ""} { error "pils: $file: a table template is not closed" }
        if {$header eq ""} { set header $own }
        lappend bodies [string map $map [join [lrange $lines $k [expr {$end - 1}]] \n]]
    }
    set out [list "/* Generated file: do not edit. Written by pils (lib/pils/sta.tcl) for the Yosys stage alone:" \
        "   [join [lmap p [dict values $libs] { file tail $p }] {, }] of [file tail [file dirname [lindex [dict values $libs] 0]]]. */" \
        "library ($name) \{"]
    lappend out {*}$header
    dict for {v volts} $maps { lappend out "  voltage_map ($v, $volts);" }
    lappend out {*}$templates {*}$bodies "\}"
    return "[join $out \n]\n"
}

# merged_cells LIB CELLS -> the cells LIB holds, once each and every one of CELLS among them
proc pils::sta::merged_cells {lib cells} {
    set name [pils::run::relative $lib]
    set inLib [lmap {- c} [regexp -all -inline -line {^  cell \("([^"]+)"\) \{$} [pils::run::read_file $lib]] { set c }]
    if {[llength [lsort -unique $inLib]] != [llength $inLib]} { error "pils: $name holds a cell twice" }
    foreach cell $cells {
        if {$cell ni $inLib} { error "pils: $name lacks the written cell $cell" }
    }
    return $inLib
}

# classes CELLS -> {KEY {CELL ...}}: the combinational cells grouped by function under any order of
# their inputs, as abc counts cell classes; a latch is none
proc pils::sta::classes {cells} {
    set out {}
    dict for {cell d} $cells {
        if {[dict size [dict get $d latch]] || [dict size [dict get $d function]] != 1} continue
        set f [lindex [dict values [dict get $d function]] 0]
        set ins [lsort [pils::cell::names_in $f]]
        set best {}
        foreach order [Permutations $ins] {
            set bits {}
            foreach a [pils::cell::assignments $order] { append bits [pils::cell::evaluate $f $a] }
            if {$best eq "" || $bits < $best} { set best $bits }
        }
        dict lappend out "[llength $ins]:$best" $cell
    }
    return $out
}

proc pils::sta::Permutations {l} {
    if {[llength $l] < 2} { return [list $l] }
    set out {}
    foreach x $l {
        foreach p [Permutations [lsearch -all -inline -not -exact $l $x]] { lappend out [concat [list $x] $p] }
    }
    return $out
}

proc pils::sta::run_yosys {dir name script} {
    if {[auto_execok yosys] eq ""} { error "pils: yosys is not on PATH" }
    set ys [file join $dir $name.ys]
    set log [file join $dir $name.log]
    pils::run::write_file $ys "[join $script \n]\n"
    set code [catch {exec env -C $dir yosys -s $ys 2>@1} text]
    pils::run::write_file $log "$text\n"
    set n 0
    foreach line [split $text \n] {
        incr n
        if {[regexp {^ERROR:} $line]} { error "pils: [pils::run::relative $log]:$n: Yosys: $line" }
    }
    if {$code} { error "pils: yosys failed on [pils::run::relative $ys]; see [pils::run::relative $log]" }
    return $log
}

# equivalent DIR LIB SOURCE MAPPED ?NAME? -> log: Yosys proves MAPPED equal to SOURCE, both flattened
# onto the cells' Liberty functions, or fails. equiv_simple has no SAT model of a latch, so each side's
# latch becomes synchronous logic first (async2sync), the same on both sides.
proc pils::sta::equivalent {dir lib source mapped {name equiv}} {
    set top map_design
    set script [list \
        "read_liberty -overwrite [list $lib]" "read_verilog [list $source]" "prep -flatten -top $top" "async2sync" "rename $top gold" \
        "design -stash gold" \
        "read_liberty -overwrite [list $lib]" "read_verilog [list $mapped]" "prep -flatten -top $top" "async2sync" "rename $top gate" \
        "design -stash gate" \
        "design -copy-from gold -as gold gold" "design -copy-from gate -as gate gate" \
        "equiv_make gold gate equiv" "hierarchy -top equiv" "equiv_simple" "equiv_status -assert"]
    set log [run_yosys $dir $name $script]
    set text [pils::run::read_file $log]
    if {![regexp {Found (\d+) \$equiv cells in equiv:\s*\n\s*Of those cells (\d+) are proven and (\d+) are unproven} $text -> all proven unproven] ||
        $unproven != 0 || $proven != $all || $all == 0} {
        error "pils: [pils::run::relative $log]: Yosys does not prove the mapped netlist equal to the source"
    }
    return [list $log $all]
}

# map_corner CORNER FLAVOUR LIBS ?OMITTED? -> dict merged cells classes mapped equiv removed
proc pils::sta::map_corner {cn fl libs {omitted {}}} {
    set dir [pils::run::build_dir yosys $fl $cn]
    file delete -force $dir
    file mkdir $dir
    set cells {}
    set directions {}
    dict for {cell path} $libs {
        dict set cells $cell [lib_cell $path $cell]
        dict set directions $cell [dict get $cells $cell pins]
    }
    set lib [file join $dir merged.lib]
    pils::run::write_file $lib [merge $libs "pils_${fl}_merged_$cn"]
    set inLib [merged_cells $lib [dict keys $libs]]
    set cls [classes $cells]
    if {[dict size $cls] < 3} {
        error "pils: [pils::run::relative $lib] holds [dict size $cls] cell classes; abc needs three or more"
    }
    set nl0 [verilog [dir map_design.v]]
    lassign [derive $nl0 [dict keys $libs] $directions] nl cut
    set reasons {}
    foreach i [dict get $nl0 instances] {
        if {[dict get $i name] ni [dict get $cut removed]} continue
        dict set reasons [dict get $i name] [expr {[dict get $i cell] in $omitted ? "left out of the written library" : "not written"}]
    }
    set source [file join $dir map_design.v]
    pils::run::write_file $source [verilog_text $nl "derived by pils from sta/map_design.v for $cn ($fl)"]
    set mapped [file join $dir mapped.v]
    set log [run_yosys $dir map [list \
        "read_liberty -lib [list $lib]" "read_verilog [list $source]" "hierarchy -check -top map_design" \
        "synth -top map_design" "abc -liberty [list $lib]" "opt_clean" "check -assert" "stat -liberty [list $lib]" \
        "write_verilog -noattr [list $mapped]"]]
    set m [verilog $mapped]
    set used {}
    foreach i [dict get $m instances] {
        if {[dict get $i cell] ni $inLib} {
            error "pils: [pils::run::relative $mapped]:[dict get $i line]: [dict get $i name] is a [dict get $i cell], no cell of [file tail $lib]"
        }
        dict incr used [dict get $i cell]
    }
    foreach i [dict get $nl instances] {
        if {[catch {instance $m [dict get $i name]} got] || [dict get $got cell] ne [dict get $i cell]} {
            error "pils: [pils::run::relative $mapped] lost [dict get $i name] ([dict get $i cell]), which the source places by name"
        }
    }
    lassign [equivalent $dir $lib $source $mapped] elog proven
    set warnings [llength [regexp -all -inline -line {^Warning:.*$} [pils::run::read_file $log]]]
    return [dict create corner $cn flavour $fl merged $lib cells [dict keys $libs] classes $cls used $used \
        removed [dict get $cut removed] reasons $reasons proven $proven warnings $warnings \
        files [dict create map $log equiv $elog mapped $mapped source $source]]
}

# ==================================================================================================
# Commands
# ==================================================================================================

proc pils::sta::Options {cmd arguments usage} {
    set opts {
        {cells.arg    "" "cells (default: every cells/*.tcl)"}
        {corners.arg  "" "written corners (default: every corner of spec/corners.tcl)"}
        {flavours.arg "c plain" "netlist flavours"}
        {omit.arg     "" "CELL/CORNER/FLAVOUR left out of the written library"}
        {jobs.arg     "" "workers (default: cores)"}
    }
    array set o [cmdline::getoptions arguments $opts "$cmd $usage"]
    if {[llength $arguments]} { error "pils $cmd: words left over: $arguments" }
    if {$o(cells) eq ""} { set o(cells) [pils::models::described] }
    if {$o(corners) eq ""} { set o(corners) [pils::corner::names] }
    return [array get o]
}

# the cells of OMIT at one corner and flavour
proc pils::sta::Omitted {omit cn fl} {
    set out {}
    foreach o $omit {
        lassign [split $o /] cell c f
        if {$c eq $cn && $f eq $fl} { lappend out $cell }
    }
    return $out
}

proc pils::sta::save {path value} { pils::run::write_file $path "$value\n" }

proc pils::sta::load_summary {path} {
    if {![file exists $path]} { return {} }
    set d [string trim [pils::run::read_file $path]]
    if {[catch {dict size $d}]} { error "pils: [pils::run::relative $path] cannot be read" }
    return $d
}

# pils sta ?--check?
proc pils::sta::main {cmd arguments command} {
    set t0 [clock milliseconds]
    set check [expr {"--check" in $arguments}]
    set arguments [lsearch -all -inline -not -exact $arguments --check]
    array set o [Options $cmd $arguments ?--check?]
    set spec [spec]
    set before $pils::run::stats
    set timings {}
    foreach g [written $o(cells) $o(corners) $o(flavours) $o(omit)] {
        lassign $g cn fl libs
        set t [time_corner $cn $fl $libs $spec [Omitted $o(omit) $cn $fl]]
        lappend timings $t
        puts [format "pils %s: %s (%s): %d paths timed, %d not timed; %d arcs equal to their SDF IOPATH; SDF read back with no warning" \
            $cmd $cn $fl [llength [dict get $t timed]] [llength [dict get $t untimed]] [dict get $t sdf_arcs]]
    }
    set gate [dict create share [dict get $spec gate share] at [dict get $spec gate at] checked $check rows {} runs {}]
    set misses {}
    if {$check} {
        set asked [lmap t $timings { list [dict get $t corner] [dict get $t flavour] }]
        set jobs {}
        set which {}
        foreach cf [dict get $spec gate at] {
            set k [lsearch -exact $asked [split $cf /]]
            if {$k < 0} { error "pils $cmd --check: the gate's $cf is not among the corners and flavours asked for" }
            set t [lindex $timings $k]
            if {![llength [dict get $t timed]]} { error "pils $cmd --check: no path is timed at $cf" }
            lappend jobs [path_job $t]
            lappend which $k
        }
        set results [pils::run::batch $jobs $o(jobs)]
        set rows {}
        set runs {}
        foreach k $which r $results j $jobs {
            set t [lindex $timings $k]
            set where "[dict get $j name] (key [string range [dict get $r key] 0 15])"
            foreach row [compare [dict get $t timed] [dict get $t chains] $r [pils::corner::get [dict get $t corner]] $where] {
                lappend rows [dict merge $row [dict create corner [dict get $t corner] flavour [dict get $t flavour]]]
            }
            lappend runs [dict create deck [dict get $j name] key [dict get $r key] transients [dict get $r transients] peak_rss_kb [dict get $r peak_rss_kb]]
        }
        lassign [gate $rows [dict get $spec gate share]] worst misses
        dict set gate rows $rows
        dict set gate runs $runs
        dict set gate worst $worst
    }
    set s $pils::run::stats
    set seconds [expr {([clock milliseconds] - $t0) / 1000.0}]
    set summary [dict create command $command commit [pils::report::commit] seconds $seconds \
        jobs [expr {$o(jobs) eq "" ? [pils::run::cores] : $o(jobs)}] \
        sessions [expr {[dict get $s runs] - [dict get $before runs]}] cached [expr {[dict get $s cached] - [dict get $before cached]}] \
        transients [expr {[dict get $s transients] - [dict get $before transients]}] \
        corners [lmap t $timings { Brief $t }] gate $gate]
    save [work_dir summary.txt] $summary
    set path [write_report]
    puts "wrote [pils::run::relative $path]"
    if {$check} {
        set w [dict get $gate worst]
        puts [format "pils %s --check: %d path edges at %d corners and flavours, worst %s (%s) %s %s to %s: OpenSTA %.4f ns, ngspice %.4f ns, %+.2f%% (gate %g%%)" \
            $cmd [llength [dict get $gate rows]] [llength [dict get $gate at]] [dict get $w corner] [dict get $w flavour] \
            [dict get $w path] [dict get $w from_edge] [dict get $w to_edge] [dict get $w sta] [dict get $w ngspice] \
            [expr {100 * [dict get $w error]}] [expr {100 * [dict get $gate share]}]]
    }
    puts [format "pils %s: %d ngspice sessions (%d run, %d from the cache), %d transients, %.1f s" $cmd \
        [expr {[dict get $summary sessions] + [dict get $summary cached]}] [dict get $summary sessions] [dict get $summary cached] \
        [dict get $summary transients] $seconds]
    if {[llength $misses]} {
        set bad [lmap m $misses { format "%s (%s) %s %s to %s: OpenSTA %.4f ns, ngspice %.4f ns, %+.2f%%" [dict get $m corner] [dict get $m flavour] \
            [dict get $m path] [dict get $m from_edge] [dict get $m to_edge] [dict get $m sta] [dict get $m ngspice] [expr {100 * [dict get $m error]}] }]
        error "pils $cmd --check: [llength $misses] path edges past [expr {100 * [dict get $gate share]}]%:\n[join $bad \n]"
    }
}

# what the report keeps of one corner and flavour
proc pils::sta::Brief {t} {
    set chains {}
    dict for {name cs} [dict get $t chains] {
        foreach c $cs { lappend chains [dict create path $name from_edge [dict get $c from_edge] to_edge [dict get $c to_edge] delay [dict get $c delay] \
            arcs [lmap a [dict get $c arcs] { list [dict get $a inst] [dict get $a from] [dict get $a to] [dict get $a edge] [dict get $a delay] }]] }
    }
    return [dict create corner [dict get $t corner] flavour [dict get $t flavour] cells [dict keys [dict get $t libs]] \
        reasons [dict get $t reasons] untimed [dict get $t untimed] \
        timed [lmap i [dict get $t timed] { list [dict get $i name] [dict get $i origins] }] \
        chains $chains dropped [dict get $t dropped] sdf_arcs [dict get $t sdf_arcs] sdf_worst [dict get $t sdf_worst] \
        readback_worst [dict get $t readback_worst] cut [dict remove [dict get $t cut] instances]]
}

# pils yosys
proc pils::sta::yosys_main {cmd arguments command} {
    set t0 [clock milliseconds]
    array set o [Options $cmd $arguments {}]
    set out {}
    foreach g [written $o(cells) $o(corners) $o(flavours) $o(omit)] {
        lassign $g cn fl libs
        set y [map_corner $cn $fl $libs [Omitted $o(omit) $cn $fl]]
        lappend out [dict remove $y files]
        puts [format "pils %s: %s (%s): %d cells merged, %d classes; mapped onto %s; %d outputs proven equal to the source" $cmd $cn $fl \
            [llength [dict get $y cells]] [dict size [dict get $y classes]] \
            [join [lmap {c n} [dict get $y used] { format "%d %s" $n [short $c] }] {, }] [dict get $y proven]]
    }
    set seconds [expr {([clock milliseconds] - $t0) / 1000.0}]
    save [pils::run::build_dir yosys summary.txt] [dict create command $command commit [pils::report::commit] seconds $seconds corners $out]
    set path [write_report]
    puts "wrote [pils::run::relative $path]"
    puts [format "pils %s: %d corners and flavours, %.1f s" $cmd [llength $out] $seconds]
}

# ==================================================================================================
# reports/sta.md
# ==================================================================================================

proc pils::sta::Run {s} { return "`[lindex [dict get $s command] 0] [lindex [dict get $s command] 1][expr {"--check" in [dict get $s command] ? " --check" : ""}]` on commit [dict get $s commit], its whole command in section 7" }
proc pils::sta::FullRun {s} { return "`[dict get $s command]` on commit [dict get $s commit]" }
proc pils::sta::Row {cells} { return "| [join $cells { | }] |" }
proc pils::sta::Rule {n} { return "|[string repeat ---| $n]" }

proc pils::sta::write_report {} {
    variable top
    set s [load_summary [work_dir summary.txt]]
    set y [load_summary [pils::run::build_dir yosys summary.txt]]
    set nl [verilog [dir $top.v]]
    set sdcv [sdc_values [pils::run::read_file [dir $top.sdc]] $nl sta/$top.sdc]
    set L {}
    lappend L "# Two-domain STA" ""
    lappend L "The block of sta/$top.v takes A_L from the low-rail domain (VPWRIN) through the level shifter," \
        "two isolation cells and the isolation latch to the always-on inverter on KAPWR. OpenSTA times it on" \
        "the written Liberty of each corner and flavour, path.sp runs the same block at transistor level" \
        "with each rail its own source, and Yosys maps a small design onto each corner's written cells." \
        "The block has no layout: its loads are lumped (set_load) and PILS writes no SPEF." \
        "This file is rewritten by `pils sta` and `pils yosys`; each table names the run that made it." ""

    lappend L "## 1. Block" "" "Table 1.1 lists the instances in path order with the pins the timed paths use." ""
    lappend L [Row {instance cell inputs output}] [Rule 4]
    foreach i [dict get $nl instances] {
        set ins {}
        set out {}
        foreach {pin net} [dict get $i pins] {
            if {[regexp {^(X|Y|Q)$} $pin]} { set out "$pin ($net)" } else { lappend ins "$pin ($net)" }
        }
        lappend L [Row [list [dict get $i name] [short [dict get $i cell]] [join $ins {, }] $out]]
    }
    lappend L "" "Table 1.2 gives the constraints of sta/$top.sdc that path.sp repeats. Times are in ns and" \
        "capacitances in pF. An input's transition is the time from 20% to 80% of its own swing, so A_L's is" \
        "taken on VPWRIN and no cell needs a library at the low rail." ""
    lappend L [Row {constraint object value}] [Rule 3]
    dict for {p v} [dict get $sdcv transition] { lappend L [Row [list set_input_transition $p $v]] }
    dict for {n v} [dict get $sdcv load] { lappend L [Row [list set_load $n $v]] }
    lappend L "" "SLEEP_B is the latch's enable clock (period [dict get $sdcv period SLEEP_B] ns, rising at 0). A_L and SLEEP are launched at" \
        "its opening edge, so D reaches the open latch and Q follows it by time borrowing, which is how" \
        "OpenSTA 3.1 times a latch. path.sp holds SLEEP_B high for those paths. For SLEEP_B to Y it closes" \
        "the latch, moves D through A_L and opens it again, once for each edge of Q. SLEEP through u_iso1p" \
        "is a false path: u_isosrc holds x_isosrc low for as long as SLEEP is high." ""

    lappend L "## 2. Paths against ngspice" ""
    if {![dict size $s] || ![dict get $s gate checked]} {
        lappend L "Not run since the build folder was last emptied, or run without `--check`: run `make sta`." ""
    } else {
        set g [dict get $s gate]
        lappend L "Each path edge's OpenSTA delay is compared with path.sp's and must lie within [format %g [expr {100 * [dict get $g share]}]]% of it." \
            "Both run from the first input at input_threshold_pct of its swing to the last output at" \
            "output_threshold_pct of its rail (50% and 50% in the kit header of every corner). The from and to" \
            "columns give the edge at each end, and the error is OpenSTA's delay less path.sp's, over path.sp's." \
            "Table 2.1 gives every path edge; run: [Run $s]." ""
        lappend L [Row {corner flavour path from to {OpenSTA (ns)} {ngspice (ns)} error}] [Rule 8]
        foreach r [dict get $g rows] {
            lappend L [Row [list [dict get $r corner] [dict get $r flavour] [dict get $r path] [dict get $r from_edge] [dict get $r to_edge] \
                [format %.4f [dict get $r sta]] [format %.4f [dict get $r ngspice]] [format %+.2f%% [expr {100 * [dict get $r error]}]]]]
        }
        lappend L "" "Table 2.2 gives the worst path edge of each corner and flavour, from the same run." ""
        lappend L [Row {corner flavour path edge {error}}] [Rule 5]
        foreach cf [dict get $g at] {
            lassign [split $cf /] cn fl
            set w {}
            foreach r [dict get $g rows] {
                if {[dict get $r corner] ne $cn || [dict get $r flavour] ne $fl} continue
                if {$w eq "" || abs([dict get $r error]) > abs([dict get $w error])} { set w $r }
            }
            if {$w eq ""} continue
            lappend L [Row [list $cn $fl [dict get $w path] "[dict get $w from_edge] to [dict get $w to_edge]" [format %+.2f%% [expr {100 * [dict get $w error]}]]]]
        }
        lappend L ""
    }

    lappend L "## 3. Paths not timed" ""
    if {![dict size $s]} {
        lappend L "Not run since the build folder was last emptied: run `make sta`." ""
    } else {
        lappend L "An instance whose cell has no Liberty at a corner and flavour is left out of the netlist there," \
            "and a path through it is not timed. What stands on either side of it is timed as paths of their" \
            "own: the net that drove it becomes an output and the net it drove an input, with the same" \
            "input transition and load, and these parts are held against path.sp like any other path." \
            "Table 3.1 lists the paths not timed and the parts timed instead; run: [Run $s]." ""
        set groups {}
        foreach c [dict get $s corners] {
            foreach u [dict get $c untimed] {
                set insts [lsort -unique [dict get $u through]]
                set why [join [lmap i $insts { format "%s %s" $i [dict get $c reasons $i] }] {, }]
                set parts {}
                foreach p [dict get $c timed] {
                    lassign $p pn origins
                    if {[dict get $u origin] in $origins} { lappend parts $pn }
                }
                dict lappend groups [list [dict get $u name] $why [join $parts {, }]] "[dict get $c corner] ([dict get $c flavour])"
            }
        }
        if {[dict size $groups]} {
            lappend L [Row {path {left out} {timed instead} {corners and flavours}}] [Rule 4]
            dict for {k where} $groups {
                lassign $k name why parts
                lappend L [Row [list $name $why [expr {$parts eq "" ? "nothing" : $parts}] [join $where {, }]]]
            }
            set drops {}
            foreach c [dict get $s corners] {
                foreach d [dict get $c dropped] { dict lappend drops [lindex $d 1] "[dict get $c corner] ([dict get $c flavour])" }
            }
            if {[dict size $drops]} {
                lappend L "" "A constraint that names a left-out instance or a net that went with it is dropped there:"
                dict for {text where} $drops { lappend L "`$text` at [join $where {, }]." }
            }
        } else {
            set L [lrange $L 0 end-1]
            lappend L "Every path is timed at every corner and flavour of the run."
        }
        lappend L ""
    }

    lappend L "## 4. SDF" ""
    if {![dict size $s]} {
        lappend L "Not run since the build folder was last emptied: run `make sta`." ""
    } else {
        lappend L "write_sdf writes each corner and flavour's delays, and a fresh OpenSTA session reads them back" \
            "with the Liberty, netlist and constraints. Every read must give no warning or error. Each cell arc" \
            "of every timed path must equal, as printed to 6 digits, its IOPATH value for the same output edge," \
            "and every path must keep its delay once the SDF is read back. Table 4.1 gives the arcs compared and" \
            "the largest differences (ns); run: [Run $s]." ""
        lappend L [Row {corner flavour {paths timed} {arcs against IOPATH} {largest IOPATH difference} {largest path change on read-back}}] [Rule 6]
        foreach c [dict get $s corners] {
            lappend L [Row [list [dict get $c corner] [dict get $c flavour] [llength [dict get $c timed]] [dict get $c sdf_arcs] \
                [format %.1e [dict get $c sdf_worst]] [format %.1e [dict get $c readback_worst]]]]
        }
        lappend L ""
    }

    lappend L "## 5. Yosys mapping" ""
    if {![dict size $y]} {
        lappend L "Not run since the build folder was last emptied: run `make yosys`." ""
    } else {
        lappend L "abc refuses a library of fewer than three cell classes, so each corner and flavour's written cells" \
            "are merged into one library for this stage (build/yosys/FLAVOUR/CORNER/merged.lib). sta/map_design.v" \
            "is read with read_liberty -lib and mapped with abc -liberty on it; the level shifter and the latch" \
            "are placed by name. The mapped netlist is proven equal to the source by equiv_make, equiv_simple and" \
            "equiv_status -assert, both sides flattened onto the cells' Liberty functions. Table 5.1 gives the" \
            "result; run: [Run $y]." ""
        lappend L [Row {corner flavour {cells merged} classes {cells in the mapped netlist} {left out} {outputs proven}}] [Rule 7]
        foreach c [dict get $y corners] {
            set left [lmap i [dict get $c removed] { format "%s (%s)" $i [dict get $c reasons $i] }]
            lappend L [Row [list [dict get $c corner] [dict get $c flavour] [llength [dict get $c cells]] [dict size [dict get $c classes]] \
                [join [lmap {cell n} [dict get $c used] { format "%d %s" $n [short $cell] }] {, }] [expr {[llength $left] ? [join $left {, }] : "none"}] \
                [dict get $c proven]]]
        }
        lappend L ""
    }

    lappend L "## 6. OpenSTA behaviour met" "" \
        "OpenSTA 3.1 reads a pg_pin whose voltage_name has no voltage_map entry without any warning, at" \
        "read_liberty, link_design, report_checks, write_sdf or report_power. PILS checks every pg_pin's" \
        "voltage_name against the file's voltage_map before OpenSTA reads it, and fails otherwise." "" \
        "OpenSTA 3.1 reports no path through a latch whose enable is held at 1 by set_case_analysis or cut by" \
        "set_disable_timing. The latch is therefore timed with its enable as a clock (section 1)." ""

    lappend L "## 7. Runs" ""
    if {[dict size $s]} {
        lappend L [format "`pils sta`: %d ngspice sessions (%d run, %d from the cache), %d transients, %.1f s of wall time with %s workers; run: %s." \
            [expr {[dict get $s sessions] + [dict get $s cached]}] [dict get $s sessions] [dict get $s cached] [dict get $s transients] \
            [dict get $s seconds] [dict get $s jobs] [FullRun $s]]
        if {[dict get $s gate checked]} {
            lappend L "" [Row {deck key transients {peak RSS (kB)}}] [Rule 4]
            foreach r [dict get $s gate runs] {
                lappend L [Row [list [dict get $r deck] [string range [dict get $r key] 0 15] [dict get $r transients] [dict get $r peak_rss_kb]]]
            }
        }
        lappend L ""
    }
    if {[dict size $y]} { lappend L [format "`pils yosys`: %.1f s of wall time; run: %s." [dict get $y seconds] [FullRun $y]] "" }
    set path [file join $::pils::root reports sta.md]
    pils::run::write_file $path [join $L \n]
    return $path
}

namespace eval pils::yosys {}
proc pils::yosys::main {cmd arguments command} { pils::sta::yosys_main $cmd $arguments $command }
