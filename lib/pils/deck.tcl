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

# The nodes a held state's .nodeset sets: every internal node of the instance, and the outputs.
proc pils::deck::held_nodes {c} {
    set out [lmap n [pils::netlist::internal_nodes [dict get $c netlist]] { string cat xdut. $n }]
    foreach o [dict get $c outputs] { lappend out [node $o] }
    return $out
}

# .param and .nodeset lines of the held states, or a comment where the cell holds none
proc pils::deck::nodesets {c} {
    if {![llength [lsearch -all -inline -not [lmap st [dict get $c states] { pils::cell::held $c $st }] 0]]} {
        return "* none: no DC state is held by a latch"
    }
    set nodes [held_nodes $c]
    set k -1
    set params [lmap n $nodes { incr k; format ns_%d=0 $k }]
    set k -1
    set sets [lmap n $nodes { incr k; format "v(%s)={ns_%d}" $n $k }]
    return "* the held states' .nodeset, filled by alterparam and put in force by reset\n.param [join $params]\n.nodeset [join $sets]"
}

# A held state is set through the open latch (data_in at the level to hold), closed, and the inputs
# then go to the state's levels; each edge is a ramp of the grid's shortest slew, and each phase lasts
# half the window.
proc pils::deck::held_block {c corner st n results prints} {
    set g [dict get $c latch_group]
    set data [dict get $g data_in]
    set en [dict get $g enable]
    set out [lindex [dict get $c outputs] 0]
    set keep [dict get $st $out]
    set setData [expr {[pils::cell::latch_output $c $out 1] == $keep ? 1 : 0}]
    lassign [pils::cell::swing $c $corner $data] dlo dhi
    lassign [pils::cell::swing $c $corner $en] elo ehi
    set h [dict get $corner header]
    set th [dict get $h thresholds]
    set ramp [expr {[lindex [dict get [pils::table::grid [dict get $c name]] input_net_transition] 0] * [dict get $h units time] *
        [dict get $h slew_derate_from_library] / ([dict get $th slew_upper_threshold_pct_rise] - [dict get $th slew_lower_threshold_pct_rise])}]
    set phase [expr {0.75 * [dict get $corner delay_limit]}]
    set t1 [expr {1e-11 + $phase}]
    set t2 [expr {$t1 + $ramp + $phase}]
    set stop [expr {$t2 + $ramp + $phase}]
    set d0 [expr {$setData ? $dhi : $dlo}]
    set d1 [expr {[dict get $st $data] ? $dhi : $dlo}]
    set alters [list \
        "alter @[source $en]\[pwl\] = \[ 0 [num $ehi] [num $t1] [num $ehi] [num [expr {$t1 + $ramp}]] [num $elo] \]" \
        "alter @[source $data]\[pwl\] = \[ 0 [num $d0] [num $t2] [num $d0] [num [expr {$t2 + $ramp}]] [num $d1] \]"]
    set nodes [held_nodes $c]
    set setLines {}
    set fromLast {}
    set k 0
    foreach nd $nodes {
        lappend setLines "meas tran e_$k find v($nd) at=[num $stop]" "set s_$k = \"\$&e_$k\"" "alterparam ns_$k = \$s_$k"
        lappend fromLast "let c_$k = v($nd)" "set s_$k = \"\$&c_$k\"" "alterparam ns_$k = \$s_$k"
        incr k
    }
    return [fill state_held.sp [dict create STATE $n WHEN [pils::cell::when_text $st] \
        SET_TEXT "$data at $setData" SET_ALTERS [join $alters \n] \
        SET_STEP [num [expr {$stop / 800}]] SET_STOP [num [expr {$stop * 1.001}]] SET_NODESET [join $setLines \n] \
        ALTERS [join [hold $c $corner [dict remove $st {*}[dict get $c outputs]]] \n] PRINTS $prints \
        FROM_LAST [join $fromLast \n] RESULTS $results]]
}

