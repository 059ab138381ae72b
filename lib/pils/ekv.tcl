# ==================================================================================================
# ekv.tcl: use case 1, the EKV current and delay model
# ==================================================================================================

namespace eval pils::ekv {
    variable cell    sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2
    variable flavour c

    # device, W and L (um), and whether the cell has it: the shifter's latch pull-down and
    # cross-coupled pull-up, and the low-VT nfet that the reference's joint fit pairs with nfet_01v8
    # (its model needs W >= 0.42 um)
    variable devices {
        sky130_fd_pr__nfet_01v8      {0.65 0.15 cell}
        sky130_fd_pr__nfet_01v8_lvt  {0.65 0.15 partner}
        sky130_fd_pr__pfet_01v8_hvt  {0.79 0.15 cell}
    }
    variable jointFlavours {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt}
    variable processes    {tt ss ff}
    variable temperatures {-40 25 125}
    # VGS = VDS from, to and step (V)
    variable bias {0.1 1.8 0.025}

    # study corners of the VDDL sweep: process, temperature (C), VPWR (V)
    variable studies {
        ss_n40C_1v60_vddl {process ss temperature -40 vpwr 1.60}
        tt_025C_1v80_vddl {process tt temperature 25  vpwr 1.80}
        ss_125C_1v60_vddl {process ss temperature 125 vpwr 1.60}
    }
    # loads (capacitive_load_unit): the fit takes every other VDDL point at the first list, and the
    # second, between its loads, is only scored
    variable loads       {0.0005 0.005 0.05}
    variable scoredLoads {0.010 0.015 0.020}
    # the sweep starts this far (V) below the lowest fit range, so that the cliff lies inside it
    variable below 0.15
    # the sweep's largest step, as a share of its input ramp (decks/vddl_sweep.sp)
    variable stepsPerRamp 32

    variable python [file join $::pils::root .venv bin python]
}

proc pils::ekv::Fail {where msg} { error "pils: $where: $msg" }

# ---- device sweeps -------------------------------------------------------------------------------

# The values of VGS = VDS of the device sweep, in whole steps (V).
proc pils::ekv::bias_points {{range {}}} {
    if {$range eq ""} { set range $pils::ekv::bias }
    lassign $range first last step
    set n [expr {int(round(($last - $first) / $step))}]
    set out {}
    for {set k 0} {$k <= $n} {incr k} { lappend out [format %.4f [expr {$first + $k * $step}]] }
    return $out
}

# Every device of the sweep that the shifter uses must be in its netlist at that W and L.
proc pils::ekv::check_sizes {c} {
    variable devices
    foreach {model size} $devices {
        lassign $size w l use
        if {$use ne "cell"} continue
        set found 0
        foreach dev [dict get $c netlist devices] {
            if {[dict get $dev model] eq $model && abs([dict get $dev w] - $w * 1e-6) < 1e-12 &&
                abs([dict get $dev l] - $l * 1e-6) < 1e-12} { set found 1 }
        }
        if {!$found} {
            error "pils: [dict get $c name] has no $model at w=$w um l=$l um; the device sweep would not be the cell's"
        }
    }
}

# device_job DEVICE PROCESS ?TEMPERATURES? ?BIAS? -> a job of bench device_iv
proc pils::ekv::device_job {device process {temps {}} {bias {}}} {
    variable devices
    variable temperatures
    if {$temps eq ""} { set temps $temperatures }
    if {$bias eq ""} { set bias $pils::ekv::bias }
    if {![dict exists $devices $device]} { error "pils: no device $device in the sweep" }
    lassign [dict get $devices $device] w l
    lassign $bias first last step
    set pfet [string match *pfet* $device]
    set sign [expr {$pfet ? -1 : 1}]
    set deck [pils::deck::fill device_iv.sp [dict create \
        DEVICE $device PROCESS $process TEMPERATURES [join $temps] MODELS [pils::corner::model_lib] \
        W_UM $w L_UM $l W [pils::deck::num [expr {$w * 1e-6}]] L [pils::deck::num [expr {$l * 1e-6}]] \
        V_FIRST $first V_LAST $last V_STEP $step \
        DC_FIRST [pils::deck::num [expr {$sign * $first}]] DC_LAST [pils::deck::num [expr {$sign * $last}]] \
        DC_STEP [pils::deck::num [expr {$sign * $step}]] \
        POLARITY $sign RESULTS results.txt]]
    return [dict create name "ekv/device/$process/$device" bench device_iv deck $deck \
        netlist "* device_iv.sp places its own devices\n" process $process]
}

# read_device_iv TEXT WHERE LOG -> dict bench device process w l curves, each curve
# {temperature T on {v {...} is {...} ib {...}} off {...}}: v in V, is (channel, at the source) and
# ib (drain-to-body junction and substrate, at the body) in A.
proc pils::ekv::read_device_iv {text where log} {
    set head {}
    set curves {}
    set cur {}
    set curve ""
    foreach l [pils::measure::lines $text $where device_iv] {
        lassign $l n name value
        set line "$name = $value"
        switch -- $name {
            device - process {
                if {[llength $curves] || [dict size $cur] || [dict exists $head $name]} { Fail $where "line $n '$line' is out of place" }
                dict set head $name $value
            }
            w - l {
                if {[llength $curves] || [dict size $cur] || [dict exists $head $name]} { Fail $where "line $n '$line' is out of place" }
                set v [pils::measure::Number $where $line $value]
                if {$v <= 0} { Fail $where "line $n '$line' is not positive" }
                dict set head $name $v
            }
            temperature {
                if {[dict size $cur]} { lappend curves [CloseCurve $where $cur] }
                set cur [dict create temperature [pils::measure::Number $where $line $value]]
                set curve ""
            }
            curve {
                if {![dict size $cur] || $value ni {on off} || [dict exists $cur $value]} { Fail $where "line $n '$line' is out of place" }
                set curve $value
                dict set cur $curve [dict create v {} is {} ib {}]
            }
            v - is - ib {
                if {$curve eq ""} { Fail $where "line $n '$line' is out of place" }
                set x [pils::measure::Number $where $line $value]
                set vs [dict get $cur $curve v]
                set is [dict get $cur $curve is]
                set ib [dict get $cur $curve ib]
                switch -- $name {
                    v {
                        if {[llength $is] != [llength $vs] || [llength $ib] != [llength $vs]} { Fail $where "line $n '$line' follows a v without its is and ib" }
                        if {[llength $vs] && $x <= [lindex $vs end]} { Fail $where "line $n '$line' does not rise" }
                        dict set cur $curve v [linsert $vs end $x]
                    }
                    is {
                        if {[llength $is] != [llength $vs] - 1 || [llength $ib] != [llength $is]} { Fail $where "line $n '$line' has no v before it" }
                        if {$x <= 0} { Fail $where "line $n '$line': a channel current must be positive" }
                        dict set cur $curve is [linsert $is end $x]
                    }
                    ib {
                        if {[llength $ib] != [llength $vs] - 1 || [llength $is] != [llength $vs]} { Fail $where "line $n '$line' has no v and is before it" }
                        if {$x <= 0} { Fail $where "line $n '$line': a body current must be positive" }
                        dict set cur $curve ib [linsert $ib end $x]
                    }
                }
            }
            default { Fail $where "line $n '$line' is not a line this bench prints" }
        }
    }
    if {![dict size $cur]} { Fail $where "no temperature was printed" }
    lappend curves [CloseCurve $where $cur]
    foreach k {device process w l} {
        if {![dict exists $head $k]} { Fail $where "the results lack $k" }
    }
    set want [expr {2 * [llength $curves]}]
    set got [pils::measure::transients $log]
    if {$got != $want} { Fail $where "the log shows $got sweeps for $want curves" }
    return [dict merge [dict create bench device_iv] $head [dict create curves $curves]]
}

