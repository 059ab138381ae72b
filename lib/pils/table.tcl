# ==================================================================================================
# table.tcl: grids, tables and the figures Liberty needs
# ==================================================================================================

namespace eval pils::table {
    variable grids {}
}

# ---- grids ---------------------------------------------------------------------------------------

proc pils::table::GridCmd {cell body} {
    variable grids
    if {[dict exists $grids $cell]} { error "grid $cell is given twice" }
    set g {}
    foreach {k v} $body {
        if {$k ni {input_net_transition total_output_net_capacitance related_pin_transition constrained_pin_transition}} {
            error "grid $cell: unknown axis $k"
        }
        set prev -1
        foreach x $v {
            if {![string is double -strict $x] || $x < 0 || $x <= $prev} {
                error "grid $cell: $k must rise and hold numbers"
            }
            set prev $x
        }
        if {[llength $v] < 2} { error "grid $cell: $k needs two points or more" }
        dict set g $k $v
    }
    foreach k {input_net_transition total_output_net_capacitance} {
        if {![dict exists $g $k]} { error "grid $cell lacks $k" }
    }
    # a latch's setup and hold take both constraint axes or neither
    if {[dict exists $g related_pin_transition] != [dict exists $g constrained_pin_transition]} {
        error "grid $cell: related_pin_transition and constrained_pin_transition come together"
    }
    dict set grids $cell $g
}

proc pils::table::load_grids {{file {}}} {
    variable grids {}
    if {$file eq ""} { set file [file join $::pils::root spec grids.tcl] }
    pils::corner::Source $file {grid pils::table::GridCmd}
}

# grid CELL -> {input_net_transition {...} total_output_net_capacitance {...}}, library units
proc pils::table::grid {cell} {
    variable grids
    if {![dict size $grids]} { load_grids }
    if {![dict exists $grids $cell]} { error "pils: spec/grids.tcl has no grid for $cell (run pils refine)" }
    return [dict get $grids $cell]
}

proc pils::table::set_grid {cell g} {
    variable grids
    if {![dict size $grids] && [file exists [file join $::pils::root spec grids.tcl]]} { load_grids }
    dict set grids $cell $g
}

proc pils::table::all_grids {} {
    variable grids
    if {![dict size $grids]} { load_grids }
    return $grids
}

# ---- interpolation -------------------------------------------------------------------------------

# A table is {index_1 {...} index_2 {...} values {ROW ...}}, one row per index_1 value. Past
# either end the last interval is extrapolated, as Liberty readers do.
proc pils::table::Segment {index x} {
    set n [llength $index]
    if {$n < 2} { error "pils: an index needs two points or more" }
    set i 0
    while {$i < $n - 2 && $x > [lindex $index [expr {$i + 1}]]} { incr i }
    set x0 [lindex $index $i]
    set x1 [lindex $index [expr {$i + 1}]]
    return [list $i [expr {($x - $x0) / double($x1 - $x0)}]]
}

proc pils::table::bilinear {t x y} {
    set i1 [dict get $t index_1]
    set i2 [dict get $t index_2]
    set v [dict get $t values]
    if {[llength $v] != [llength $i1]} { error "pils: a table has [llength $v] rows for [llength $i1] index_1 values" }
    foreach row $v {
        if {[llength $row] != [llength $i2]} { error "pils: a table row has [llength $row] values for [llength $i2] index_2 values" }
    }
    lassign [Segment $i1 $x] i fx
    lassign [Segment $i2 $y] j fy
    set a [lindex $v $i $j]
    set b [lindex $v $i [expr {$j + 1}]]
    set c [lindex $v [expr {$i + 1}] $j]
    set d [lindex $v [expr {$i + 1}] [expr {$j + 1}]]
    return [expr {$a * (1 - $fx) * (1 - $fy) + $b * (1 - $fx) * $fy + $c * $fx * (1 - $fy) + $d * $fx * $fy}]
}

# refinement rule: past the margin (share of the direct value) and the floor
proc pils::table::misses {direct interpolated margin floor} {
    set err [expr {abs($interpolated - $direct)}]
    return [expr {$err > $margin * abs($direct) && $err > $floor}]
}

# ---- the slowest side state ----------------------------------------------------------------------

