# ==================================================================================================
# netlist.tcl: transistor netlists, plain and extracted
# ==================================================================================================

namespace eval pils::netlist {}

proc pils::netlist::kit_spice {} {
    if {![info exists ::env(PDK_ROOT)]} { error "pils: PDK_ROOT is not set" }
    return [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
}

proc pils::netlist::path {cell flavour} {
    switch -- $flavour {
        plain { return [kit_spice] }
        c     { return [file join $::pils::root build extracted $cell.spice] }
        default { error "pils: netlist flavour '$flavour' is neither plain nor c" }
    }
}

# .subckt NAME ... .ends, as written
proc pils::netlist::subckt_text {file cell} {
    if {![file exists $file]} {
        error "pils: no netlist $file (for flavour c run: signoff extract signoff/pils.toml $cell)"
    }
    set f [open $file r]
    set text [read $f]
    close $f
    set lines [split $text \n]
    set out {}
    set in 0
    foreach line $lines {
        if {!$in} {
            if {[regexp -nocase "^\\s*\\.subckt\\s+[string map {. \\.} $cell]\\s" "$line "]} {
                set in 1
                lappend out $line
            }
            continue
        }
        lappend out $line
        if {[regexp -nocase {^\s*\.ends} $line]} { return [join $out \n]\n }
    }
    if {$in} { error "pils: $file: .subckt $cell has no .ends" }
    error "pils: $file has no .subckt $cell"
}

proc pils::netlist::Number {word} {
    set w [string tolower $word]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa]?)[a-z]*$} $w -> n s]} {
        error "pils: '$word' is not a number"
    }
    set scale [dict get {"" 1.0 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18} $s]
    return [expr {$n * $scale}]
}

# load CELL FLAVOUR -> dict cell flavour file text ports devices {{name d g s b model w l} ...}, w and l in m
proc pils::netlist::load {cell flavour} {
    set file [path $cell $flavour]
    set text [subckt_text $file $cell]
    return [from_text $cell $flavour $file $text]
}

proc pils::netlist::from_text {cell flavour file text} {
    # continuations joined for reading only
    set joined [regsub -all {\n\+} $text " "]
    set ports {}
    set devices {}
    foreach line [split $joined \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            set ports [lrange $words 2 end]
            set ports [lsearch -all -inline -not -regexp $ports {=}]
            continue
        }
        if {[string index $head 0] ne "x"} continue
        # X name d g s b model params
        set model [lindex $words 5]
        if {![regexp {sky130_fd_pr__(special_)?(n|p)fet} $model]} continue
        set d [dict create name [lindex $words 0] d [lindex $words 1] g [lindex $words 2] \
                   s [lindex $words 3] b [lindex $words 4] model $model]
        foreach p [lrange $words 6 end] {
            if {[regexp {^(\w+)=(\S+)$} $p -> k v] && [string tolower $k] in {w l}} {
                # kit netlists give 650000u under scale 1e-6: 0.65 um
                dict set d [string tolower $k] [expr {[Number $v] * 1e-6}]
            }
        }
        foreach k {w l} {
            if {![dict exists $d $k]} { error "pils: $file: device [lindex $words 0] of $cell has no $k" }
        }
        lappend devices $d
    }
    if {![llength $ports]} { error "pils: $file: .subckt $cell has no ports" }
    if {![llength $devices]} { error "pils: $file: .subckt $cell has no transistor" }
    return [dict create cell $cell flavour $flavour file $file text $text ports $ports devices $devices]
}

proc pils::netlist::is_pfet {dev} { return [string match *pfet* [dict get $dev model]] }

# ports reached from NODE through channels of one polarity (series stacks)
proc pils::netlist::rails_of {nl node polarity} {
    set ports [dict get $nl ports]
    set seen [list $node]
    set todo [list $node]
    set found {}
    while {[llength $todo]} {
        set n [lindex $todo 0]
        set todo [lrange $todo 1 end]
        foreach dev [dict get $nl devices] {
            if {([is_pfet $dev] ? "p" : "n") ne $polarity} continue
            foreach {a b} [list [dict get $dev d] [dict get $dev s] [dict get $dev s] [dict get $dev d]] {
                if {$a ne $n} continue
                if {$b in $ports} {
                    if {$b ni $found} { lappend found $b }
                } elseif {$b ni $seen} {
                    lappend seen $b
                    lappend todo $b
                }
            }
        }
    }
    return [lsort $found]
}

# pg_type by use: pfet channel power, nfet channel ground, bodies only nwell or pwell, else none
proc pils::netlist::pg_types {nl signals} {
    set out {}
    foreach port [dict get $nl ports] {
        if {$port in $signals} continue
        set chanP 0; set chanN 0; set bodyP 0; set bodyN 0; set gate 0
        foreach dev [dict get $nl devices] {
            set p [is_pfet $dev]
            if {[dict get $dev d] eq $port || [dict get $dev s] eq $port} {
                if {$p} { incr chanP } else { incr chanN }
            }
            if {[dict get $dev b] eq $port} { if {$p} { incr bodyP } else { incr bodyN } }
            if {[dict get $dev g] eq $port} { incr gate }
        }
        if {$gate} { error "pils: [dict get $nl file]: supply port $port drives a gate" }
        if {$chanP && $chanN} { error "pils: [dict get $nl file]: port $port is both a pull-up and a pull-down rail" }
        if {$chanP} {
            dict set out $port primary_power
        } elseif {$chanN} {
            dict set out $port primary_ground
        } elseif {$bodyP && !$bodyN} {
            dict set out $port nwell
        } elseif {$bodyN && !$bodyP} {
            dict set out $port pwell
        } else {
            dict set out $port none
        }
    }
    return $out
}

# related_bias_pin: the one body port of the devices a supply feeds, else ""
proc pils::netlist::bias_of {nl port type} {
    set bodies {}
    foreach dev [dict get $nl devices] {
        if {[is_pfet $dev] != ($type eq "primary_power")} continue
        if {[dict get $dev d] ne $port && [dict get $dev s] ne $port} continue
        lappend bodies [dict get $dev b]
    }
    set bodies [lsort -unique $bodies]
    if {[llength $bodies] == 1 && [lindex $bodies 0] ne $port && [lindex $bodies 0] in [dict get $nl ports]} {
        return [lindex $bodies 0]
    }
    return ""
}

# internal_nodes NL -> the nodes of the devices that are no port, in the order the netlist names them
proc pils::netlist::internal_nodes {nl} {
    set ports [dict get $nl ports]
    set out {}
    foreach dev [dict get $nl devices] {
        foreach t {d g s b} {
            set n [dict get $dev $t]
            if {$n ni $ports && $n ni $out} { lappend out $n }
        }
    }
    return $out
}