# one .op per input assignment, or per held level of a closed latch: every source's current, every
# output's level
proc pils::deck::states_block {c corner results} {
    set out {}
    set n 0
    foreach st [dict get $c states] {
        set alters [hold $c $corner [dict remove $st {*}[dict get $c outputs]]]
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
        if {[pils::cell::held $c $st]} {
            append out [held_block $c $corner $st $n $results [join $prints \n]]
        } else {
            append out [fill state_op.sp [dict create STATE $n WHEN [pils::cell::when_text $st] \
                ALTERS [join $alters \n] PRINTS [join $prints \n] RESULTS $results]]
        }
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
    # the nodes that a held state's .nodeset reads
    if {[string match "*.nodeset*" [nodesets $c]]} {
        foreach n [held_nodes $c] { if {"v($n)" ni $saves} { lappend saves "v($n)" } }
    }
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
        if {[dict get $a timing_type] eq "rising_edge"} {
            append loops [open_loop $c $corner $a $an $slews $caps $window $ramp_per_slew $results]
            incr an
            continue
        }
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
        NODESETS [nodesets $c] STATES [states_block $c $corner $results] LOOPS $loops]
    return [fill arc.sp $values]
}

# open_loop C CORNER ARC N SLEWS CAPS WINDOW RAMP_PER_SLEW RESULTS -> arc_open.sp filled for a
# latch's opening arc. The closed phases last half the corner's delay_limit.
proc pils::deck::open_loop {c corner a an slews caps window ramp_per_slew results} {
    set th [dict get $corner header thresholds]
    set settle [pils::corner::limit settle_share]
    set rel [dict get $a related]
    set pin [dict get $a pin]
    set data [dict get $c latch_group data_in]
    lassign [pils::cell::swing $c $corner $rel] ilo ihi
    lassign [pils::cell::swing $c $corner $pin] olo ohi
    lassign [pils::cell::swing $c $corner $data] dlo dhi
    set rise [dict get $a edge_states rise $data]
    set fall [dict get $a edge_states fall $data]
    set closes {}
    foreach k {1 2} from {c1 c2} to {d1 d2} held {0 1} {
        lappend closes [join [list \
            "    meas tran q_c$k integ i([source $rel]) from=\$$from to=\$$to" \
            "    let dt_c$k = $to - $from" \
            "    echo \"close_held = $held\" >> $results" \
            "    echo \"close_window = \$&dt_c$k\" >> $results" \
            "    echo \"close_charge = \$&q_c$k\" >> $results"] \n]
    }
    return [fill arc_open.sp [dict create \
        ARC $an RELATED $rel PIN $pin TIMING_TYPE [dict get $a timing_type] SENSE [dict get $a sense] STATE 0 \
        DATA $data DATA_RISE $rise DATA_FALL $fall RELNODE [node $rel] RELSRC [source $rel] DATASRC [source $data] \
        PINNODE [node $pin] IN_LOW [num $ilo] IN_HIGH [num $ihi] IN_RAIL [dict get $c pins $rel related_power_pin] \
        OUT_LOW [num $olo] OUT_HIGH [num $ohi] OUT_RAIL [dict get $c pins $pin related_power_pin] \
        DATA_FIRST0 [num [expr {$fall ? $dhi : $dlo}]] DATA_FIRST1 [num [expr {$rise ? $dhi : $dlo}]] \
        TH_IN_RISE [level $ilo $ihi [dict get $th input_threshold_pct_rise]] PCT_IN_RISE [pct $th input_threshold_pct_rise] \
        TH_OUT_RISE [level $olo $ohi [dict get $th output_threshold_pct_rise]] \
        TH_OUT_FALL [level $olo $ohi [dict get $th output_threshold_pct_fall]] \
        PCT_OUT_RISE [pct $th output_threshold_pct_rise] PCT_OUT_FALL [pct $th output_threshold_pct_fall] \
        SL_RISE_LO [level $olo $ohi [dict get $th slew_lower_threshold_pct_rise]] \
        SL_RISE_HI [level $olo $ohi [dict get $th slew_upper_threshold_pct_rise]] \
        SL_FALL_LO [level $olo $ohi [dict get $th slew_lower_threshold_pct_fall]] \
        SL_FALL_HI [level $olo $ohi [dict get $th slew_upper_threshold_pct_fall]] \
        OUT_10 [level $olo $ohi $settle] OUT_90 [level $olo $ohi [expr {1 - $settle}]] \
        GAP [num [expr {0.5 * [dict get $corner delay_limit]}]] WINDOW $window SLEWS [join $slews] CAPS [join $caps] \
        RAMP_PER_SLEW [num $ramp_per_slew] T_START 1e-11 \
        CLOSE_1 [lindex $closes 0] CLOSE_2 [lindex $closes 1] \
        CHARGES_R [charges $c $corner $rel rise t1 c2 $results] \
        CHARGES_F [charges $c $corner $rel fall t2 t3 $results] RESULTS $results]]
}