# slowest CANDIDATES WHERE -> the candidate of greatest delay; one that did not switch fails
proc pils::table::slowest {candidates where} {
    if {![llength $candidates]} { error "pils: $where: no side state was measured" }
    set best {}
    foreach c $candidates {
        if {![dict exists $c delay]} { error "pils: $where: the output did not switch in side state [dict get $c state]" }
        if {$best eq "" || [dict get $c delay] > [dict get $best delay]} { set best $c }
    }
    return $best
}

# arc_loop.sp's switched rule, to check each point's flag
proc pils::table::switched_rule {edge start final lo hi} {
    set share [pils::corner::limit settle_share]
    set nearLow [expr {$lo + $share * ($hi - $lo)}]
    set nearHigh [expr {$hi - $share * ($hi - $lo)}]
    if {$edge eq "rise"} { return [expr {$start < $nearLow && $final > $nearHigh}] }
    if {$edge eq "fall"} { return [expr {$start > $nearHigh && $final < $nearLow}] }
    error "pils: an edge is rise or fall, not '$edge'"
}

# ---- energy and pin capacitance ------------------------------------------------------------------

# dc_currents C RESULT LEVELS -> {PORT A} of that DC state (a closed latch's LEVELS give its outputs)
proc pils::table::dc_currents {c result levels} {
    set want [pils::cell::when_text [pils::cell::state_of $c $levels]]
    foreach st [dict get $c states] m [dict get $result states] {
        if {[pils::cell::when_text $st] eq $want} { return [dict get $m current] }
    }
    error "pils: [dict get $c name]: no DC state $want was measured"
}

proc pils::table::Ordered {c levels} {
    set out {}
    foreach pin [dict get $c inputs] {
        if {![dict exists $levels $pin]} { error "pils: [dict get $c name]: no level for input $pin" }
        dict set out $pin [dict get $levels $pin]
    }
    return $out
}

# Internal energy of an edge (J): each rail above 0 V gives V x (charge delivered over the window
# less its DC current in the state after the edge x the window); on a rising output the charge
# that the load took from its rail, C x V_rail x (final - start), is taken off too. ngspice gives a
# source's current into its positive node, so a supply that delivers shows a negative current.
proc pils::table::edge_energy {edge rails dc {load {}}} {
    set e 0.0
    set dt [dict get $edge window]
    dict for {port v} $rails {
        if {$v <= 0} continue
        if {![dict exists $edge charge $port]} { error "pils: no charge of rail $port was measured" }
        if {![dict exists $dc $port]} { error "pils: no DC current of rail $port was measured" }
        set q [dict get $edge charge $port]
        set i [dict get $dc $port]
        set e [expr {$e - $v * ($q - $i * $dt)}]
    }
    if {[dict size $load]} {
        set rise [expr {[dict get $load final] - [dict get $load start]}]
        set e [expr {$e - [dict get $load cap] * [dict get $rails [dict get $load rail]] * $rise}]
    }
    return $e
}

# charge over swing, DC current out (F)
proc pils::table::pin_capacitance {edge pin swing dc} {
    if {![dict exists $edge charge $pin]} { error "pils: no charge of pin $pin was measured" }
    if {![dict exists $dc $pin]} { error "pils: no DC current of pin $pin was measured" }
    set q [dict get $edge charge $pin]
    return [expr {abs($q - [dict get $dc $pin] * [dict get $edge window]) / double($swing)}]
}

# ---- from results to figures ---------------------------------------------------------------------