proc pils::ekv::CloseCurve {where cur} {
    set t [dict get $cur temperature]
    foreach k {on off} {
        if {![dict exists $cur $k] || ![llength [dict get $cur $k v]]} { Fail $where "temperature $t lacks its $k curve" }
        foreach i {is ib} {
            if {[llength [dict get $cur $k v]] != [llength [dict get $cur $k $i]]} { Fail $where "temperature $t: the $k curve ends on a v without its $i" }
        }
    }
    if {[dict get $cur on v] ne [dict get $cur off v]} { Fail $where "temperature $t: the on and off curves have different voltages" }
    return $cur
}

pils::run::bench device_iv pils::ekv::read_device_iv {obj {device s process s w n l n curves {list {obj {
    temperature n on {obj {v {list n} is {list n} ib {list n}}} off {obj {v {list n} is {list n} ib {list n}}}}}}}}

# devices ?WORKERS? -> the device results, one per device and process; each is checked to hold the
# temperatures and bias points asked for.
proc pils::ekv::run_devices {{workers {}}} {
    variable devices
    variable processes
    variable temperatures
    set jobs {}
    foreach process $processes {
        foreach device [dict keys $devices] { lappend jobs [device_job $device $process] }
    }
    set results [pils::run::batch $jobs $workers]
    set points [llength [bias_points]]
    foreach r $results {
        set where "[dict get $r deck]"
        if {[llength [dict get $r curves]] != [llength $temperatures]} { Fail $where "[llength [dict get $r curves]] temperatures for [llength $temperatures]" }
        foreach cv [dict get $r curves] t $temperatures {
            if {[dict get $cv temperature] != $t} { Fail $where "temperature [dict get $cv temperature] stands where $t belongs" }
            if {[llength [dict get $cv on v]] != $points} { Fail $where "[llength [dict get $cv on v]] bias points at $t C for $points" }
        }
    }
    return $results
}

# ---- study corners -------------------------------------------------------------------------------

# study NAME -> a corner dict of the same keys as pils::corner::get gives, header of tt_025C_1v80.
proc pils::ekv::study {name} {
    variable studies
    if {![dict exists $studies $name]} { error "pils: no study corner $name (there: [join [dict keys $studies] {, }])" }
    set s [dict get $studies $name]
    set ref [pils::corner::get tt_025C_1v80]
    set v [dict get $s vpwr]
    set low [lindex [fit_range $name] 0]
    return [dict create name $name role vddl_study process [dict get $s process] \
        temperature [dict get $s temperature] \
        rails [dict create VPWR $v KAPWR $v VPB $v VPWRIN $low LOWLVPWR $low VGND 0 VNB 0] \
        header [dict get $ref header] flavours c kit_file {} \
        delay_limit [expr {[pils::corner::limit delay_limit $name] * [dict get $ref header units time]}]]
}

proc pils::ekv::fit_range {name} {
    variable studies
    set s [dict get $studies $name]
    return [pils::corner::limit fit_range "[dict get $s process] [dict get $s temperature]"]
}

# The VDDL values of a sweep session (V, whole vddl_step steps): from $below under the lowest fit
# range of its corners to the highest top.
proc pils::ekv::vddl_points {names} {
    variable below
    set step [pils::corner::limit vddl_step]
    set lo Inf
    set hi -Inf
    foreach n $names {
        lassign [fit_range $n] a b
        set lo [expr {min($lo, $a - $below)}]
        set hi [expr {max($hi, $b)}]
    }
    set first [expr {int(round($lo / $step))}]
    set last [expr {int(round($hi / $step))}]
    set out {}
    for {set k $first} {$k <= $last} {incr k} { lappend out [format %.4f [expr {$k * $step}]] }
    return $out
}

# ---- VDDL sweeps ---------------------------------------------------------------------------------

# Every load of a sweep session (capacitive_load_unit), ascending.
proc pils::ekv::sweep_loads {} {
    return [lsort -real [concat $pils::ekv::loads $pils::ekv::scoredLoads]]
}

# The one arc that vddl_sweep.sp times: positive unate, no side input, input on the low rail.
proc pils::ekv::shifter_arc {c} {
    set arcs [dict get $c arcs]
    if {[llength $arcs] != 1} { error "pils: [dict get $c name] has [llength $arcs] arcs; vddl_sweep.sp times a shifter of one" }
    set a [lindex $arcs 0]
    if {[dict get $a sense] ne "positive_unate" || [dict get $a states] ne [list {}]} {
        error "pils: [dict get $c name]: vddl_sweep.sp times a positive-unate arc with no side input"
    }
    return $a
}

