# ==================================================================================================
# measure.tcl: readers of what the decks print
# ==================================================================================================

namespace eval pils::measure {}

proc pils::measure::Fail {where msg} { error "pils: $where: $msg" }

proc pils::measure::Number {where line value} {
    if {[regexp -nocase {nan|inf} $value] || ![string is double -strict $value]} {
        Fail $where "'$line' does not give a finite number"
    }
    return [expr {double($value)}]
}

# ---- lines of any bench --------------------------------------------------------------------------

# lines TEXT WHERE BENCH -> list of {N NAME VALUE}, the lines between "bench = BENCH" and
# "pils_done = 1". A line of another form, another bench or a missing pils_done fails.
proc pils::measure::lines {text where bench} {
    set all [split [string trimright $text \n] \n]
    if {![llength $all] || [lindex $all 0] eq ""} { Fail $where "nothing was printed" }
    if {[lindex $all 0] ne "bench = $bench"} { Fail $where "line 1 '[lindex $all 0]' is not 'bench = $bench'" }
    set out {}
    set n 1
    set done 0
    foreach line [lrange $all 1 end] {
        incr n
        if {$done} { Fail $where "line $n '$line' follows pils_done" }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$} $line -> name value]} {
            Fail $where "line $n '$line' is not of the form 'name = value'"
        }
        if {$name eq "pils_done"} {
            if {$value ne "1"} { Fail $where "pils_done is '$value'" }
            set done 1
            continue
        }
        lappend out [list $n $name $value]
    }
    if {!$done} { Fail $where "the deck ended without pils_done = 1" }
    return $out
}

# ---- arc bench -----------------------------------------------------------------------------------