# measured C CORNER RESULT SLEWS CAPS -> {{RELATED PIN EDGE} {delay T slew T energy T input_edge E
# capacitance {C ...}}}, tables in library units from the slowest side state
proc pils::table::measured {c corner result slews caps} {
    set u [dict get $corner header units]
    set tu [dict get $u time]
    set cu [dict get $u capacitive_load]
    set eu [expr {$cu * [dict get $u voltage] ** 2}]
    set derate [dict get $corner header slew_derate_from_library]
    set rails [pils::cell::rails $c $corner]
    set where "[dict get $c name] at [dict get $corner name] ([dict get $c flavour])"
    set byKey {}
    foreach p [dict get $result points] {
        set si [Nearest $slews [expr {[dict get $p input_net_transition] / $tu}]]
        set ci [Nearest $caps [expr {[dict get $p total_output_net_capacitance] / $cu}]]
        dict lappend byKey [list [dict get $p related_pin] [dict get $p pin] $si $ci] $p
    }
    set out {}
    foreach a [dict get $c arcs] {
        set rel [dict get $a related]
        set pin [dict get $a pin]
        lassign [pils::cell::swing $c $corner $pin] olo ohi
        lassign [pils::cell::swing $c $corner $rel] ilo ihi
        set outRail [dict get $c pins $pin related_power_pin]
        set opening [expr {[dict get $a timing_type] eq "rising_edge"}]
        # input level after the edge
        if {$opening || [dict get $a sense] eq "positive_unate"} {
            array set inLevel {rise 1 fall 0}
        } else {
            array set inLevel {rise 0 fall 1}
        }
        if {$opening} { array set inLevel {rise 1 fall 1} }
        foreach edge {rise fall} {
            set D {}; set S {}; set P {}; set C {}
            for {set i 0} {$i < [llength $slews]} {incr i} {
                set dr {}; set sr {}; set pr {}
                for {set j 0} {$j < [llength $caps]} {incr j} {
                    set k [list $rel $pin $i $j]
                    if {![dict exists $byKey $k]} {
                        error "pils: $where: $rel to $pin has no point at input_net_transition [lindex $slews $i], total_output_net_capacitance [lindex $caps $j]"
                    }
                    set cands {}
                    foreach p [dict get $byKey $k] {
                        set e [dict get $p edges $edge]
                        if {[switched_rule $edge [dict get $e start] [dict get $e final] $olo $ohi] != [dict get $e switched]} {
                            error "pils: $where: $rel to $pin $edge at ([lindex $slews $i], [lindex $caps $j]): the deck's switched flag [dict get $e switched] disagrees with its levels [dict get $e start] V to [dict get $e final] V"
                        }
                        set cand [dict create state [dict get $p state] edge $e]
                        if {[dict get $e switched]} { dict set cand delay [dict get $e delay] }
                        lappend cands $cand
                    }
                    set w [slowest $cands "$where $rel to $pin $edge at ([lindex $slews $i], [lindex $caps $j])"]
                    set e [dict get $w edge]
                    lappend dr [expr {[dict get $e delay] / $tu}]
                    lappend sr [expr {[dict get $e slew] / $derate / $tu}]
                    set side [lindex [dict get $a states] [dict get $w state]]
                    if {$opening} { set side [dict get $a edge_states $edge] }
                    set dc [dc_currents $c $result [dict merge $side [dict create $rel $inLevel($edge)]]]
                    set load {}
                    if {$edge eq "rise"} {
                        set load [dict create rail $outRail cap [expr {[lindex $caps $j] * $cu}] \
                            start [dict get $e start] final [dict get $e final]]
                    }
                    lappend pr [expr {[edge_energy $e $rails $dc $load] / $eu}]
                    if {$j == 0} {
                        lappend C [expr {[pin_capacitance $e $rel [expr {$ihi - $ilo}] $dc] / $cu}]
                    }
                }
                lappend D $dr; lappend S $sr; lappend P $pr
            }
            set inEdge [expr {[dict get $a sense] eq "positive_unate" ? $edge : ($edge eq "rise" ? "fall" : "rise")}]
            if {$opening} { set inEdge rise }
            dict set out [list $rel $pin $edge] [dict create \
                delay [dict create index_1 $slews index_2 $caps values $D] \
                slew [dict create index_1 $slews index_2 $caps values $S] \
                energy [dict create index_1 $slews index_2 $caps values $P] \
                input_edge $inEdge capacitance $C]
        }
        if {$opening} {
            dict set out [list $rel $pin close] [dict create input_edge fall \
                capacitance [closing_capacitance $c $corner $result $a $byKey [llength $slews] $where]]
        }
    }
    return $out
}

