# ==================================================================================================
# models.tcl: characterise cells and write their Liberty
# ==================================================================================================

namespace eval pils::models {
    variable leftOut {}
}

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

# ---- sessions ------------------------------------------------------------------------------------

# Triples whose cell sees the same process, temperature and rails share one session. Returns a
# list of {cell flavour corners}, in the order the triples first name them.
proc pils::models::sessions {triples} {
    set groups {}
    foreach t $triples {
        lassign $t cell cn fl
        set corner [pils::corner::get $cn]
        set c [pils::cell::load $cell $fl]
        set rails [lsort -stride 2 -index 0 [pils::cell::rails $c $corner]]
        set sig [list $cell $fl [dict get $corner process] [dict get $corner temperature] \
            [lmap {k v} $rails { list $k [format %.6f $v] }]]
        dict lappend groups $sig $cn
    }
    set out {}
    dict for {sig corners} $groups {
        lappend out [list [lindex $sig 0] [lindex $sig 1] $corners]
    }
    return $out
}

# The corner a shared session runs at: the first corner's, with the longest delay limit of all.
proc pils::models::session_corner {corners} {
    set corner [pils::corner::get [lindex $corners 0]]
    foreach cn [lrange $corners 1 end] {
        set limit [dict get [pils::corner::get $cn] delay_limit]
        if {$limit > [dict get $corner delay_limit]} { dict set corner delay_limit $limit }
    }
    dict set corner name [join $corners " and "]
    return $corner
}

# job CELL FLAVOUR CORNERS -> {c job}
proc pils::models::job {cell flavour corners} {
    set corner [session_corner $corners]
    set c [pils::cell::load $cell $flavour]
    set deck [pils::deck::arc $c $corner]
    set job [dict create name "arc/$flavour/[join $corners +]/$cell" bench arc deck $deck \
        netlist [dict get $c netlist text] process [dict get $corner process]]
    return [list $c $job]
}

# constraint_job C CORNERS -> the constraint deck's job of a latch's session
proc pils::models::constraint_job {c corners} {
    set corner [session_corner $corners]
    return [dict create name "constraint/[dict get $c flavour]/[join $corners +]/[dict get $c name]" bench constraint \
        deck [pils::deck::constraint $c $corner] netlist [dict get $c netlist text] process [dict get $corner process]]
}

# ---- build ---------------------------------------------------------------------------------------

# Triples of OMIT ({CELL/CORNER/FLAVOUR ...}) are left out of the written library. Their sessions
# still run, and each must still fail with the reason that signoff/pending gives; one that now
# measures in full fails the build, so that a left-out part cannot outlive its cause.
# build TRIPLES COMMAND ?WORKERS? ?OUT? ?OMIT? -> the written Liberty paths, OUT/FLAVOUR/CORNER/CELL.lib;
# leftOut holds {CELL/CORNER/FLAVOUR REASON} of each triple of OMIT
proc pils::models::build {triples command {workers {}} {out {}} {omit {}}} {
    variable leftOut {}
    set names [lmap t $triples { join $t / }]
    foreach o $omit {
        if {$o ni $names} { error "pils: $o is listed as left out, and the build asks for no such cell, corner and flavour" }
    }
    set parts {}
    set jobs {}
    set shifters {}
    set shifterJobs {}
    set latches {}
    set latchJobs {}
    foreach s [sessions $triples] {
        lassign $s cell flavour corners
        lassign [job $cell $flavour $corners] c j
        lappend parts [list $c $corners]
        lappend jobs $j
        if {[pils::cell::is_latch $c]} {
            lappend latchJobs [constraint_job $c $corners]
            lappend latches [expr {[llength $parts] - 1}]
        }
        # a level shifter's direction and input-rail floor at each corner
        if {[dict get $c level_shifter] ne ""} {
            foreach cn $corners {
                lappend shifterJobs [pils::shifter::job $c [pils::corner::get $cn]]
                lappend shifters [list $c $cn]
            }
        }
    }
    set all [pils::run::batch [concat $jobs $latchJobs $shifterJobs] $workers]
    set results [lrange $all 0 [llength $parts]-1]
    set constraints {}
    foreach n $latches r [lrange $all [llength $parts] [expr {[llength $parts] + [llength $latchJobs] - 1}]] {
        dict set constraints $n $r
    }
    set measured {}
    foreach s $shifters r [lrange $all [expr {[llength $parts] + [llength $latchJobs]}] end] {
        lassign $s c cn
        dict set measured [list [dict get $c name] [dict get $c flavour] $cn] [pils::shifter::judge $r $c [pils::corner::get $cn]]
    }
    set written {}
    set n -1
    foreach p $parts r $results {
        incr n
        lassign $p c corners
        # one transient per grid point, arc and side state, both edges in it (design review R3.2),
        # and one that sets each held state
        set g [pils::table::grid [dict get $c name]]
        set states 0
        foreach a [dict get $c arcs] { incr states [llength [dict get $a states]] }
        set held [llength [lsearch -all -inline [lmap st [dict get $c states] { pils::cell::held $c $st }] 1]]
        set want [expr {[llength [dict get $g input_net_transition]] * [llength [dict get $g total_output_net_capacitance]] * $states + $held}]
        if {[dict get $r transients] != $want} {
            error "pils: [dict get $r deck] ran [dict get $r transients] transients; its grid and arcs ask for $want"
        }
        set cons [expr {[dict exists $constraints $n] ? [dict get $constraints $n] : {}}]
        if {[dict size $cons]} {
            dict set cons delay_limit [dict get [session_corner $corners] delay_limit]
            # each setup and hold entry: both bracket ends and every bisection step
            set want [expr {4 * [llength [dict get $g related_pin_transition]] * [llength [dict get $g constrained_pin_transition]] *
                (int([pils::corner::limit constraint_steps]) + 2)}]
            if {[dict get $cons transients] != $want} {
                error "pils: [dict get $cons deck] ran [dict get $cons transients] transients; its grid and bisection ask for $want"
            }
        }
        foreach cn $corners {
            set corner [pils::corner::get $cn]
            set triple "[dict get $c name]/$cn/[dict get $c flavour]"
            set apart 0
            if {$triple in $omit} {
                if {[catch {pils::table::figures $c $corner $r $cons} reason]} {
                    lappend leftOut [list $triple $reason]
                    continue
                }
                # A part that measures in full here is left out for its leakage check; it is written
                # under build/omitted, where pils leakage --check finds it and fails once it passes.
                lappend leftOut [list $triple "measures in full; its file is under build/omitted for the leakage check"]
                set apart 1
            }
            set fig [pils::table::figures $c $corner $r $cons]
            set k [list [dict get $c name] [dict get $c flavour] $cn]
            if {[dict exists $measured $k]} {
                set m [dict get $measured $k]
                if {[dict get $m reason] ne ""} {
                    error "pils: [dict get $c name] at $cn ([dict get $c flavour]) has no level_shifter_type: [dict get $m reason]"
                }
                if {[dict get $m level_shifter_type] eq ""} {
                    error "pils: [dict get $c name] at $cn ([dict get $c flavour]) shifts in neither direction"
                }
                dict set fig level_shifter_type [dict get $m level_shifter_type]
                dict set fig input_voltage_range [dict get $m input_voltage_range]
            }
            if {$apart} {
                pils::liberty::write $c $corner $fig $command [omitted_dir]
                continue
            }
            lappend written [pils::liberty::write $c $corner $fig $command $out]
        }
    }
    return $written
}

# where the file of a left-out part that measured in full is written
proc pils::models::omitted_dir {} { return [file join $::pils::root build omitted] }
