# ==================================================================================================
# deck.tcl: deck templates filled for a cell and corner
# ==================================================================================================

namespace eval pils::deck {}

# A fragment's banner (a template that opens with it, not with a title line) is left out: the
# fragment is pasted once per arc and state.
proc pils::deck::template {name} {
    set file [file join $::pils::root decks $name]
    if {![file exists $file]} { error "pils: no deck template decks/$name" }
    set f [open $file r]; set text [read $f]; close $f
    regsub {\A\* =+\n\*[^\n]*\n\* =+\n} $text {} text
    return $text
}

# every @KEY@ filled, and no value without its key
proc pils::deck::fill {name values} {
    set text [template $name]
    set map {}
    dict for {k v} $values {
        if {[string first "@$k@" $text] < 0} { error "pils: decks/$name has no @$k@" }
        lappend map "@$k@" $v
    }
    set text [string map $map $text]
    if {[regexp {@([A-Z_0-9]+)@} $text -> left]} { error "pils: decks/$name: @$left@ is not filled" }
    return $text
}

proc pils::deck::node {port} { return [string tolower $port] }
proc pils::deck::source {port} { return "v[string tolower $port]" }

# SI numbers to 1e-6 relative
proc pils::deck::num {x} { return [format %.9g $x] }

# level LOW HIGH SHARE -> V
proc pils::deck::level {low high share} { return [num [expr {$low + $share * ($high - $low)}]] }

# grid_si CELL CORNER ?AXES? -> {slews (s) loads (F)}
proc pils::deck::grid_si {cell corner {axes {}}} {
    if {[llength $axes]} {
        set g [dict create input_net_transition [lindex $axes 0] total_output_net_capacitance [lindex $axes 1]]
    } else {
        set g [pils::table::grid $cell]
    }
    set u [dict get $corner header units]
    set slews [lmap s [dict get $g input_net_transition] { num [expr {$s * [dict get $u time]}] }]
    set caps [lmap c [dict get $g total_output_net_capacitance] { num [expr {$c * [dict get $u capacitive_load]}] }]
    return [list $slews $caps]
}

# alter lines holding each input of STATE at its rail
proc pils::deck::hold {c corner state} {
    set out {}
    dict for {pin lvl} $state {
        lassign [pils::cell::swing $c $corner $pin] lo hi
        set v [num [expr {$lvl ? $hi : $lo}]]
        # constant PWL, past every window
        lappend out "alter @[source $pin]\[pwl\] = \[ 0 $v 1 $v \]"
    }
    return $out
}

# ---- arc deck ------------------------------------------------------------------------------------

# one .op per input assignment: every source's current, every output's level
proc pils::deck::states_block {c corner results} {
    set out {}
    set n 0
    foreach st [dict get $c states] {
        set alters [hold $c $corner $st]
        # Vectors are named by index, because ngspice's echo drops the spaces around = after a
        # vector whose name holds "gnd".
        set prints {}
        set k 0
        foreach port [concat [dict keys [dict get $c pg]] [dict get $c inputs]] {
            lappend prints "let i_p$k = i([source $port])" \
                "echo \"current_$port = \$&i_p$k\" >> $results"
            incr k
        }
        set k 0
        foreach pin [dict get $c outputs] {
            lappend prints "let l_o$k = v([node $pin])" \
                "echo \"level_$pin = \$&l_o$k\" >> $results"
            incr k
        }
        append out [fill state_op.sp [dict create STATE $n WHEN [pils::cell::when_text $st] \
            ALTERS [join $alters \n] PRINTS [join $prints \n] RESULTS $results]]
        incr n
    }
    return $out
}

proc pils::deck::charges {c corner related edge from to results} {
    set lines {}
    set sfx [string index $edge 0]
    set k 0
    foreach port [concat [dict keys [dict get $c pg]] [list $related]] {
        set s [source $port]
        lappend lines \
            "    meas tran q_p${k}_$sfx integ i($s) from=\$$from to=\$$to" \
            "    echo \"charge_$port = \$&q_p${k}_$sfx\" >> $results"
        incr k
    }
    return [join $lines \n]
}