# parse TEXT WHERE -> dict bench states points, in SI units as ngspice printed them.
#   states: {state N current {PORT A} level {PIN V} solves {{gmin G current {PORT A} level {PIN V}} ...}};
#           current and level are the first solve's, at the deck's own gmin
#   points: {related_pin pin state input_net_transition total_output_net_capacitance
#            edges {rise EDGE fall EDGE}}, EDGE: window start switched final ?delay slew? charge {PORT C}
proc pils::measure::parse {text where} {
    set states {}
    set points {}
    set cur {}
    set kind ""
    set edge ""
    foreach l [lines $text $where arc] {
        lassign $l n name value
        set line "$name = $value"
        switch -regexp -matchvar m -- $name {
            {^related_pin$} {
                Close $where kind cur edge states points
                set kind point
                set cur [dict create related_pin $value edges {}]
            }
            {^pin$} {
                if {$kind ne "point" || [dict exists $cur pin]} { Fail $where "line $n '$line' is out of place" }
                dict set cur pin $value
            }
            {^state$} {
                if {![string is integer -strict $value] || $value < 0} { Fail $where "line $n '$line': a state is a count" }
                if {$kind eq "point" && ![dict exists $cur state]} {
                    dict set cur state $value
                } else {
                    Close $where kind cur edge states points
                    set kind state
                    set cur [dict create state $value current {} level {} solves {}]
                }
            }
            {^held$} {
                if {$kind ne "state" || [llength [dict get $cur solves]] || [dict exists $cur held] || $value ne "1"} {
                    Fail $where "line $n '$line' is out of place"
                }
                dict set cur held 1
            }
            {^close_held$} {
                if {$kind ne "point" || $value ni {0 1}} { Fail $where "line $n '$line' is out of place" }
                dict lappend cur closes [dict create held $value]
            }
            {^close_(window|charge)$} {
                if {$kind ne "point" || ![dict exists $cur closes] || [dict exists [lindex [dict get $cur closes] end] [lindex $m 1]]} {
                    Fail $where "line $n '$line' is out of place"
                }
                set v [Number $where $line $value]
                if {[lindex $m 1] eq "window" && $v <= 0} { Fail $where "line $n '$line': a window must be positive" }
                set last [lindex [dict get $cur closes] end]
                dict set last [lindex $m 1] $v
                dict set cur closes [lreplace [dict get $cur closes] end end $last]
            }
            {^solve$} {
                if {$kind ne "state"} { Fail $where "line $n '$line' is out of place" }
                dict lappend cur solves [dict create gmin [Number $where $line $value] current {} level {}]
            }
            {^(input_net_transition|total_output_net_capacitance)$} {
                if {$kind ne "point" || $edge ne "" || [dict exists $cur $name]} { Fail $where "line $n '$line' is out of place" }
                set v [Number $where $line $value]
                if {$v < 0} { Fail $where "line $n '$line' is negative" }
                dict set cur $name $v
            }
            {^edge$} {
                if {$kind ne "point" || $value ni {rise fall} || [dict exists $cur edges $value]} {
                    Fail $where "line $n '$line' is out of place"
                }
                set edge $value
                dict set cur edges $edge [dict create charge {}]
            }
            {^switched$} {
                if {$edge eq "" || [dict exists $cur edges $edge switched]} { Fail $where "line $n '$line' is out of place" }
                if {$value ni {0 1}} { Fail $where "line $n '$line': switched is 0 or 1" }
                dict set cur edges $edge switched $value
            }
            {^window$} {
                if {$edge eq "" || [dict exists $cur edges $edge window]} { Fail $where "line $n '$line' is out of place" }
                set v [Number $where $line $value]
                if {$v <= 0} { Fail $where "line $n '$line': a window must be positive" }
                dict set cur edges $edge window $v
            }
            {^(start|final)$} {
                if {$edge eq "" || [dict exists $cur edges $edge $name]} { Fail $where "line $n '$line' is out of place" }
                dict set cur edges $edge $name [Number $where $line $value]
            }
            {^cell_(rise|fall)$} {
                if {$edge ne [lindex $m 1] || [dict exists $cur edges $edge delay]} { Fail $where "line $n '$line' is out of place" }
                if {![dict exists $cur edges $edge switched] || [dict get $cur edges $edge switched] != 1} {
                    Fail $where "line $n '$line' gives a delay for an output that did not switch"
                }
                dict set cur edges $edge delay [Number $where $line $value]
            }
            {^(rise|fall)_slew$} {
                if {$edge ne [lindex $m 1] || [dict exists $cur edges $edge slew]} { Fail $where "line $n '$line' is out of place" }
                if {![dict exists $cur edges $edge switched] || [dict get $cur edges $edge switched] != 1} {
                    Fail $where "line $n '$line' gives a slew for an output that did not switch"
                }
                set v [Number $where $line $value]
                if {$v <= 0} { Fail $where "line $n '$line': a slew must be positive" }
                dict set cur edges $edge slew $v
            }
            {^charge_([A-Za-z0-9_]+)$} {
                if {$edge eq "" || [dict exists $cur edges $edge charge [lindex $m 1]]} {
                    Fail $where "line $n '$line' is out of place"
                }
                dict set cur edges $edge charge [lindex $m 1] [Number $where $line $value]
            }
            {^(current|level)_([A-Za-z0-9_]+)$} {
                if {$kind ne "state" || ![llength [dict get $cur solves]]} { Fail $where "line $n '$line' is out of place" }
                set solve [lindex [dict get $cur solves] end]
                if {[dict exists $solve [lindex $m 1] [lindex $m 2]]} { Fail $where "line $n '$line' is out of place" }
                dict set solve [lindex $m 1] [lindex $m 2] [Number $where $line $value]
                dict set cur solves [lreplace [dict get $cur solves] end end $solve]
                if {[llength [dict get $cur solves]] == 1} { dict set cur [lindex $m 1] [lindex $m 2] [Number $where $line $value] }
            }
            default {
                Fail $where "line $n '$line' is not a line this bench prints"
            }
        }
    }
    Close $where kind cur edge states points
    return [dict create bench arc states $states points $points]
}

