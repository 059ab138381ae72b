# ==================================================================================================
# shifter.tcl: level shifter direction and input-rail floor
# ==================================================================================================

namespace eval pils::shifter {}

# ---- deck ----------------------------------------------------------------------------------------

# The bracket's low end (V): below every threshold voltage of the kit, so the shifter cannot work.
proc pils::shifter::bracket_low {} { return 0.4 }

# the bracket's two ends, the bisection's midpoints, then LH and HL
proc pils::shifter::points {low high} {
    set res [pils::corner::limit floor_resolution]
    return [expr {4 + max(0, int(ceil(log(($high - $low) / $res) / log(2))))}]
}

# deck C CORNER -> text. C is a cell with one arc; its input rail is the input's related_power_pin.
proc pils::shifter::deck {c corner {results results.txt}} {
    set h [dict get $corner header]
    set th [dict get $h thresholds]
    set u [dict get $h units]
    if {[llength [dict get $c arcs]] != 1} { error "pils: [dict get $c name] has [llength [dict get $c arcs]] arcs; a level shifter has one" }
    set a [lindex [dict get $c arcs] 0]
    if {[dict get $a sense] ne "positive_unate"} { error "pils: [dict get $c name]: shifter.sp times a positive_unate arc" }
    set rel [dict get $a related]
    set pin [dict get $a pin]
    set inRail [dict get $c pins $rel related_power_pin]
    set outRail [dict get $c pins $pin related_power_pin]
    if {$inRail eq $outRail} { error "pils: [dict get $c name]: $rel and $pin share the rail $outRail; it shifts no level" }
    foreach k {input_threshold_pct_rise output_threshold_pct_rise slew_lower_threshold_pct_rise slew_upper_threshold_pct_rise} {
        set other [string map {_rise _fall} $k]
        if {abs([dict get $th $k] - [dict get $th $other]) > 1e-12} {
            error "pils: $k and $other differ; shifter.sp uses one threshold for both edges"
        }
    }
    set rails [pils::cell::rails $c $corner]
    set vout [dict get $rails $outRail]
    set step [pils::corner::limit shifter_rail_step]
    set low [bracket_low]
    set railLines {}
    dict for {port v} $rails { lappend railLines "[pils::deck::source $port] [pils::deck::node $port] 0 [pils::deck::num $v]" }
    set inputs {}
    foreach p [dict get $c inputs] { lappend inputs "[pils::deck::source $p] [pils::deck::node $p] 0 pwl(0 0 1 0)" }
    set limit [dict get $corner delay_limit]
    set settle [pils::corner::limit settle_share]
    set share [expr {[dict get $th slew_upper_threshold_pct_rise] - [dict get $th slew_lower_threshold_pct_rise]}]
    set values [dict create \
        CELL [dict get $c name] CORNER [dict get $corner name] FLAVOUR [dict get $c flavour] \
        RELATED $rel PIN $pin IN_RAIL $inRail OUT_RAIL $outRail OUT_HIGH [pils::deck::num $vout] \
        SLEW [pils::deck::num [expr {[pils::corner::limit floor_slew] * [dict get $u time]}]] \
        PCT_IN [pils::deck::pct $th input_threshold_pct_rise] SHARE_IN [pils::deck::num [dict get $th input_threshold_pct_rise]] \
        PCT_OUT [pils::deck::pct $th output_threshold_pct_rise] \
        TH_OUT_RISE [pils::deck::level 0 $vout [dict get $th output_threshold_pct_rise]] \
        TH_OUT_FALL [pils::deck::level 0 $vout [dict get $th output_threshold_pct_fall]] \
        OUT_10 [pils::deck::level 0 $vout $settle] OUT_90 [pils::deck::level 0 $vout [expr {1 - $settle}]] \
        PCT_SETTLE [format %g [expr {100 * $settle}]] \
        WINDOW [pils::deck::num [expr {1.5 * $limit}]] LIMIT [pils::deck::num $limit] \
        RAIL_HL [pils::deck::num [expr {$vout + $step}]] \
        BRACKET_LOW [pils::deck::num $low] BRACKET_HIGH [pils::deck::num $vout] POINTS [points $low $vout] \
        MODELS [pils::corner::model_lib] PROCESS [dict get $corner process] NETLIST netlist.spice \
        TEMPERATURE [dict get $corner temperature] RAILS [join $railLines \n] \
        NODES [join [lmap p [dict get $c netlist ports] { pils::deck::node $p }]] \
        INPUTS [join $inputs \n] PINNODE [pils::deck::node $pin] RELNODE [pils::deck::node $rel] \
        RELSRC [pils::deck::source $rel] INSRC [pils::deck::source $inRail] \
        LOAD [pils::deck::num [expr {[pils::corner::limit floor_load] * [dict get $u capacitive_load]}]] \
        RAMP_PER_SLEW [pils::deck::num [expr {[dict get $h slew_derate_from_library] / $share}]] \
        T_START 1e-11 RESULTS $results]
    return [pils::deck::fill shifter.sp $values]
}