# sweep_job C NAMES ?VDDLS? ?LOADS? -> a job of bench vddl_sweep over the study corners NAMES, which
# must share process and VPWR; VDDLS in V and LOADS in capacitive_load_unit.
proc pils::ekv::sweep_job {c names {vddls {}} {loads {}}} {
    if {$vddls eq ""} { set vddls [vddl_points $names] }
    if {$loads eq ""} { set loads [sweep_loads] }
    set corners [lmap n $names { study $n }]
    set first [lindex $corners 0]
    set temps {}
    foreach k $corners {
        if {[dict get $k process] ne [dict get $first process] || [dict get $k rails VPWR] != [dict get $first rails VPWR]} {
            error "pils: study corners [join $names {, }] differ in process or VPWR; one session cannot hold them"
        }
        lappend temps [dict get $k temperature]
    }
    set corner $first
    set a [shifter_arc $c]
    set rel [dict get $a related]
    set pin [dict get $a pin]
    set inRail [dict get $c pins $rel related_power_pin]
    set outRail [dict get $c pins $pin related_power_pin]
    dict set corner rails $inRail [lindex $vddls 0]
    set h [dict get $corner header]
    set th [dict get $h thresholds]
    set u [dict get $h units]
    lassign [pils::cell::swing $c $corner $pin] olo ohi
    set railLines {}
    dict for {port v} [pils::cell::rails $c $corner] { lappend railLines "[pils::deck::source $port] [pils::deck::node $port] 0 [pils::deck::num $v]" }
    set span [expr {[dict get $th slew_upper_threshold_pct_rise] - [dict get $th slew_lower_threshold_pct_rise]}]
    if {abs($span - ([dict get $th slew_upper_threshold_pct_fall] - [dict get $th slew_lower_threshold_pct_fall])) > 1e-12} {
        error "pils: rise and fall slew thresholds span different shares; one ramp cannot serve both"
    }
    set settle [pils::corner::limit settle_share]
    set slew [expr {[pils::corner::limit floor_slew] * [dict get $u time]}]
    set rampPerSlew [expr {[dict get $h slew_derate_from_library] / $span}]
    set deck [pils::deck::fill vddl_sweep.sp [dict create \
        CELL [dict get $c name] FLAVOUR [dict get $c flavour] PROCESS [dict get $corner process] \
        MODELS [pils::corner::model_lib] NETLIST netlist.spice TEMPERATURES [join $temps] \
        RELATED $rel PIN $pin IN_RAIL $inRail OUT_RAIL $outRail OUT_LOW [pils::deck::num $olo] OUT_HIGH [pils::deck::num $ohi] \
        RAILS [join $railLines \n] NODES [join [lmap p [dict get $c netlist ports] { pils::deck::node $p }]] \
        RELSRC [pils::deck::source $rel] RELNODE [pils::deck::node $rel] PINNODE [pils::deck::node $pin] \
        INSRC [pils::deck::source $inRail] \
        SLEW [pils::deck::num $slew] RAMP_PER_SLEW [pils::deck::num $rampPerSlew] \
        MAX_STEP [pils::deck::num [expr {$slew * $rampPerSlew / $pils::ekv::stepsPerRamp}]] \
        STEPS_PER_RAMP $pils::ekv::stepsPerRamp \
        SHARE_IN_RISE [pils::deck::num [dict get $th input_threshold_pct_rise]] \
        SHARE_IN_FALL [pils::deck::num [dict get $th input_threshold_pct_fall]] \
        PCT_IN_RISE [pils::deck::pct $th input_threshold_pct_rise] PCT_IN_FALL [pils::deck::pct $th input_threshold_pct_fall] \
        TH_OUT_RISE [pils::deck::level $olo $ohi [dict get $th output_threshold_pct_rise]] \
        TH_OUT_FALL [pils::deck::level $olo $ohi [dict get $th output_threshold_pct_fall]] \
        PCT_OUT_RISE [pils::deck::pct $th output_threshold_pct_rise] PCT_OUT_FALL [pils::deck::pct $th output_threshold_pct_fall] \
        OUT_10 [pils::deck::level $olo $ohi $settle] OUT_90 [pils::deck::level $olo $ohi [expr {1 - $settle}]] \
        PCT_SETTLE [format %g [expr {100 * $settle}]] \
        WINDOW [pils::deck::num [expr {1.5 * [dict get $corner delay_limit]}]] T_START 1e-11 \
        VDDLS [join $vddls] CAPS [join [lmap x $loads { pils::deck::num [expr {$x * [dict get $u capacitive_load]}] }]] \
        RESULTS results.txt]]
    set name "ekv/sweep/[dict get $c flavour]/[join $names +]/[dict get $c name]"
    return [dict create name $name bench vddl_sweep deck $deck netlist [dict get $c netlist text] \
        process [dict get $corner process]]
}

# read_vddl_sweep TEXT WHERE LOG -> dict bench related_pin pin input_net_transition vpwr points;
# a point is {temperature vddl total_output_net_capacitance edges {rise EDGE fall EDGE}} and an
# EDGE {start switched final ?delay?}: a delay only where the output switched.
proc pils::ekv::read_vddl_sweep {text where log} {
    set head {}
    set points {}
    set cur {}
    set edge ""
    foreach l [pils::measure::lines $text $where vddl_sweep] {
        lassign $l n name value
        set line "$name = $value"
        switch -regexp -matchvar m -- $name {
            {^(related_pin|pin)$} {
                if {[llength $points] || [dict size $cur] || [dict exists $head $name]} { Fail $where "line $n '$line' is out of place" }
                dict set head $name $value
            }
            {^(input_net_transition|vpwr)$} {
                if {[llength $points] || [dict size $cur] || [dict exists $head $name]} { Fail $where "line $n '$line' is out of place" }
                set v [pils::measure::Number $where $line $value]
                if {$v <= 0} { Fail $where "line $n '$line' is not positive" }
                dict set head $name $v
            }
            {^temperature$} {
                if {[dict size $cur]} { lappend points [ClosePoint $where $head $cur] }
                set cur [dict create temperature [pils::measure::Number $where $line $value] edges {}]
                set edge ""
            }
            {^(vddl|total_output_net_capacitance)$} {
                if {![dict size $cur] || $edge ne "" || [dict exists $cur $name]} { Fail $where "line $n '$line' is out of place" }
                set v [pils::measure::Number $where $line $value]
                if {$v <= 0} { Fail $where "line $n '$line' is not positive" }
                dict set cur $name $v
            }
            {^edge$} {
                if {![dict size $cur] || $value ni {rise fall} || [dict exists $cur edges $value]} { Fail $where "line $n '$line' is out of place" }
                set edge $value
                dict set cur edges $edge {}
            }
            {^(start|final)$} {
                if {$edge eq "" || [dict exists $cur edges $edge $name]} { Fail $where "line $n '$line' is out of place" }
                dict set cur edges $edge $name [pils::measure::Number $where $line $value]
            }
            {^switched$} {
                if {$edge eq "" || [dict exists $cur edges $edge switched]} { Fail $where "line $n '$line' is out of place" }
                if {$value ni {0 1}} { Fail $where "line $n '$line': switched is 0 or 1" }
                dict set cur edges $edge switched $value
            }
            {^cell_(rise|fall)$} {
                if {$edge ne [lindex $m 1] || [dict exists $cur edges $edge delay]} { Fail $where "line $n '$line' is out of place" }
                if {![dict exists $cur edges $edge switched] || [dict get $cur edges $edge switched] != 1} {
                    Fail $where "line $n '$line' gives a delay for an output that did not switch"
                }
                set v [pils::measure::Number $where $line $value]
                if {$v <= 0} { Fail $where "line $n '$line': a delay must be positive" }
                dict set cur edges $edge delay $v
            }
            {^delay_under_ramp$} {
                Fail $where "line $n '$line': a delay shorter than the input ramp, which sets the largest step; decks/vddl_sweep.sp's step cap does not resolve it"
            }
            default { Fail $where "line $n '$line' is not a line this bench prints" }
        }
    }
    if {[dict size $cur]} { lappend points [ClosePoint $where $head $cur] }
    foreach k {related_pin pin input_net_transition vpwr} {
        if {![dict exists $head $k]} { Fail $where "the results lack $k" }
    }
    if {![llength $points]} { Fail $where "no point was printed" }
    pils::measure::expect_transients $log [llength $points] points $where
    return [dict merge [dict create bench vddl_sweep] $head [dict create points $points]]
}