proc pils::measure::Close {where kv cv ev sv pv} {
    upvar 1 $kv kind $cv cur $ev edge $sv states $pv points
    if {$kind eq "state"} {
        if {![llength [dict get $cur solves]]} { Fail $where "state [dict get $cur state] printed no solve" }
        foreach solve [dict get $cur solves] {
            if {![dict size [dict get $solve current]] || ![dict size [dict get $solve level]]} {
                Fail $where "state [dict get $cur state] lacks its currents or levels at gmin [dict get $solve gmin] S"
            }
        }
        lappend states $cur
    } elseif {$kind eq "point"} {
        set what "point [dict get $cur related_pin]"
        foreach k {pin state input_net_transition total_output_net_capacitance} {
            if {![dict exists $cur $k]} { Fail $where "$what lacks $k" }
        }
        foreach e {rise fall} {
            if {![dict exists $cur edges $e]} { Fail $where "$what lacks its $e edge" }
            set d [dict get $cur edges $e]
            foreach k {window start switched final} {
                if {![dict exists $d $k]} { Fail $where "$what $e lacks $k" }
            }
            if {[dict get $d switched] == 1} {
                foreach k {delay slew} {
                    if {![dict exists $d $k]} { Fail $where "$what $e switched and lacks its $k" }
                }
            }
            if {![dict size [dict get $d charge]]} { Fail $where "$what $e lacks charges" }
        }
        if {[dict exists $cur closes]} {
            foreach cl [dict get $cur closes] {
                foreach k {window charge} {
                    if {![dict exists $cl $k]} { Fail $where "$what: the closing edge holding [dict get $cl held] lacks its $k" }
                }
            }
        }
        lappend points $cur
    }
    set kind ""
    set cur {}
    set edge ""
}

# Each point, case or run of a bench is one transient analysis (design review R3.2).
proc pils::measure::expect_transients {log count what where} {
    set n [transients $log]
    if {$n != $count} { Fail $where "the log shows $n transients for $count $what" }
}

# A held state is set by one transient of its own.
proc pils::measure::read_arc {text where log} {
    set r [parse $text $where]
    set held [llength [lsearch -all -inline -index 1 -exact [lmap st [dict get $r states] { list x [dict exists $st held] }] 1]]
    expect_transients $log [expr {[llength [dict get $r points]] + $held}] "points and held states" $where
    return $r
}

proc pils::measure::arc_schema {} {
    set edge {obj {window n start n switched n final n delay n slew n charge {map n}}}
    return [list obj [dict create \
        states {list {obj {state n held n current {map n} level {map n} solves {list {obj {gmin n current {map n} level {map n}}}}}}} \
        points [list list [list obj [dict create related_pin s pin s state n input_net_transition n \
            total_output_net_capacitance n edges [list map $edge] closes {list {obj {held n window n charge n}}}]]]]]
}

pils::run::bench arc pils::measure::read_arc [pils::measure::arc_schema]

# ---- constraint bench ----------------------------------------------------------------------------

