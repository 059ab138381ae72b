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

proc pils::cell::description {cell {file {}}} {
    if {$file eq ""} { set file [file join $::pils::root cells $cell.tcl] }
    if {![file exists $file]} { error "pils: no description cells/$cell.tcl" }
    set d [dict create function {} source_domain {} level_shifter {} isolation {} latch {}]
    set i [interp create -safe]
    foreach cmd [$i eval info commands] { if {$cmd ni {if expr set list}} { $i hide $cmd } }
    foreach {cmd n} {function 2 source_domain 1 level_shifter 1 isolation 3 latch 2} {
        $i alias $cmd pils::cell::Record $file $cmd $n
    }
    set f [open $file r]; set text [read $f]; close $f
    variable rec {}
    if {[catch {$i eval $text} err]} {
        interp delete $i
        error "pils: cells/$cell.tcl: $err"
    }
    interp delete $i
    foreach {k v} $rec {
        if {$k eq "function"} {
            dict set d function [dict merge [dict get $d function] $v]
        } else {
            dict set d $k $v
        }
    }
    if {![dict size [dict get $d function]]} { error "pils: cells/$cell.tcl gives no function" }
    return $d
}

proc pils::cell::Record {file cmd n args} {
    variable rec
    if {[llength $args] != $n} { error "$cmd takes $n argument(s)" }
    switch -- $cmd {
        function      { lappend rec function [dict create {*}$args] }
        isolation {
            lassign $args en active level
            if {$active ni {0 1} || $level ni {0 1}} { error "isolation takes the enable pin, its active level and the clamp level (0 or 1)" }
            lappend rec isolation [dict create enable $en active $active level $level]
        }
        latch         { lappend rec latch $args }
        default       { lappend rec $cmd [lindex $args 0] }
    }
    return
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
    set ports [dict get $nl ports]
    set outputs [dict keys [dict get $d function]]
    set inputs {}
    dict for {out f} [dict get $d function] {
        foreach n [names_in $f] { if {$n ni $inputs && $n ni $outputs} { lappend inputs $n } }
    }
    set inputs [lsort $inputs]
    foreach p [concat $inputs $outputs] {
        if {$p ni $ports} { error "pils: cells/$cell.tcl names pin $p, which is no port of [dict get $nl file]" }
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
    if {$src eq ""} { error "pils: cells/$cell.tcl gives no source_domain" }
    set enable [expr {[dict size [dict get $d isolation]] ? [dict get $d isolation enable] : ""}]
    foreach p $inputs {
        if {$p eq $enable} continue
        set got [dict get $pins $p related_power_pin]
        if {$got ne $src} {
            error "pils: cells/$cell.tcl gives source_domain $src, and the netlist sources the devices of $p from $got"
        }
    }
    set arcs {}
    foreach out $outputs {
        foreach in $inputs {
            set a [arc_of [dict get $d function $out] $inputs $in]
            if {![dict size $a]} continue
            lappend arcs [dict merge $a [dict create related $in pin $out]]
        }
    }
    if {[dict size [dict get $d isolation]]} {
        set en [dict get $d isolation enable]
        set active [dict get $d isolation active]
        set lvl [dict get $d isolation level]
        if {$en ni $inputs} { error "pils: cells/$cell.tcl: isolation pin $en is no input" }
        foreach a [assignments $inputs] {
            if {[dict get $a $en] != $active} continue
            foreach out $outputs {
                if {[evaluate [dict get $d function $out] $a] != $lvl} {
                    error "pils: cells/$cell.tcl: with $en=$active the function of $out is not $lvl at [when_text $a]"
                }
            }
        }
    }
    return [dict merge $d [dict create name $cell flavour [dict get $nl flavour] netlist $nl pg $pg \
        inputs $inputs outputs $outputs pins $pins arcs $arcs states [assignments $inputs]]]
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