# A point closes with both edges whole; the switched flag must follow its levels (decks/arc_loop.sp's
# rule, pils::table::switched_rule), and a switched edge must carry its delay.
proc pils::ekv::ClosePoint {where head cur} {
    if {![dict exists $head vpwr]} { Fail $where "a point comes before vpwr" }
    foreach k {vddl total_output_net_capacitance} {
        if {![dict exists $cur $k]} { Fail $where "a point at [dict get $cur temperature] C lacks $k" }
    }
    set what "the point at [dict get $cur temperature] C, VDDL [dict get $cur vddl] V, [dict get $cur total_output_net_capacitance] F"
    foreach e {rise fall} {
        if {![dict exists $cur edges $e]} { Fail $where "$what lacks its $e edge" }
        set d [dict get $cur edges $e]
        foreach k {start switched final} {
            if {![dict exists $d $k]} { Fail $where "$what: $e lacks $k" }
        }
        set rule [pils::table::switched_rule $e [dict get $d start] [dict get $d final] 0.0 [dict get $head vpwr]]
        if {$rule != [dict get $d switched]} {
            Fail $where "$what: $e switched = [dict get $d switched] disagrees with its levels [dict get $d start] V to [dict get $d final] V"
        }
        if {[dict get $d switched] && ![dict exists $d delay]} { Fail $where "$what: $e switched and lacks its delay" }
    }
    return $cur
}

pils::run::bench vddl_sweep pils::ekv::read_vddl_sweep {obj {related_pin s pin s input_net_transition n vpwr n
    points {list {obj {temperature n vddl n total_output_net_capacitance n
        edges {map {obj {start n switched n final n delay n}}}}}}}}

# Study corners grouped by session: one per process and VPWR, temperatures in the order given.
proc pils::ekv::sessions {} {
    variable studies
    set groups {}
    dict for {name s} $studies {
        dict lappend groups [list [dict get $s process] [dict get $s vpwr]] $name
    }
    return [dict values $groups]
}

# run_sweeps ?WORKERS? -> list of {names result}: every VDDL sweep of the shifter.
proc pils::ekv::run_sweeps {{workers {}}} {
    variable cell
    variable flavour
    set c [pils::cell::load $cell $flavour]
    set groups [sessions]
    set jobs [lmap names $groups { sweep_job $c $names }]
    set results [pils::run::batch $jobs $workers]
    set out {}
    foreach names $groups r $results {
        set want [expr {[llength $names] * [llength [vddl_points $names]] * [llength [sweep_loads]]}]
        if {[llength [dict get $r points]] != $want} {
            Fail [dict get $r deck] "[llength [dict get $r points]] points for $want"
        }
        lappend out [list $names $r]
    }
    return $out
}

# ---- stages of the shifter -----------------------------------------------------------------------

# The stages of a level shifter from its netlist: the input inverter on the low rail (node I1), the
# latch halves (L1 pulled down by the input, L2 by I1, each against a pull-up on the output rail)
# and the output stage. Returns {rise STAGES fall STAGES}; a stage is {kind swing drive ?against?}
# with a side {device w l bias}, w and l in metres, bias vddl or vpwr.
proc pils::ekv::stages {c} {
    set nl [dict get $c netlist]
    set a [shifter_arc $c]
    set in [dict get $a related]
    set out [dict get $a pin]
    set low [dict get $c pins $in related_power_pin]
    set high [dict get $c pins $out related_power_pin]
    set ground [dict get $c pins $out related_ground_pin]
    set where "[dict get $c name] ([dict get $c flavour])"

    # input inverter
    set i1 [Nodes $nl p $in $low]
    if {[llength $i1] != 1} { error "pils: $where: $in drives pull-ups from $low onto [llength $i1] nodes, not one" }
    set i1 [lindex $i1 0]

    # latch halves
    set l1 [lsearch -all -inline -not -exact [Nodes $nl n $in $ground] $i1]
    set l2 [Nodes $nl n $i1 $ground]
    if {[llength $l1] != 1 || [llength $l2] != 1} { error "pils: $where: no latch of one node pulled down by $in and one by $i1" }
    set l1 [lindex $l1 0]
    set l2 [lindex $l2 0]

    set inN [Side $nl $where n $in $i1 $ground vddl]
    set inP [Side $nl $where p $in $i1 $low vddl]
    set l1N [Side $nl $where n $in $l1 $ground vddl]
    set l1P [Side $nl $where p $l2 $l1 $high vpwr]
    set l2N [Side $nl $where n $i1 $l2 $ground vddl]
    set l2P [Side $nl $where p $l1 $l2 $high vpwr]
    set outP [Side $nl $where p * $out $high vpwr]
    set outN [Side $nl $where n * $out $ground vpwr]

    # The output follows L2 through two inverters on the high rail, so it rises when L1 falls.
    return [dict create \
        rise [list [dict create kind latch swing vpwr drive $l1N against $l1P] \
                   [dict create kind input swing vddl drive $inN] \
                   [dict create kind output swing vpwr drive $outP]] \
        fall [list [dict create kind input swing vddl drive $inP] \
                   [dict create kind latch swing vpwr drive $l2N against $l2P] \
                   [dict create kind output swing vpwr drive $outN]]]
}

# Nodes that devices of POLARITY gated by GATE connect to RAIL, other than the rail itself.
proc pils::ekv::Nodes {nl polarity gate rail} {
    set out {}
    foreach dev [dict get $nl devices] {
        if {([pils::netlist::is_pfet $dev] ? "p" : "n") ne $polarity || [dict get $dev g] ne $gate} continue
        foreach {a b} [list [dict get $dev d] [dict get $dev s] [dict get $dev s] [dict get $dev d]] {
            if {$a eq $rail && $b ne $rail && $b ni $out} { lappend out $b }
        }
    }
    return $out
}

# The devices of POLARITY gated by GATE (* for any) between NODE and RAIL, in parallel: one model
# and length, widths summed.
proc pils::ekv::Side {nl where polarity gate node rail bias} {
    set models {}
    set lengths {}
    set w 0.0
    foreach dev [dict get $nl devices] {
        if {([pils::netlist::is_pfet $dev] ? "p" : "n") ne $polarity} continue
        if {$gate ne "*" && [dict get $dev g] ne $gate} continue
        set ends [list [dict get $dev d] [dict get $dev s]]
        if {$node ni $ends || $rail ni $ends} continue
        lappend models [dict get $dev model]
        lappend lengths [dict get $dev l]
        set w [expr {$w + [dict get $dev w]}]
    }
    set models [lsort -unique $models]
    set lengths [lsort -unique -real $lengths]
    if {[llength $models] != 1 || [llength $lengths] != 1} {
        error "pils: $where: the ${polarity}fets between $node and $rail gated by $gate are [llength $models] models of [llength $lengths] lengths; a stage needs one of each"
    }
    return [dict create device [lindex $models 0] w $w l [lindex $lengths 0] bias $bias]
}

