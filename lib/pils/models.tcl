# pils::models -- the main job: for each cell, corner and netlist flavour, fill the arc deck, run
# it (cached), build the figures and write the Liberty library.

namespace eval pils::models {}

# Cells that have a description in cells/.
proc pils::models::described {} {
    return [lsort [lmap f [glob -nocomplain -directory [file join $::pils::root cells] *.tcl] { file rootname [file tail $f] }]]
}

# The (cell corner flavour) triples asked for; a flavour is taken only where the corner lists it.
proc pils::models::triples {cells corners flavours} {
    set out {}
    foreach cell $cells {
        foreach cn $corners {
            set corner [pils::corner::get $cn]
            foreach fl $flavours {
                if {$fl in [dict get $corner flavours]} { lappend out [list $cell $cn $fl] }
            }
        }
    }
    if {![llength $out]} { error "pils: no cell, corner and flavour to build from cells $cells, corners $corners, flavours $flavours" }
    return $out
}

# job CELL CORNER FLAVOUR -> {c corner job}
proc pils::models::job {cell cn flavour} {
    set corner [pils::corner::get $cn]
    set c [pils::cell::load $cell $flavour]
    set deck [pils::deck::arc $c $corner]
    set job [dict create name "arc/$flavour/$cn/$cell" deck $deck netlist [dict get $c netlist text] \
        process [dict get $corner process]]
    return [list $c $corner $job]
}

# build TRIPLES COMMAND ?WORKERS? ?OUT? -> list of written Liberty paths, under OUT (default
# build/lib) as FLAVOUR/CORNER/CELL.lib.
proc pils::models::build {triples command {workers {}} {out {}}} {
    set parts {}
    set jobs {}
    foreach t $triples {
        lassign [job {*}$t] c corner j
        lappend parts [list $c $corner]
        lappend jobs $j
    }
    set results [pils::run::batch $jobs $workers]
    set written {}
    foreach p $parts r $results {
        lassign $p c corner
        # One transient per grid point, arc and side state, both edges in it (design review R3.2).
        set g [pils::table::grid [dict get $c name]]
        set states 0
        foreach a [dict get $c arcs] { incr states [llength [dict get $a states]] }
        set want [expr {[llength [dict get $g input_net_transition]] * [llength [dict get $g total_output_net_capacitance]] * $states}]
        if {[dict get $r transients] != $want} {
            error "pils: [dict get $r deck] ran [dict get $r transients] transients; its grid and arcs ask for $want"
        }
        set fig [pils::table::figures $c $corner $r]
        lappend written [pils::liberty::write $c $corner $fig $command $out]
    }
    return $written
}