# closing_capacitance C CORNER RESULT ARC BYKEY SLEWS WHERE -> {C ...} (F) of the enable's closing
# edges at the lightest load, one per slew and edge; the DC state after each holds the level it closed on
proc pils::table::closing_capacitance {c corner result a byKey nslews where} {
    set cu [dict get $corner header units capacitive_load]
    set rel [dict get $a related]
    set pin [dict get $a pin]
    set data [dict get $c latch_group data_in]
    lassign [pils::cell::swing $c $corner $rel] ilo ihi
    set out {}
    for {set i 0} {$i < $nslews} {incr i} {
        foreach p [dict get $byKey [list $rel $pin $i 0]] {
            if {![dict exists $p closes] || [llength [dict get $p closes]] != 2} {
                error "pils: $where: $rel to $pin at slew index $i printed [expr {[dict exists $p closes] ? [llength [dict get $p closes]] : 0}] closing edges, not 2"
            }
            foreach cl [dict get $p closes] {
                set held [dict get $cl held]
                set levels [dict create $data [dict get $a edge_states [expr {$held ? "rise" : "fall"}] $data] $rel 0 $pin $held]
                set dc [dc_currents $c $result $levels]
                set e [dict create window [dict get $cl window] charge [dict create $rel [dict get $cl charge]]]
                lappend out [expr {[pin_capacitance $e $rel [expr {$ihi - $ilo}] $dc] / $cu}]
            }
        }
    }
    return $out
}

# capacitances C MEASURED WHERE -> {PIN {rise C fall C}}: mean over slews at the lightest load
proc pils::table::capacitances {c m where} {
    set by {}
    dict for {k t} $m {
        lassign $k rel pin edge
        foreach v [dict get $t capacitance] { dict lappend by [list $rel [dict get $t input_edge]] $v }
    }
    set out {}
    foreach pin [dict get $c inputs] {
        foreach e {rise fall} {
            if {![dict exists $by [list $pin $e]]} { error "pils: $where: no $e edge of input $pin was measured" }
            set l [dict get $by [list $pin $e]]
            dict set out $pin $e [expr {[tcl::mathop::+ {*}$l] / double([llength $l])}]
        }
    }
    return $out
}

# figures C CORNER RESULT ?CONSTRAINTS? -> dict arcs capacitance leakage cell_leakage_power
# constraints, in library units; a latch's CONSTRAINTS is the result of its constraint deck
proc pils::table::figures {c corner result {constraints {}}} {
    set g [grid [dict get $c name]]
    set where "[dict get $c name] at [dict get $corner name] ([dict get $c flavour])"
    set m [measured $c $corner $result [dict get $g input_net_transition] [dict get $g total_output_net_capacitance]]
    set arcs {}
    foreach a [dict get $c arcs] {
        set rel [dict get $a related]
        set pin [dict get $a pin]
        set tables {}
        foreach edge {rise fall} {
            set t [dict get $m [list $rel $pin $edge]]
            dict set tables cell_$edge [dict get $t delay]
            dict set tables ${edge}_transition [dict get $t slew]
            dict set tables ${edge}_power [dict get $t energy]
        }
        lappend arcs [dict create related $rel pin $pin sense [dict get $a sense] timing_type [dict get $a timing_type] tables $tables]
    }
    set capacitance [capacitances $c $m $where]
    lassign [leakage $c $corner $result] leak cellLeak
    set cons {}
    if {[pils::cell::is_latch $c]} {
        if {![dict size $constraints]} { error "pils: $where: a latch needs its constraint deck's result" }
        set cons [constraint_tables $c $corner $constraints]
    }
    return [dict create arcs $arcs capacitance $capacitance leakage $leak cell_leakage_power $cellLeak constraints $cons]
}

# ---- setup and hold ------------------------------------------------------------------------------

# constraint_pass KIND NEW LOW HIGH RUN REF -> 0|1, the rule of decks/constraint_loop.sp. NEW is
# the output level that the data edge sends in; REF is the delay of run 0 (setup only).
proc pils::table::constraint_pass {kind new low high run ref} {
    set share [pils::corner::limit settle_share]
    set band [expr {$share * ($high - $low)}]
    if {$kind eq "setup"} {
        set end [dict get $run q_end]
        set there [expr {$new ? $end > $high - $band : $end < $low + $band}]
        if {!$there} { return 0 }
        if {![dict exists $run delay]} { error "run [dict get $run run] took the new level and gives no delay" }
        return [expr {[dict get $run delay] <= (1 + [pils::corner::limit constraint_pushout]) * $ref}]
    }
    if {$kind eq "hold"} {
        set x [dict get $run q_extreme]
        return [expr {$new ? $x < $low + $band : $x > $high - $band}]
    }
    error "pils: a constraint is setup or hold, not '$kind'"
}