# ---- the fit's input -----------------------------------------------------------------------------

# The unit of a Liberty unit text: 1ns gives ns; a text with no leading 1 is kept.
proc pils::ekv::unit_name {text} {
    if {[regexp {^1([A-Za-z]+)$} $text -> u]} { return $u }
    return $text
}

# The commit the run was made at, as reports name it.
proc pils::ekv::commit {} { return [pils::report::commit] }

# The kit's declared input_voltage_range of a cell, from the shipped Liberty of a kit corner.
proc pils::ekv::kit_range {cell corner} {
    set path [pils::kit::kit_file $corner]
    set g [pils::kit::cell_group $path $cell]
    if {$g eq ""} { error "pils: [file tail $path] has no cell $cell" }
    set a [pils::kit::find_one [lindex $g 3] complex input_voltage_range]
    if {$a eq ""} { error "pils: [file tail $path]: $cell declares no input_voltage_range" }
    set range [lindex $a 2]
    foreach v $range {
        if {![string is double -strict $v]} { error "pils: [file tail $path]: $cell input_voltage_range ($range) is not two numbers" }
    }
    return [list $range [file tail $path]]
}

proc pils::ekv::input_schema {} {
    set curve {obj {v {list n} is {list n} ib {list n}}}
    set side {obj {device s w n l n bias s}}
    set stage [list obj [dict create kind s swing s drive $side against $side]]
    set edge {obj {start n switched n final n delay n}}
    return [list obj [dict create \
        run {obj {command s commit s ngspice s}} \
        units {obj {time n time_text s capacitive_load n capacitive_load_text s}} \
        limits {obj {fit_error_share n fit_error_floor n vddl_step n floor_resolution n}} \
        joint {list s} \
        devices [list list [list obj [dict create device s process s w n l n run s \
            curves [list list [list obj [dict create temperature n on $curve off $curve]]]]]] \
        sweeps [list list [list obj [dict create cell s flavour s related_pin s pin s corner s process s \
            temperature n vpwr n fit_range {list n} delay_limit n input_net_transition n run s \
            fit_loads {list n} kit_input_voltage_range {list n} kit_file s floor {obj {floor n bracket {list n} run s}} \
            stages [list map [list list $stage]] \
            points [list list [list obj [dict create vddl n total_output_net_capacitance n edges [list map $edge]]]]]]]]]
}

# fit_input DEVICES SWEEPS FLOORS COMMAND -> the input dict of fit/ekv.py. FLOORS is a dict of
# study corner to {floor bracket run}, or empty where the floor was not run.
proc pils::ekv::fit_input {deviceResults sweepResults floors command} {
    variable cell
    variable flavour
    variable jointFlavours
    set ref [pils::corner::get tt_025C_1v80]
    set u [dict get $ref header units]
    set c [pils::cell::load $cell $flavour]
    set st [stages $c]
    lassign [kit_range $cell tt_025C_1v80] range kitFile
    set devices [lmap r $deviceResults {
        dict create device [dict get $r device] process [dict get $r process] w [dict get $r w] l [dict get $r l] \
            run [dict get $r key] curves [dict get $r curves]
    }]
    set fitLoads [lmap x $pils::ekv::loads { pils::deck::num [expr {$x * [dict get $u capacitive_load]}] }]
    set sweeps {}
    foreach pair $sweepResults {
        lassign $pair names r
        foreach name $names {
            set corner [study $name]
            set points {}
            foreach p [dict get $r points] {
                if {[dict get $p temperature] == [dict get $corner temperature]} { lappend points $p }
            }
            set s [dict create cell $cell flavour $flavour related_pin [dict get $r related_pin] pin [dict get $r pin] \
                corner $name process [dict get $corner process] temperature [dict get $corner temperature] \
                vpwr [dict get $r vpwr] fit_range [fit_range $name] fit_loads $fitLoads \
                delay_limit [dict get $corner delay_limit] \
                input_net_transition [dict get $r input_net_transition] run [dict get $r key] \
                kit_input_voltage_range $range kit_file $kitFile stages $st points $points]
            if {[dict exists $floors $name]} { dict set s floor [dict get $floors $name] }
            lappend sweeps $s
        }
    }
    return [dict create \
        run [dict create command $command commit [commit] ngspice [pils::run::version_line]] \
        units [dict create time [dict get $u time] time_text [dict get $u time_text] \
            capacitive_load [dict get $u capacitive_load] capacitive_load_text [dict get $u capacitive_load_text]] \
        limits [dict create fit_error_share [pils::corner::limit fit_error_share] \
            fit_error_floor [pils::corner::limit fit_error_floor] vddl_step [pils::corner::limit vddl_step] \
            floor_resolution [pils::corner::limit floor_resolution]] \
        joint $jointFlavours devices $devices sweeps $sweeps]
}

# ---- make bench ----------------------------------------------------------------------------------

namespace eval pils::ekv::bench {
    variable corner tt_025C_1v80
    # 40 points: slews (time_unit) x loads (capacitive_load_unit)
    variable slews {0.01 0.02 0.05 0.1 0.2}
    variable loads {0.0005 0.001 0.002 0.005 0.01 0.02 0.05 0.1}
    # the point whose delays the three ways must agree on, within reltol
    variable probe {0.05 0.005}
    variable reltol 1e-3
    # runs of decks/bench_start.sp, whose mean wall time is the process start
    variable startRuns 5
    # goal: the measured speed-up as a share of the bound
    variable goal 0.9
}

# Run one filled deck in a folder of its own with a fresh ngspice; returns {wall_s log results}.
proc pils::ekv::bench::Run {dir deck netlist} {
    file delete -force $dir
    pils::run::write_file [file join $dir deck.sp] $deck
    pils::run::write_file [file join $dir netlist.spice] $netlist
    set init [pils::run::spiceinit]
    set t [clock microseconds]
    if {[catch {exec env -C $dir SPICE_USERINIT_DIR=[file dirname $init] ngspice -b deck.sp > [file join $dir ngspice.log] 2>@1} err]} {
        error "pils bench: ngspice failed in [pils::run::relative $dir]: $err"
    }
    set wall [expr {([clock microseconds] - $t) / 1e6}]
    set log [pils::run::read_file [file join $dir ngspice.log]]
    set bad [pils::measure::log_errors $log]
    if {[llength $bad]} { error "pils bench: [pils::run::relative $dir]: [lindex $bad 0]" }
    if {![file exists [file join $dir results.txt]]} { error "pils bench: [pils::run::relative $dir] printed no results" }
    return [list $wall $log [pils::run::read_file [file join $dir results.txt]]]
}

proc pils::ekv::bench::Seconds {where what value} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value] || $value < 0} {
        error "pils bench: $where: the $what '$value' is not a time in s"
    }
    return [expr {double($value)}]
}