# ---- reader --------------------------------------------------------------------------------------

# read TEXT WHERE LOG -> {bench shifter points {{point rail start mid final switched_rise
# switched_fall ?cell_rise? ?cell_fall? works} ...}}
proc pils::shifter::read {text where log} {
    set points {}
    set cur {}
    foreach l [pils::measure::lines $text $where shifter] {
        lassign $l n name value
        set line "$name = $value"
        switch -- $name {
            point {
                if {[dict size $cur]} { lappend points [Close $cur $where] }
                if {![string is integer -strict $value] || $value != [llength $points]} {
                    pils::measure::Fail $where "line $n '$line' is out of order"
                }
                set cur [dict create point $value]
            }
            rail - start - mid - final - cell_rise - cell_fall {
                if {![dict size $cur] || [dict exists $cur $name]} { pils::measure::Fail $where "line $n '$line' is out of place" }
                dict set cur $name [pils::measure::Number $where $line $value]
            }
            switched_rise - switched_fall - works {
                if {![dict size $cur] || [dict exists $cur $name]} { pils::measure::Fail $where "line $n '$line' is out of place" }
                if {$value ni {0 1}} { pils::measure::Fail $where "line $n '$line': $name is 0 or 1" }
                dict set cur $name $value
            }
            default { pils::measure::Fail $where "line $n '$line' is not a line this bench prints" }
        }
    }
    if {[dict size $cur]} { lappend points [Close $cur $where] }
    pils::measure::expect_transients $log [llength $points] points $where
    return [dict create bench shifter points $points]
}

proc pils::shifter::Close {p where} {
    foreach k {rail start mid final switched_rise switched_fall works} {
        if {![dict exists $p $k]} { pils::measure::Fail $where "point [dict get $p point] lacks $k" }
    }
    foreach {flag delay} {switched_rise cell_rise switched_fall cell_fall} {
        if {[dict get $p $flag] != [dict exists $p $delay]} {
            pils::measure::Fail $where "point [dict get $p point]: $flag is [dict get $p $flag] and $delay is [expr {[dict exists $p $delay] ? {given} : {missing}}]"
        }
    }
    return $p
}

pils::run::bench shifter pils::shifter::read {obj {points {list {obj {point n rail n start n mid n final n
    switched_rise n switched_fall n cell_rise n cell_fall n works n}}}}}

# ---- judging -------------------------------------------------------------------------------------

# works POINT VOUT LIMIT: both edges switched (settle_share of VOUT) and both delays within LIMIT (s).
proc pils::shifter::works {p vout limit} {
    set sr [pils::table::switched_rule rise [dict get $p start] [dict get $p mid] 0 $vout]
    set sf [pils::table::switched_rule fall [dict get $p mid] [dict get $p final] 0 $vout]
    if {$sr != [dict get $p switched_rise] || $sf != [dict get $p switched_fall]} {
        error "pils: point [dict get $p point]: the deck's switched flags disagree with its levels"
    }
    set ok [expr {$sr && $sf}]
    foreach d {cell_rise cell_fall} {
        if {[dict exists $p $d] && [dict get $p $d] > $limit} { set ok 0 }
    }
    return $ok
}