# constraint_value POINT NEW LOW HIGH REACH WHERE -> {VALUE FAIL} (s): the bisection replayed from
# the printed runs. The bracket's ends must disagree, each run's flag must follow the rule, each
# step must halve the bracket, and the printed value must be the last passing end.
proc pils::table::constraint_value {p new low high reach where} {
    set steps [expr {int([pils::corner::limit constraint_steps])}]
    set kind [dict get $p kind]
    set runs [dict get $p runs]
    set at "$where: [dict get $p kind] of [dict get $p pin] [dict get $p edge] at [dict get $p related_pin] slew [dict get $p related_pin_transition] s, [dict get $p pin] slew [dict get $p constrained_pin_transition] s"
    set tol [expr {1e-5 * $reach}]
    if {abs([dict get $p reach] - $reach) > $tol} { error "pils: $at: the bracket's half width is [dict get $p reach] s, and the corner gives $reach s" }
    if {[llength $runs] != $steps + 2} { error "pils: $at: [llength $runs] runs, and the bisection takes [expr {$steps + 2}]" }
    set pass $reach
    set fail [expr {-$reach}]
    set ref 0
    foreach run $runs {
        set k [dict get $run run]
        set want [expr {$k == 0 ? $pass : ($k == 1 ? $fail : ($pass + $fail) / 2.0)}]
        set x [dict get $run offset]
        if {abs($x - $want) > $tol} { error "pils: $at: run $k is at $x s, and the bisection asks for $want s" }
        if {$k == 0 && $kind eq "setup"} {
            if {![dict exists $run delay]} {
                error "pils: $at: with the data edge at the bracket's passing end the output does not take the new level (q_end [dict get $run q_end] V)"
            }
            set ref [dict get $run delay]
        }
        set ok [constraint_pass $kind $new $low $high $run $ref]
        if {$ok != [dict get $run pass]} { error "pils: $at: run $k: the deck's pass flag [dict get $run pass] disagrees with the rule ($ok)" }
        if {$k == 0 && !$ok} { error "pils: $at: the bracket's ends agree: both fail (run 0 at +$reach s fails)" }
        if {$k == 1 && $ok} { error "pils: $at: the bracket's ends agree: both pass (run 1 at -$reach s passes)" }
        if {$k >= 2} {
            if {$ok} { set pass $x } else { set fail $x }
        }
    }
    foreach {key v} [list value $pass fail_offset $fail] {
        if {abs([dict get $p $key] - $v) > $tol} { error "pils: $at: the deck's $key [dict get $p $key] s is not the bisection's $v s" }
    }
    return [list $pass $fail]
}

# constraint_tables C CORNER RESULT -> {{KIND EDGE} {index_1 {...} index_2 {...} values {...} fail {...}}},
# library units; index_1 is related_pin_transition (the enable), index_2 constrained_pin_transition.
# A session shared by corners ran with the longest delay_limit of them, which RESULT then gives.
proc pils::table::constraint_tables {c corner result} {
    if {[dict exists $result delay_limit]} { dict set corner delay_limit [dict get $result delay_limit] }
    set tu [dict get $corner header units time]
    set g [grid [dict get $c name]]
    set related [dict get $g related_pin_transition]
    set constrained [dict get $g constrained_pin_transition]
    set pin [lindex [dict get $c outputs] 0]
    lassign [pils::cell::swing $c $corner $pin] low high
    set where "[dict get $c name] at [dict get $corner name] ([dict get $c flavour])"
    set by {}
    foreach p [dict get $result points] {
        set i [Nearest $related [expr {[dict get $p related_pin_transition] / $tu}]]
        set j [Nearest $constrained [expr {[dict get $p constrained_pin_transition] / $tu}]]
        set k [list [dict get $p kind] [dict get $p edge] $i $j]
        if {[dict exists $by $k]} { error "pils: $where: [lrange $k 0 1] at ($i, $j) was printed twice" }
        dict set by $k $p
    }
    set out {}
    foreach kind {setup hold} {
        foreach edge {rise fall} {
            set new [pils::cell::latch_output $c $pin [expr {$edge eq "rise"}]]
            set V {}; set F {}
            for {set i 0} {$i < [llength $related]} {incr i} {
                set row {}; set frow {}
                for {set j 0} {$j < [llength $constrained]} {incr j} {
                    if {![dict exists $by [list $kind $edge $i $j]]} {
                        error "pils: $where: no $kind of the $edge data edge at related_pin_transition [lindex $related $i], constrained_pin_transition [lindex $constrained $j]"
                    }
                    set p [dict get $by [list $kind $edge $i $j]]
                    set ramps [expr {([dict get $p related_pin_transition] + [dict get $p constrained_pin_transition]) *
                        [dict get $corner header slew_derate_from_library] /
                        ([dict get $corner header thresholds slew_upper_threshold_pct_rise] - [dict get $corner header thresholds slew_lower_threshold_pct_rise])}]
                    set reach [expr {$ramps / 2.0 + [pils::deck::constraint_reach $corner]}]
                    lassign [constraint_value $p $new $low $high $reach $where] v f
                    lappend row [expr {$v / $tu}]
                    lappend frow [expr {$f / $tu}]
                }
                lappend V $row; lappend F $frow
            }
            dict set out [list $kind $edge] [dict create index_1 $related index_2 $constrained values $V fail $F]
        }
    }
    if {[dict size $by] != 4 * [llength $related] * [llength $constrained]} {
        error "pils: $where: [dict size $by] constraint points were printed for [expr {4 * [llength $related] * [llength $constrained]}]"
    }
    return $out
}