# threshold share as a percentage
proc pils::deck::pct {th key} { return [format %g [expr {100 * [dict get $th $key]}]] }

# ---- constraint deck -----------------------------------------------------------------------------

# constraint_slews CELL CORNER -> {related constrained} in s, from the cell's grid
proc pils::deck::constraint_slews {cell corner} {
    set g [pils::table::grid $cell]
    foreach ax {related_pin_transition constrained_pin_transition} {
        if {![dict exists $g $ax]} { error "pils: spec/grids.tcl gives $cell no $ax (run pils refine)" }
    }
    set tu [dict get $corner header units time]
    return [list [lmap s [dict get $g related_pin_transition] { num [expr {$s * $tu}] }] \
        [lmap s [dict get $g constrained_pin_transition] { num [expr {$s * $tu}] }]]
}

# constraint_reach CORNER -> s: the bracket's half width beyond both half ramps
proc pils::deck::constraint_reach {corner} {
    return [expr {[pils::corner::limit constraint_reach] * [dict get $corner delay_limit]}]
}

# constraint C CORNER ?RESULTS? -> deck text: setup_falling and hold_falling of a latch's data_in to
# its enable, each data edge, over the grid's constraint slews, at the delay grid's lightest load
proc pils::deck::constraint {c corner {results results.txt}} {
    if {![pils::cell::is_latch $c]} { error "pils: [dict get $c name] has no latch_group; constraint.sp times latches" }
    set h [dict get $corner header]
    set th [dict get $h thresholds]
    set g [dict get $c latch_group]
    set data [dict get $g data_in]
    set en [dict get $g enable]
    set pin [lindex [dict get $c outputs] 0]
    set rails [pils::cell::rails $c $corner]
    lassign [constraint_slews [dict get $c name] $corner] related constrained
    set load [num [expr {[lindex [dict get [pils::table::grid [dict get $c name]] total_output_net_capacitance] 0] *
        [dict get $h units capacitive_load]}]]
    set railLines {}
    dict for {port v} $rails { lappend railLines "[source $port] [node $port] 0 [num $v]" }
    set inputs [lmap p [dict get $c inputs] { string cat "[source $p] [node $p] 0 pwl(0 0 1 0)" }]
    set saves [lmap p [concat [dict get $c inputs] [dict get $c outputs]] { string cat "v([node $p])" }]
    set settle [pils::corner::limit settle_share]
    set push [expr {1 + [pils::corner::limit constraint_pushout]}]
    set steps [expr {int([pils::corner::limit constraint_steps])}]
    set runs {}
    for {set k 0} {$k < $steps + 2} {incr k} { lappend runs $k }
    set ramp_per_slew [expr {[dict get $h slew_derate_from_library] /
        ([dict get $th slew_upper_threshold_pct_rise] - [dict get $th slew_lower_threshold_pct_rise])}]
    lassign [pils::cell::swing $c $corner $data] dlo dhi
    lassign [pils::cell::swing $c $corner $en] elo ehi
    lassign [pils::cell::swing $c $corner $pin] olo ohi
    set near [dict create 0 [level $olo $ohi $settle] 1 [level $olo $ohi [expr {1 - $settle}]]]
    set loops {}
    foreach kind {setup hold} {
        foreach edge {rise fall} {
            set to [expr {$edge eq "rise" ? 1 : 0}]
            set new [pils::cell::latch_output $c $pin $to]
            set qedge [expr {$new ? "rise" : "fall"}]
            set dth [dict get $th input_threshold_pct_$edge]
            set eth [dict get $th input_threshold_pct_fall]
            if {$kind eq "setup"} {
                set cmp [expr {$new ? "gt" : "lt"}]
                set rule [join [list \
                    "      let c_ok = c_end $cmp [dict get $near $new]" \
                    "      if c_ok" \
                    "        meas tran c_d trig v([node $data]) val=[level $dlo $dhi $dth] td=\$ds_s $edge=1 targ v([node $pin]) val=[level $olo $ohi [dict get $th output_threshold_pct_$qedge]] td=\$ds_s $qedge=1" \
                    "        echo \"delay = \$&c_d\" >> $results" \
                    "        if \$c_k eq 0" \
                    "          set c_ref = \"\$&c_d\"" \
                    "        end" \
                    "        let c_ok = c_d le [num $push] * \$c_ref" \
                    "      end"] \n]
                set ruleText [format "%s ends beyond %s V (within settle_share of its new level) and its delay from %s, threshold to threshold, is at most %s x that of run 0, where %s leads the closing edge by the bracket's half width (constraint_pushout)." \
                    $pin [dict get $near $new] $data [num $push] $data]
                set offsetText "the enable's crossing less the data's (data earlier is positive)"
                set sign -
            } else {
                set old [expr {!$new}]
                set cmp [expr {$old ? "gt" : "lt"}]
                set rule "      let c_ok = c_ext $cmp [dict get $near $old]"
                set ruleText [format "%s keeps its old level, within settle_share of it (beyond %s V), from the start to the read." \
                    $pin [dict get $near $old]]
                set offsetText "the data's crossing less the enable's (data later is positive)"
                set sign +
            }
            append loops [fill constraint_loop.sp [dict create \
                KIND $kind TIMING_TYPE ${kind}_falling TABLE ${edge}_constraint DATA $data DATA_EDGE $edge \
                ENABLE $en PIN $pin PIN_NODE [node $pin] DATA_SRC [source $data] ENABLE_SRC [source $en] \
                OFFSET_TEXT $offsetText RULE_TEXT $ruleText RULE $rule \
                TH_DATA [level $dlo $dhi $dth] PCT_DATA [format %g [expr {100 * $dth}]] DATA_RAIL [dict get $c pins $data related_power_pin] \
                TH_ENABLE [level $elo $ehi $eth] PCT_ENABLE [format %g [expr {100 * $eth}]] ENABLE_RAIL [dict get $c pins $en related_power_pin] \
                TH_PIN [level $olo $ohi [dict get $th output_threshold_pct_$qedge]] \
                PCT_PIN [format %g [expr {100 * [dict get $th output_threshold_pct_$qedge]}]] PIN_RAIL [dict get $c pins $pin related_power_pin] \
                STEPS $steps RUNS $runs REACH [num [constraint_reach $corner]] \
                WATCH [num [expr {1.5 * [dict get $corner delay_limit]}]] \
                SLEWS_RELATED [join $related] SLEWS_CONSTRAINED [join $constrained] RAMP_PER_SLEW [num $ramp_per_slew] \
                T_START 1e-11 SHARE_ENABLE [num [expr {1 - $eth}]] \
                SHARE_DATA [num [expr {$edge eq "rise" ? $dth : 1 - $dth}]] \
                ENABLE_HIGH [num $ehi] ENABLE_LOW [num $elo] \
                DATA_FROM [num [expr {$to ? $dlo : $dhi}]] DATA_TO [num [expr {$to ? $dhi : $dlo}]] \
                EXTREME [expr {$new ? "max" : "min"}] SIGN $sign RESULTS $results]]
        }
    }
    return [fill constraint.sp [dict create CELL [dict get $c name] CORNER [dict get $corner name] FLAVOUR [dict get $c flavour] \
        MODELS [pils::corner::model_lib] PROCESS [dict get $corner process] NETLIST netlist.spice \
        TEMPERATURE [dict get $corner temperature] RAILS [join $railLines \n] \
        NODES [join [lmap p [dict get $c netlist ports] { node $p }]] INPUTS [join $inputs \n] \
        LOADS "cload_[node $pin] [node $pin] 0 $load" SAVES [join $saves] RESULTS $results LOOPS $loops]]
}