# arc C CORNER ?RESULTS? ?AXES? -> deck text; AXES {slews loads} in library units replace the grid
proc pils::deck::arc {c corner {results results.txt} {axes {}}} {
    set h [dict get $corner header]
    set th [dict get $h thresholds]
    set rails [pils::cell::rails $c $corner]
    lassign [grid_si [dict get $c name] $corner $axes] slews caps
    set railLines {}
    dict for {port v} $rails {
        lappend railLines "[source $port] [node $port] 0 [num $v]"
    }
    set inputs {}
    foreach pin [dict get $c inputs] {
        # 0 V until a state or a point alters it
        lappend inputs "[source $pin] [node $pin] 0 pwl(0 0 1 0)"
    }
    set loads {}
    foreach pin [dict get $c outputs] { lappend loads "cload_[node $pin] [node $pin] 0 1f" }
    set saves {}
    foreach p [concat [dict get $c inputs] [dict get $c outputs]] { lappend saves "v([node $p])" }
    foreach p [concat [dict keys $rails] [dict get $c inputs]] { lappend saves "i([source $p])" }
    set nodes [lmap p [dict get $c netlist ports] { node $p }]
    set ramp_per_slew [expr {[dict get $h slew_derate_from_library] /
        ([dict get $th slew_upper_threshold_pct_rise] - [dict get $th slew_lower_threshold_pct_rise])}]
    if {abs(([dict get $th slew_upper_threshold_pct_fall] - [dict get $th slew_lower_threshold_pct_fall]) -
            ([dict get $th slew_upper_threshold_pct_rise] - [dict get $th slew_lower_threshold_pct_rise])) > 1e-12} {
        error "pils: rise and fall slew thresholds span different shares; one ramp cannot serve both"
    }
    set window [num [expr {1.5 * [dict get $corner delay_limit]}]]
    set settle [pils::corner::limit settle_share]
    set loops {}
    set an 0
    foreach a [dict get $c arcs] {
        set rel [dict get $a related]
        set pin [dict get $a pin]
        set sense [dict get $a sense]
        if {$sense eq "non_unate"} { error "pils: [dict get $c name] $rel to $pin is non_unate; arc.sp times unate arcs" }
        lassign [pils::cell::swing $c $corner $rel] ilo ihi
        lassign [pils::cell::swing $c $corner $pin] olo ohi
        set irail [dict get $c pins $rel related_power_pin]
        set orail [dict get $c pins $pin related_power_pin]
        # the output rises on the first edge
        if {$sense eq "positive_unate"} {
            lassign {rise fall} f s
            lassign [list $ilo $ihi] v0 v1
        } else {
            lassign {fall rise} f s
            lassign [list $ihi $ilo] v0 v1
        }
        set sn 0
        foreach st [dict get $a states] {
            set side [hold $c $corner $st]
            set vals [dict create \
                ARC $an RELATED $rel PIN $pin SENSE $sense STATE $sn WHEN [pils::cell::when_text $st] \
                RELNODE [node $rel] RELSRC [source $rel] PINNODE [node $pin] \
                IN_LOW [num $ilo] IN_HIGH [num $ihi] IN_RAIL $irail OUT_LOW [num $olo] OUT_HIGH [num $ohi] OUT_RAIL $orail \
                IN_FIRST $f IN_SECOND $s \
                TH_IN_FIRST [level $ilo $ihi [dict get $th input_threshold_pct_$f]] \
                TH_IN_SECOND [level $ilo $ihi [dict get $th input_threshold_pct_$s]] \
                PCT_IN_FIRST [pct $th input_threshold_pct_$f] PCT_IN_SECOND [pct $th input_threshold_pct_$s] \
                TH_OUT_RISE [level $olo $ohi [dict get $th output_threshold_pct_rise]] \
                TH_OUT_FALL [level $olo $ohi [dict get $th output_threshold_pct_fall]] \
                PCT_OUT_RISE [pct $th output_threshold_pct_rise] PCT_OUT_FALL [pct $th output_threshold_pct_fall] \
                SL_RISE_LO [level $olo $ohi [dict get $th slew_lower_threshold_pct_rise]] \
                SL_RISE_HI [level $olo $ohi [dict get $th slew_upper_threshold_pct_rise]] \
                SL_FALL_LO [level $olo $ohi [dict get $th slew_lower_threshold_pct_fall]] \
                SL_FALL_HI [level $olo $ohi [dict get $th slew_upper_threshold_pct_fall]] \
                OUT_10 [level $olo $ohi $settle] OUT_90 [level $olo $ohi [expr {1 - $settle}]] \
                PCT_SETTLE [format %g [expr {100 * $settle}]] \
                WINDOW $window SIDE [join $side \n] SLEWS [join $slews] CAPS [join $caps] \
                RAMP_PER_SLEW [num $ramp_per_slew] T_START 1e-11 \
                V_FIRST0 [num $v0] V_FIRST1 [num $v1] \
                CHARGES_R [charges $c $corner $rel rise t1 t2 $results] \
                CHARGES_F [charges $c $corner $rel fall t2 t3 $results] \
                RESULTS $results]
            append loops [fill arc_loop.sp $vals]
            incr sn
        }
        incr an
    }
    set values [dict create CELL [dict get $c name] CORNER [dict get $corner name] FLAVOUR [dict get $c flavour] \
        MODELS [pils::corner::model_lib] PROCESS [dict get $corner process] NETLIST netlist.spice \
        TEMPERATURE [dict get $corner temperature] RAILS [join $railLines \n] NODES [join $nodes] \
        INPUTS [join $inputs \n] LOADS [join $loads \n] SAVES [join $saves] RESULTS $results \
        STATES [states_block $c $corner $results] LOOPS $loops]
    return [fill arc.sp $values]
}

# threshold share as a percentage
proc pils::deck::pct {th key} { return [format %g [expr {100 * [dict get $th $key]}]] }