proc pils::table::Nearest {index x} {
    set best -1
    set bd 0
    set i 0
    foreach v $index {
        set d [expr {abs($v - $x)}]
        if {$best < 0 || $d < $bd} { set best $i; set bd $d }
        incr i
    }
    if {abs([lindex $index $best] - $x) > 1e-6 * max(abs($x), 1e-30)} {
        error "pils: a point at $x lies on no index value of the grid ($index)"
    }
    return $best
}

# leakage C CORNER RESULT -> {{when W pg {PORT P} total P} ...} and the mean, in leakage_power_unit;
# each state's output levels are checked against the function on the way. Each rail's current is
# taken to gmin = 0 from the state's three solves (pils::leakage::pick); a gmin-limited one fails.
proc pils::table::leakage {c corner result} {
    set pu [dict get $corner header units leakage_power]
    set rails [pils::cell::rails $c $corner]
    set states [dict get $c states]
    set where "[dict get $c name] at [dict get $corner name] ([dict get $c flavour])"
    set measured [dict get $result states]
    if {[llength $measured] != [llength $states]} {
        error "pils: $where: [llength $measured] DC states measured for [llength $states] input states"
    }
    set out {}
    set total 0.0
    set n 0
    foreach st $states m $measured {
        if {[dict get $m state] != $n} { error "pils: $where: DC state [dict get $m state] stands where state $n belongs" }
        incr n
        foreach pin [dict get $c outputs] {
            set want [pils::cell::output_level $c $pin $st]
            lassign [pils::cell::swing $c $corner $pin] lo hi
            set v [dict get $m level $pin]
            set share [pils::corner::limit settle_share]
            set got [expr {$v <= $lo + $share * ($hi - $lo) ? 0 : ($v >= $hi - $share * ($hi - $lo) ? 1 : "x")}]
            if {$got ne $want} {
                error "pils: $where: at [pils::cell::when_text $st] $pin is $v V; the function [dict get $c pins $pin function] gives $want"
            }
        }
        set pg {}
        set sum 0.0
        set solves [dict get $m solves]
        dict for {port v} $rails {
            if {$v <= 0} continue
            set series {}
            foreach solve $solves {
                if {![dict exists $solve current $port]} { error "pils: $where: no current of $port in state [dict get $m state]" }
                lappend series [dict get $solve current $port]
            }
            set picked [pils::leakage::pick [lmap solve $solves { dict get $solve gmin }] $series]
            if {[dict get $picked method] eq "limited"} {
                error "pils: $where: at [pils::cell::when_text $st] the current of $port is gmin-limited ([join [lmap i $series { format %.4g $i }] {, }] A at gmin [join [lmap solve $solves { dict get $solve gmin }] {, }] S); no leakage_power is written"
            }
            set p [expr {$v * -[dict get $picked value] / $pu}]
            dict set pg $port $p
            set sum [expr {$sum + $p}]
        }
        lappend out [dict create when [pils::cell::when_text $st] pg $pg total $sum]
        set total [expr {$total + $sum}]
    }
    return [list $out [expr {$total / [llength $states]}]]
}
