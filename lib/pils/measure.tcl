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

proc pils::measure::read_arc {text where log} {
    set r [parse $text $where]
    expect_transients $log [llength [dict get $r points]] points $where
    return $r
}

proc pils::measure::arc_schema {} {
    set edge {obj {window n start n switched n final n delay n slew n charge {map n}}}
    return [list obj [dict create \
        states {list {obj {state n current {map n} level {map n} solves {list {obj {gmin n current {map n} level {map n}}}}}}} \
        points [list list [list obj [dict create related_pin s pin s state n input_net_transition n \
            total_output_net_capacitance n edges [list map $edge]]]]]]
}

pils::run::bench arc pils::measure::read_arc [pils::measure::arc_schema]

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