# judge RESULT C CORNER -> dict level_shifter_type reason floor bracket input_voltage_range lh hl
# lh_rail hl_rail points. The bracket's ends must disagree (low end fails, high end works), every
# midpoint must be the one the bisection asks for, and LH must run halfway between the floor and
# VPWR, or the run fails. Where the shifter does not work with its input rail at VPWR, the session
# stops after the bracket's ends and reason says why; no direction or floor is given then.
proc pils::shifter::judge {r c corner} {
    set where "shifter [dict get $c name] at [dict get $corner name] ([dict get $c flavour])"
    set a [lindex [dict get $c arcs] 0]
    set pin [dict get $a pin]
    set outRail [dict get $c pins $pin related_power_pin]
    set inRail [dict get $c pins [dict get $a related] related_power_pin]
    set vout [dict get [pils::cell::rails $c $corner] $outRail]
    set limit [dict get $corner delay_limit]
    set step [pils::corner::limit shifter_rail_step]
    set res [pils::corner::limit floor_resolution]
    set pts [dict get $r points]
    set low [bracket_low]
    set n [points $low $vout]
    if {[llength $pts] ni [list 2 $n]} { error "pils: $where: [llength $pts] points for [points $low $vout]" }
    set ok {}
    foreach p $pts {
        set w [works $p $vout $limit]
        if {$w != [dict get $p works]} { error "pils: $where: point [dict get $p point] works is [dict get $p works], its levels and delays say $w" }
        lappend ok $w
    }

    # bracket ends
    foreach i {0 1} want [list $low $vout] {
        if {abs([dict get [lindex $pts $i] rail] - $want) > 1e-6} {
            error "pils: $where: point $i ran the input rail at [dict get [lindex $pts $i] rail] V, not $want V"
        }
    }
    lassign $ok atLow atHigh
    if {$atLow && $atHigh} { error "pils: $where: the bracket is undecided: the shifter works at both ends, $low V and $vout V" }
    if {$atLow} { error "pils: $where: the bracket is reversed: the shifter works at $low V and not at $vout V" }
    if {!$atHigh} {
        if {[llength $pts] != 2} { error "pils: $where: the shifter fails with $inRail at $outRail, yet the session went on past the bracket" }
        return [dict create level_shifter_type "" reason [Below_floor [lindex $pts 1] $c $corner] floor "" bracket {} \
            input_voltage_range {} lh "" hl "" lh_rail "" hl_rail "" points $pts]
    }
    if {[llength $pts] != $n} { error "pils: $where: the bracket is decided, yet the session stopped after its ends" }

    # bisection
    set lo $low
    set hi $vout
    # ngspice carries each rail as printed (6 digits), so the bracket follows the printed rails
    foreach p [lrange $pts 2 end-2] w [lrange $ok 2 end-2] {
        set mid [expr {($lo + $hi) / 2.0}]
        set rail [dict get $p rail]
        if {abs($rail - $mid) > 1e-5 * $mid} {
            error "pils: $where: point [dict get $p point] ran $rail V where the bisection asks for $mid V"
        }
        if {$w} { set hi $rail } else { set lo $rail }
    }
    if {$hi - $lo > $res + 1e-9} { error "pils: $where: the bracket closed only to [expr {$hi - $lo}] V" }

    # directions
    set lhRail [expr {($hi + $vout) / 2.0}]
    set hlRail [expr {$vout + $step}]
    foreach p [lrange $pts end-1 end] want [list $lhRail $hlRail] what {LH HL} {
        if {abs([dict get $p rail] - $want) > 1e-5 * $want} {
            error "pils: $where: point [dict get $p point] ran $what at [dict get $p rail] V, not $want V"
        }
    }
    set lh [lindex $ok end-1]
    set hl [lindex $ok end]
    set type [expr {$lh && $hl ? "HL_LH" : ($lh ? "LH" : ($hl ? "HL" : ""))}]
    set top [expr {$hl ? $hlRail : $vout}]
    return [dict create level_shifter_type $type reason "" floor $hi bracket [list $lo $hi] \
        input_voltage_range [list $hi $top] lh $lh hl $hl \
        lh_rail [dict get [lindex $pts end-1] rail] hl_rail [dict get [lindex $pts end] rail] points $pts]
}

# Why a shifter that fails with its input rail at VPWR has no direction, from that point.
proc pils::shifter::Below_floor {p c corner} {
    set a [lindex [dict get $c arcs] 0]
    set pin [dict get $a pin]
    set outRail [dict get $c pins $pin related_power_pin]
    set inRail [dict get $c pins [dict get $a related] related_power_pin]
    set u [dict get $corner header units]
    set unit [regsub {^1(?=[A-Za-z])} [dict get $u time_text] {}]
    set scale [dict get $u time]
    set limit [dict get $corner delay_limit]
    set edges {}
    set timed 0
    foreach edge {rise fall} verb {rises falls} {
        if {[dict get $p switched_$edge]} {
            lappend edges "$verb in [format %.3f [expr {[dict get $p cell_$edge] / $scale}]] $unit"
            set timed 1
        } else {
            lappend edges "does not [string range $verb 0 end-1]"
        }
    }
    set against [expr {$timed ? ", against a delay_limit of [format %g [expr {$limit / $scale}]] $unit" : ""}]
    return [format "with %s at %s (%.3f V) %s %s%s, so %s lies at or below the floor of %s" \
        $inRail $outRail [dict get $p rail] $pin [join $edges " and "] $against $outRail $inRail]
}

# ---- measure -------------------------------------------------------------------------------------

proc pils::shifter::job {c corner} {
    return [dict create name "shifter/[dict get $c flavour]/[dict get $corner name]/[dict get $c name]" \
        bench shifter deck [deck $c $corner] netlist [dict get $c netlist text] process [dict get $corner process]]
}

# measure C CORNERS ?WORKERS? -> one judged dict per corner (corner dicts), with run (the key)
proc pils::shifter::measure {c corners {workers {}}} {
    set jobs [lmap corner $corners { job $c $corner }]
    set out {}
    foreach corner $corners r [pils::run::batch $jobs $workers] {
        lappend out [dict merge [judge $r $c $corner] [dict create run [dict get $r key]]]
    }
    return $out
}
