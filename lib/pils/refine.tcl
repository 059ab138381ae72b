# ==================================================================================================
# refine.tcl: grid refinement, a developer step never run in CI
# ==================================================================================================

namespace eval pils::refine {}

proc pils::refine::kit_grid {cell} {
    set g [pils::kit::cell_group [pils::kit::kit_file tt_025C_1v80] $cell]
    if {$g eq ""} { error "pils: the kit's tt_025C_1v80 Liberty has no cell $cell" }
    foreach pin [pils::kit::find_all [lindex $g 3] group pin] {
        foreach t [pils::kit::find_all [lindex $pin 3] group timing] {
            set cr [pils::kit::find_one [lindex $t 3] group cell_rise]
            if {$cr eq ""} continue
            set out {}
            foreach {k ax} {index_1 input_net_transition index_2 total_output_net_capacitance} {
                set a [pils::kit::find_one [lindex $cr 3] complex $k]
                if {$a eq ""} { error "pils: the kit's cell_rise of $cell has no $k" }
                dict set out $ax [lmap v [split [lindex $a 2 0] ,] { expr {double([string trim $v])} }]
            }
            return $out
        }
    }
    error "pils: the kit's $cell has no cell_rise table"
}

proc pils::refine::midpoints {index} {
    set out {}
    for {set i 0} {$i < [llength $index] - 1} {incr i} {
        lappend out [expr {([lindex $index $i] + [lindex $index [expr {$i + 1}]]) / 2.0}]
    }
    return $out
}

# write_grids GRIDS COMMAND ?FILE?
proc pils::refine::write_grids {grids command {file {}}} {
    if {$file eq ""} { set file [file join $::pils::root spec grids.tcl] }
    set L {}
    lappend L "# Generated file: written by pils refine (lib/pils/refine.tcl); do not edit."
    lappend L "# Command: $command"
    lappend L "# Index values in the library's units (input_net_transition in time_unit, total_output_net_capacitance"
    lappend L "# in capacitive_load_unit of the kit header). Each cell started from the grid this file held, or from"
    lappend L "# the kit's index values for a cell it lacked. Builds and CI use these grids as committed."
    dict for {cell g} $grids {
        lappend L "" "grid $cell \{"
        foreach ax {input_net_transition total_output_net_capacitance} {
            lappend L "    $ax \{[join [lmap v [dict get $g $ax] { format %.7g $v }]]\}"
        }
        lappend L "\}"
    }
    pils::run::write_file $file "[join $L \n]\n"
}

# A round runs every interval's midpoint against the grid's interpolation, for every arc, edge,
# corner and flavour, and returns the midpoints that miss: {slewMisses loadMisses report}.
proc pils::refine::round {cell corners flavours workers} {
    set g [pils::table::grid $cell]
    set slews [dict get $g input_net_transition]
    set caps [dict get $g total_output_net_capacitance]
    set ms [midpoints $slews]
    set mc [midpoints $caps]
    set jobs {}
    set parts {}
    foreach t [pils::models::triples [list $cell] $corners $flavours] {
        lassign $t - cn fl
        set corner [pils::corner::get $cn]
        set c [pils::cell::load $cell $fl]
        foreach {kind axes} [list grid [list $slews $caps] slew [list $ms $caps] load [list $slews $mc]] {
            lappend jobs [dict create name "refine/$kind/$fl/$cn/$cell" bench arc deck [pils::deck::arc $c $corner results.txt $axes] \
                netlist [dict get $c netlist text] process [dict get $corner process]]
            lappend parts [list $c $corner $kind $axes]
        }
    }
    set results [pils::run::batch $jobs $workers]
    set margin [pils::corner::limit refine_margin]
    set floor [pils::corner::limit refine_floor]
    set grid {}
    set missS {}
    set missC {}
    set report {}
    foreach p $parts r $results {
        lassign $p c corner kind axes
        set m [pils::table::measured $c $corner $r {*}$axes]
        set tag "[dict get $c flavour]/[dict get $corner name]"
        if {$kind eq "grid"} { dict set grid $tag $m; continue }
        dict for {k t} $m {
            foreach q {delay slew} {
                set ref [dict get $grid $tag $k $q]
                set vals [dict get $t $q values]
                for {set i 0} {$i < [llength [lindex $axes 0]]} {incr i} {
                    for {set j 0} {$j < [llength [lindex $axes 1]]} {incr j} {
                        set x [lindex $axes 0 $i]
                        set y [lindex $axes 1 $j]
                        set direct [lindex $vals $i $j]
                        set interp [pils::table::bilinear $ref $x $y]
                        if {[pils::table::misses $direct $interp $margin $floor]} {
                            set err [expr {abs($interp - $direct) / abs($direct)}]
                            if {$kind eq "slew"} { set v $x; set var missS } else { set v $y; set var missC }
                            if {![dict exists [set $var] $v] || [dict get [set $var] $v] < $err} { dict set $var $v $err }
                            lappend report [format "%s %s %s %s at (%.5g, %.5g): ngspice %.5g, table %.5g (%+.1f%%)" \
                                $tag [join $k /] $q $kind $x $y $direct $interp [expr {100 * ($interp / $direct - 1)}]]
                        }
                    }
                }
            }
        }
    }
    return [list $missS $missC $report]
}

proc pils::refine::Take {index misses cap} {
    set room [expr {$cap - [llength $index]}]
    set order [lsort -stride 2 -index 1 -real -decreasing $misses]
    set taken {}
    foreach {v e} $order {
        if {[llength $taken] >= $room} break
        lappend taken $v
    }
    return [lsort -real [concat $index $taken]]
}

proc pils::refine::main {cells corners flavours command workers} {
    set cap [expr {int([pils::corner::limit refine_max_points])}]
    set grids {}
    if {[file exists [file join $::pils::root spec grids.tcl]]} { set grids [pils::table::all_grids] }
    foreach cell $cells {
        if {![dict exists $grids $cell]} {
            dict set grids $cell [kit_grid $cell]
            pils::table::set_grid $cell [dict get $grids $cell]
        }
        for {set n 1} {$n <= 2 * $cap} {incr n} {
            lassign [round $cell $corners $flavours $workers] missS missC report
            set g [dict get $grids $cell]
            set s0 [dict get $g input_net_transition]
            set c0 [dict get $g total_output_net_capacitance]
            set s1 [Take $s0 $missS $cap]
            set c1 [Take $c0 $missC $cap]
            puts "pils refine: $cell round $n: [llength $report] misses; grid [llength $s1] x [llength $c1]"
            if {$s1 eq $s0 && $c1 eq $c0} {
                foreach line $report { puts "  still misses: $line" }
                break
            }
            dict set grids $cell [dict create input_net_transition $s1 total_output_net_capacitance $c1]
            pils::table::set_grid $cell [dict get $grids $cell]
        }
    }
    write_grids $grids $command
}