# ngspice's own figures from a log: netlist loading time (s) and the sum of transient analysis times
# (s). rusage prints a running total that a reset starts again, so a drop begins a new sum.
proc pils::ekv::bench::Times {log where} {
    if {![regexp {Netlist loading time = (\S*)} $log -> load]} { error "pils bench: $where: the log gives no netlist loading time" }
    set load [Seconds $where "netlist loading time" $load]
    set total 0.0
    set last 0.0
    set seen 0
    foreach {- v} [regexp -all -inline {Transient analysis time = (\S*)} $log] {
        set v [Seconds $where "transient analysis time" $v]
        set total [expr {$v >= $last ? $total + $v - $last : $total + $v}]
        set last $v
        incr seen
    }
    if {!$seen} { error "pils bench: $where: the log gives no transient analysis time" }
    return [list $load $total]
}

# bound START LOAD TRAN POINTS -> (S + L + t)/((S + L)/N + t), the most that one session of N points
# can gain over one process per point: both pay every transient t, and the session pays the process
# start S and the model load L once instead of N times.
proc pils::ekv::bench::bound {start load tran points} {
    set start [Seconds bound "process start" $start]
    set load [Seconds bound "model load" $load]
    set tran [Seconds bound "transient time" $tran]
    if {$tran <= 0} { error "pils bench: bound: a transient time of 0 s leaves no bound" }
    if {![string is integer -strict $points] || $points < 1} { error "pils bench: bound: '$points' is not a count of points" }
    return [expr {($start + $load + $tran) / (($start + $load) / double($points) + $tran)}]
}

proc pils::ekv::bench::verdict {share} {
    variable goal
    if {![string is double -strict $share] || [regexp -nocase {nan|inf} $share] || $share <= 0} {
        error "pils bench: '$share' is not a share of the bound"
    }
    return [expr {$share >= $goal ? "met" : "not met"}]
}

# The delays {cell_rise cell_fall} (s) of every point of an arc deck's results, keyed {slew load} (s, F).
proc pils::ekv::bench::ArcDelays {text where} {
    set out {}
    foreach p [dict get [pils::measure::parse $text $where] points] {
        set k [list [format %.6g [dict get $p input_net_transition]] [format %.6g [dict get $p total_output_net_capacitance]]]
        set d {}
        foreach e {rise fall} {
            if {![dict get $p edges $e switched]} { error "pils bench: $where: $e at $k did not switch" }
            lappend d [dict get $p edges $e delay]
        }
        dict set out $k $d
    }
    return $out
}

proc pils::ekv::bench::ResetDelays {text where} {
    set out {}
    set k {}
    set d {}
    foreach l [pils::measure::lines $text $where bench_reset] {
        lassign $l n name value
        switch -- $name {
            input_net_transition { set k [list [format %.6g $value]] }
            total_output_net_capacitance { lappend k [format %.6g $value] }
            cell_rise { set d [list [pils::measure::Number $where "$name = $value" $value]] }
            cell_fall { lappend d [pils::measure::Number $where "$name = $value" $value]; dict set out $k $d }
            default { pils::measure::Fail $where "line $n '$name = $value' is not a line this bench prints" }
        }
    }
    return $out
}

proc pils::ekv::bench::ResetDeck {c corner slews caps} {
    set h [dict get $corner header]
    set th [dict get $h thresholds]
    set a [pils::ekv::shifter_arc $c]
    set rel [dict get $a related]
    set pin [dict get $a pin]
    lassign [pils::cell::swing $c $corner $rel] ilo ihi
    lassign [pils::cell::swing $c $corner $pin] olo ohi
    set railLines {}
    dict for {port v} [pils::cell::rails $c $corner] { lappend railLines "[pils::deck::source $port] [pils::deck::node $port] 0 [pils::deck::num $v]" }
    set span [expr {[dict get $th slew_upper_threshold_pct_rise] - [dict get $th slew_lower_threshold_pct_rise]}]
    return [pils::deck::fill bench_reset.sp [dict create \
        CELL [dict get $c name] CORNER [dict get $corner name] FLAVOUR [dict get $c flavour] RELATED $rel PIN $pin \
        MODELS [pils::corner::model_lib] PROCESS [dict get $corner process] NETLIST netlist.spice \
        TEMPERATURE [dict get $corner temperature] RAILS [join $railLines \n] \
        NODES [join [lmap p [dict get $c netlist ports] { pils::deck::node $p }]] \
        RELSRC [pils::deck::source $rel] RELNODE [pils::deck::node $rel] PINNODE [pils::deck::node $pin] \
        IN_LOW [pils::deck::num $ilo] IN_HIGH [pils::deck::num $ihi] \
        TH_IN_RISE [pils::deck::level $ilo $ihi [dict get $th input_threshold_pct_rise]] \
        TH_IN_FALL [pils::deck::level $ilo $ihi [dict get $th input_threshold_pct_fall]] \
        TH_OUT_RISE [pils::deck::level $olo $ohi [dict get $th output_threshold_pct_rise]] \
        TH_OUT_FALL [pils::deck::level $olo $ohi [dict get $th output_threshold_pct_fall]] \
        RAMP_PER_SLEW [pils::deck::num [expr {[dict get $h slew_derate_from_library] / $span}]] \
        WINDOW [pils::deck::num [expr {1.5 * [dict get $corner delay_limit]}]] T_START 1e-11 \
        SLEW0 [lindex $slews 0] CAP0 [lindex $caps 0] SLEWS [join $slews] CAPS [join $caps] RESULTS results.txt]]
}

# The product's arc deck, with ngspice's own timing printed before it quits.
proc pils::ekv::bench::ArcDeck {c corner slews loads} {
    set deck [pils::deck::arc $c $corner results.txt [list $slews $loads]]
    if {[string first "\nquit\n" $deck] < 0} { error "pils bench: the arc deck has no quit line" }
    return [string map [list "\nquit\n" "\nrusage everything\nquit\n"] $deck]
}