# parse_constraint TEXT WHERE -> dict bench points, in SI units as ngspice printed them.
#   points: {kind pin related_pin edge related_pin_transition constrained_pin_transition reach
#            runs {{run K offset T q_end V q_extreme V ?delay T? pass 0|1} ...} value T fail_offset T}
proc pils::measure::parse_constraint {text where} {
    set points {}
    set cur {}
    set run {}
    foreach l [lines $text $where constraint] {
        lassign $l n name value
        set line "$name = $value"
        switch -regexp -- $name {
            {^kind$} {
                if {[dict size $cur]} { lappend points [ClosePoint $where $cur $run]; set run {} }
                if {$value ni {setup hold}} { Fail $where "line $n '$line': a kind is setup or hold" }
                set cur [dict create kind $value runs {}]
            }
            {^(pin|related_pin)$} {
                if {![dict size $cur] || [dict exists $cur $name]} { Fail $where "line $n '$line' is out of place" }
                dict set cur $name $value
            }
            {^edge$} {
                if {![dict size $cur] || [dict exists $cur edge] || $value ni {rise fall}} { Fail $where "line $n '$line' is out of place" }
                dict set cur edge $value
            }
            {^(related_pin_transition|constrained_pin_transition|reach)$} {
                if {![dict size $cur] || [dict exists $cur $name] || [llength [dict get $cur runs]] || [dict size $run]} {
                    Fail $where "line $n '$line' is out of place"
                }
                set v [Number $where $line $value]
                if {$v <= 0} { Fail $where "line $n '$line' must be positive" }
                dict set cur $name $v
            }
            {^run$} {
                if {![dict size $cur] || [dict exists $cur value]} { Fail $where "line $n '$line' is out of place" }
                if {[dict size $run]} { dict lappend cur runs [CloseRun $where $run] }
                if {![string is integer -strict $value] || $value != [llength [dict get $cur runs]]} {
                    Fail $where "line $n '$line': runs count from 0 in order"
                }
                set run [dict create run $value]
            }
            {^(offset|q_end|q_extreme|delay)$} {
                if {![dict size $run] || [dict exists $run $name] || [dict exists $run pass]} { Fail $where "line $n '$line' is out of place" }
                dict set run $name [Number $where $line $value]
            }
            {^pass$} {
                if {![dict size $run] || [dict exists $run pass]} { Fail $where "line $n '$line' is out of place" }
                if {$value ni {0 1}} { Fail $where "line $n '$line': pass is 0 or 1" }
                dict set run pass $value
            }
            {^(value|fail_offset)$} {
                if {![dict size $cur] || [dict exists $cur $name]} { Fail $where "line $n '$line' is out of place" }
                if {[dict size $run]} { dict lappend cur runs [CloseRun $where $run]; set run {} }
                dict set cur $name [Number $where $line $value]
            }
            default {
                Fail $where "line $n '$line' is not a line this bench prints"
            }
        }
    }
    if {[dict size $cur]} { lappend points [ClosePoint $where $cur $run] }
    if {![llength $points]} { Fail $where "no constraint was printed" }
    return [dict create bench constraint points $points]
}

proc pils::measure::CloseRun {where run} {
    foreach k {offset q_end q_extreme pass} {
        if {![dict exists $run $k]} { Fail $where "run [dict get $run run] lacks $k" }
    }
    return $run
}

proc pils::measure::ClosePoint {where cur run} {
    if {[dict size $run]} { dict lappend cur runs [CloseRun $where $run] }
    set what "[dict get $cur kind] point"
    foreach k {pin related_pin edge related_pin_transition constrained_pin_transition reach value fail_offset} {
        if {![dict exists $cur $k]} { Fail $where "$what lacks $k" }
    }
    if {![llength [dict get $cur runs]]} { Fail $where "$what has no run" }
    return $cur
}

proc pils::measure::read_constraint {text where log} {
    set r [parse_constraint $text $where]
    set runs 0
    foreach p [dict get $r points] { incr runs [llength [dict get $p runs]] }
    expect_transients $log $runs runs $where
    return $r
}

proc pils::measure::constraint_schema {} {
    set run {obj {run n offset n q_end n q_extreme n delay n pass n}}
    return [list obj [dict create points [list list [list obj [dict create kind s pin s related_pin s edge s \
        related_pin_transition n constrained_pin_transition n reach n runs [list list $run] value n fail_offset n]]]]]
}

pils::run::bench constraint pils::measure::read_constraint [pils::measure::constraint_schema]

# ---- ngspice logs --------------------------------------------------------------------------------

proc pils::measure::log_errors {text} {
    set out {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y|simulation\(s\) aborted|timestep too small|no such command|singular matrix|is not a valid .* line|unable to open|failed!} $line]} {
            lappend out [string trim $line]
        }
    }
    return $out
}

# An .op prints one data row; a transient prints more.
proc pils::measure::transients {text} {
    # ngspice's notes come on stderr and can land inside a buffered stdout line
    regsub -all {Note: [^\n]*\n} $text {} text
    set n 0
    foreach {- rows} [regexp -all -inline -line {^No\. of Data Rows : (\d+)} $text] {
        if {$rows > 1} { incr n }
    }
    # a transient stopped by a breakpoint (stop after N points) prints no row count
    incr n [llength [regexp -all -inline -line {^tran simulation interrupted$} $text]]
    return $n
}