proc pils::ekv::bench::main {argv command} {
    variable corner
    variable slews
    variable loads
    variable probe
    variable reltol
    variable startRuns
    if {[llength $argv]} { error "pils bench takes no options" }
    set loadAverage [list [LoadAverage]]
    set cn $corner
    set corner [pils::corner::get $cn]
    set c [pils::cell::load $pils::ekv::cell $pils::ekv::flavour]
    set u [dict get $corner header units]
    set slewsSi [lmap s $slews { pils::deck::num [expr {$s * [dict get $u time]}] }]
    set capsSi [lmap x $loads { pils::deck::num [expr {$x * [dict get $u capacitive_load]}] }]
    set points [expr {[llength $slews] * [llength $loads]}]
    set dir [pils::run::build_dir bench]
    set netlist [dict get $c netlist text]
    set ways {}

    # process start, no model
    set starts {}
    for {set k 0} {$k < $startRuns} {incr k} {
        lassign [Run [file join $dir start [format %02d $k]] [pils::deck::fill bench_start.sp [dict create RESULTS results.txt]] "* no cell\n"] wall log text
        pils::measure::lines $text "bench start $k" bench_start
        lappend starts $wall
    }
    set start [expr {[tcl::mathop::+ {*}$starts] / $startRuns}]
    puts [format "process start: %.3f s, mean of %d" $start $startRuns]

    # one session, alter
    lassign [Run [file join $dir alter] [ArcDeck $c $corner $slews $loads] $netlist] wall log text
    lassign [Times $log alter] load tran
    dict set ways alter [dict create sessions 1 wall $wall load $load tran $tran \
        transients [pils::measure::transients $log] delays [ArcDelays $text "bench alter"]]
    puts [format "one session with alter: %.1f s" $wall]

    # one session, alterparam and reset
    lassign [Run [file join $dir reset] [ResetDeck $c $corner $slewsSi $capsSi] $netlist] wall log text
    lassign [Times $log reset] load tran
    dict set ways reset [dict create sessions 1 wall $wall load $load tran $tran \
        transients [pils::measure::transients $log] delays [ResetDelays $text "bench reset"]]
    puts [format "one session with alterparam and reset: %.1f s" $wall]

    # one process per point
    set sum [dict create wall 0.0 load 0.0 tran 0.0 transients 0]
    set loadTimes {}
    set delays {}
    set k 0
    foreach s $slews {
        foreach x $loads {
            lassign [Run [file join $dir process [format %02d $k]] [ArcDeck $c $corner [list $s] [list $x]] $netlist] wall log text
            lassign [Times $log "process $k"] load tran
            dict set sum wall [expr {[dict get $sum wall] + $wall}]
            dict set sum load [expr {[dict get $sum load] + $load}]
            lappend loadTimes $load
            dict set sum tran [expr {[dict get $sum tran] + $tran}]
            dict incr sum transients [pils::measure::transients $log]
            set delays [dict merge $delays [ArcDelays $text "bench process $k"]]
            incr k
        }
    }
    dict set ways process [dict merge $sum [dict create sessions $points delays $delays]]
    puts [format "one process per point: %.1f s" [dict get $sum wall]]

    # checks
    set key [list [format %.6g [expr {[lindex $probe 0] * [dict get $u time]}]] [format %.6g [expr {[lindex $probe 1] * [dict get $u capacitive_load]}]]]
    set agree {}
    dict for {way w} $ways {
        if {[dict size [dict get $w delays]] != $points} { error "pils bench: $way gave [dict size [dict get $w delays]] points for $points" }
        if {[dict get $w transients] != $points} { error "pils bench: $way ran [dict get $w transients] transients for $points points" }
        if {![dict exists $w delays $key]} { error "pils bench: $way has no point at $key" }
        lappend agree $way [dict get $w delays $key]
    }
    lassign [dict get $agree alter] r0 f0
    set worst 0.0
    foreach {way d} $agree {
        lassign $d r f
        set worst [expr {max($worst, abs($r - $r0) / $r0, abs($f - $f0) / $f0)}]
    }
    lappend loadAverage [LoadAverage]
    set load [expr {[dict get $ways process load] / $points}]
    set tran [expr {[dict get $ways alter tran] / $points}]
    set limit [bound $start $load $tran $points]
    set measured [expr {[dict get $ways process wall] / [dict get $ways alter wall]}]
    set b [dict create starts $starts start $start loads $loadTimes load $load tran $tran bound $limit \
        measured $measured share [expr {$measured / $limit}] load_average $loadAverage]
    puts [format "bound %.1f, measured %.1f, share %.1f%%" $limit $measured [expr {100 * $measured / $limit}]]
    set path [Report $ways $agree $worst $points $cn $command $b]
    puts "wrote [pils::run::relative $path]"
    if {$worst > $reltol} { error "pils bench: the three ways differ by [format %.2e $worst] at $key, more than reltol $reltol" }
}

# The 1, 5 and 15 minute load averages of the machine.
proc pils::ekv::bench::LoadAverage {} {
    if {[catch {pils::run::read_file /proc/loadavg} text] || ![regexp {^(\S+) (\S+) (\S+) } $text -> a b c]} {
        error "pils bench: /proc/loadavg gives no load average"
    }
    return [list $a $b $c]
}

proc pils::ekv::bench::Report {ways agree worst points corner command b} {
    variable probe
    variable reltol
    variable startRuns
    variable goal
    set u [dict get [pils::corner::get $corner] header units]
    set tu [pils::ekv::unit_name [dict get $u time_text]]
    set cu [pils::ekv::unit_name [dict get $u capacitive_load_text]]
    set per [dict create]
    dict for {way w} $ways { dict set per $way [expr {[dict get $w wall] / $points}] }
    set names {alter "one session, alter" reset "one session, alterparam and reset" process "one process per point"}
    set r {}
    lappend r "# make bench: one session against one process per point" ""
    lappend r "Generated by `$command` (make bench) at commit [pils::ekv::commit]; do not edit." ""
    lassign [dict get $b load_average] before after
    lappend r "The same $points points of $pils::ekv::cell ($pils::ekv::flavour netlist, $corner, A to X, both edges: input_net_transition [join $pils::ekv::bench::slews {, }] $tu by total_output_net_capacitance [join $pils::ekv::bench::loads {, }] $cu) were run three ways, one ngspice process at a time. The product's arc deck ran them with alter in one session, decks/bench_reset.sp with alterparam and reset in one session, and the product's arc deck again with one point in a process of its own. Wall time is measured around each process. Model load and transient time are ngspice's own figures (rusage). The machine's load averages over 1, 5 and 15 minutes (/proc/loadavg) were [join $before {, }] at the start of the run and [join $after {, }] at its end." ""
    lappend r "## 1. Time per point" "" "The table below gives each way's times and its speed-up over one process per point." ""
    lappend r "| way | sessions | transients | wall (s) | model load (s) | transient time (s) | wall per point (s) | wall per point less the load (s) | speed-up, wall | speed-up, less the load | wall less the load over transient time |"
    lappend r "|---|---|---|---|---|---|---|---|---|---|---|"
    set base [dict get $per process]
    dict for {way w} $ways {
        set net [expr {([dict get $w wall] - [dict get $w load]) / $points}]
        lappend r [format "| %s | %d | %d | %.2f | %.2f | %.2f | %.4f | %.4f | %.1f | %.1f | %.2f |" [dict get $names $way] \
            [dict get $w sessions] [dict get $w transients] [dict get $w wall] [dict get $w load] [dict get $w tran] \
            [dict get $per $way] $net [expr {$base / [dict get $per $way]}] [expr {$base / $net}] \
            [expr {([dict get $w wall] - [dict get $w load]) / [dict get $w tran]}]]
    }
    lappend r "" "Speed-up, wall divides the wall time per point of one process per point by the way's. Speed-up, less the load, divides it by the way's wall time per point after the way's model load." ""
    set starts [dict get $b starts]
    set loads [dict get $b loads]
    set share [dict get $b share]
    set reset [expr {$base / [dict get $per reset] / [dict get $b bound]}]
    lappend r "## 2. Bound of one session" "" "One session cannot gain more over one process per point than (S + L + t)/((S + L)/N + t), since both pay every transient t and only the session saves the process start S and the model load L of all points but one. The table below gives the terms as measured in this run and the alter session's speed-up as a share of the bound. The goal is a share of at least [format %g [expr {100 * $goal}]]%." ""
    lappend r "| term | value | measured as |" "|---|---|---|"
    lappend r [format "| process start S | %.3f s | mean wall time of %d runs of decks/bench_start.sp, which loads no model (%.3f to %.3f s) |" \
        [dict get $b start] $startRuns [tcl::mathfunc::min {*}$starts] [tcl::mathfunc::max {*}$starts]]
    lappend r [format "| model load L | %.2f s | mean netlist loading time of the %d one-point processes (%.2f to %.2f s) |" \
        [dict get $b load] [llength $loads] [tcl::mathfunc::min {*}$loads] [tcl::mathfunc::max {*}$loads]]
    lappend r [format "| transient t | %.4f s | transient time of the alter session over its %d points |" [dict get $b tran] $points]
    lappend r "| points N | $points | |"
    lappend r [format "| bound | %.1f | |" [dict get $b bound]]
    lappend r [format "| measured speed-up | %.1f | wall time of one process per point over that of the alter session |" [dict get $b measured]]
    lappend r [format "| share of the bound | %.1f%% | goal %g%%, %s |" [expr {100 * $share}] [expr {100 * $goal}] [verdict $share]]
    lappend r "" [format "The bound takes one transient time t for both ways. The one-point processes took %.4f s a transient against the alter session's %.4f s, so a share above 100%% is possible. The alterparam and reset session reaches %.1f%% of the same bound." \
        [expr {[dict get $ways process tran] / $points}] [dict get $b tran] [expr {100 * $reset}]] ""
    lappend r "## 3. One delay three ways" "" [format "At input_net_transition %g %s and total_output_net_capacitance %g %s the delays (%s) below agree within %.2e of the alter session's (reltol %g)." [lindex $probe 0] $tu [lindex $probe 1] $cu $tu $worst $reltol] ""
    lappend r "| way | cell_rise ($tu) | cell_fall ($tu) |" "|---|---|---|"
    foreach {way d} $agree {
        lappend r [format "| %s | %.6f | %.6f |" [dict get $names $way] [expr {[lindex $d 0] / [dict get $u time]}] [expr {[lindex $d 1] / [dict get $u time]}]]
    }
    lappend r ""
    set path [file join $::pils::root reports bench.md]
    pils::run::write_file $path [join $r \n]
    return $path
}

# ---- commands ------------------------------------------------------------------------------------

proc pils::ekv::Python {args} {
    variable python
    if {![file executable $python]} { error "pils: no $python (make setup creates the venv with numpy, scipy and lmfit)" }
    set script [file join $::pils::root fit ekv.py]
    set code [catch {exec $python $script {*}$args >@ stdout 2>@ stderr} err opts]
    if {$code} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} { return [lindex $ec 2] }
        error "pils: fit/ekv.py did not run: $err"
    }
    return 0
}

proc pils::ekv::Options {cmd argv allowed} {
    set o [dict create jobs {} check 0]
    while {[llength $argv]} {
        set argv [lassign $argv a]
        if {$a eq "--check" && "check" in $allowed} {
            dict set o check 1
        } elseif {$a eq "-jobs" && [llength $argv]} {
            set argv [lassign $argv n]
            if {![string is integer -strict $n] || $n < 1} { error "pils $cmd: -jobs takes a count" }
            dict set o jobs $n
        } else {
            error "pils $cmd: unknown option '$a' (pils $cmd [join [lmap k $allowed { expr {$k eq "check" ? "?--check?" : "?-$k N?"} }]])"
        }
    }
    return $o
}

proc pils::ekv::Stats {what t} {
    set s $pils::run::stats
    puts [format "pils %s: %d runs, %d cached, %d analyses, peak RSS %d kB, %.1f s" $what \
        [dict get $s runs] [dict get $s cached] [dict get $s transients] [dict get $s peak_rss_kb] \
        [expr {([clock milliseconds] - $t) / 1000.0}]]
}

# Floors of the study corners from pils::shifter::measure, where it is built.
proc pils::ekv::floors {workers} {
    if {![llength [info commands ::pils::shifter::measure]]} { return {} }
    variable cell
    variable flavour
    variable studies
    set c [pils::cell::load $cell $flavour]
    set names [dict keys $studies]
    set out {}
    foreach name $names r [pils::shifter::measure $c [lmap n $names { study $n }] $workers] {
        if {[dict get $r reason] ne ""} { error "pils: the input-rail floor of $cell at $name: [dict get $r reason]" }
        dict set out $name [dict create floor [dict get $r floor] bracket [dict get $r bracket] run [dict get $r run]]
    }
    return $out
}

proc pils::ekv::main {cmd argv command} {
    set t [clock milliseconds]
    switch -- $cmd {
        devices {
            set o [Options $cmd $argv jobs]
            set results [run_devices [dict get $o jobs]]
            foreach r $results { puts "[dict get $r deck]: [llength [dict get $r curves]] temperatures, key [string range [dict get $r key] 0 15]" }
            Stats devices $t
        }
        sweep {
            set o [Options $cmd $argv jobs]
            foreach pair [run_sweeps [dict get $o jobs]] {
                lassign $pair names r
                puts "[dict get $r deck]: [llength [dict get $r points]] points, key [string range [dict get $r key] 0 15]"
            }
            Stats sweep $t
        }
        fit {
            set o [Options $cmd $argv {jobs check}]
            set workers [dict get $o jobs]
            variable cell
            check_sizes [pils::cell::load $cell $pils::ekv::flavour]
            set devices [run_devices $workers]
            set sweeps [run_sweeps $workers]
            set floors [floors $workers]
            set dir [pils::run::build_dir fit]
            set input [file join $dir input fit.json]
            pils::run::write_file $input [pils::run::to_json [fit_input $devices $sweeps $floors $command] [input_schema]]
            file delete -force [file join $dir model.json] [file join $dir omitted.txt]
            set report [file join $::pils::root reports ekv-fit.md]
            set rc [Python fit $input $dir $report]
            if {$rc} { error "pils fit: fit/ekv.py fit failed (exit $rc)" }
            puts "wrote [pils::run::relative [file join $dir model.json]], [pils::run::relative [file join $dir omitted.txt]] and [pils::run::relative $report]"
            Stats fit $t
            if {[dict get $o check]} {
                set rc [Python check $input [file join $dir model.json]]
                if {$rc} { error "pils fit --check: the gate failed (exit $rc)" }
            }
        }
        bench {
            pils::ekv::bench::main $argv $command
        }
        default { error "pils: no command $cmd in pils::ekv" }
    }
}
