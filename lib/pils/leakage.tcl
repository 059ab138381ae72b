# ==================================================================================================
# leakage.tcl: leakage per pg_pin and state, source domain off
# ==================================================================================================

package require cmdline

namespace eval pils::leakage {
    # the second method runs at this process and temperature (design review R1.5)
    variable secondMethod {ss 125}
    # what the second method reads of every BSIM4 device: its currents and its own vds
    variable deviceValues {vds id ibd ibs isub igidl igisl igs igd igb igcs igcd}
    # every state is solved at these gmin (S), in this order; the decks' own gmin is the first
    variable gmins {1e-15 1e-16 1e-17}
    variable gmin 1e-15
    variable abstol 1e-17
    # The smallest current difference the solves resolve (A): ten times abstol. At -40 C the source
    # currents come out in steps of 2^-56 A (1.4e-17 A) and more, so a 5% test on currents of that
    # size would judge rounding.
    variable resolution [expr {10 * $abstol}]
    variable reltol 1e-3
}

# ---- states --------------------------------------------------------------------------------------

# The internal nodes of the cell's netlist (no port), in the order the devices first name them.
proc pils::leakage::internal_nodes {c} { return [pils::netlist::internal_nodes [dict get $c netlist]] }

# The description's latch nodes as the netlist names them: the kit SPICE adds a trailing # to the
# names that Magic's extraction gives.
proc pils::leakage::latch_nodes {c} {
    set nodes [internal_nodes $c]
    set out {}
    foreach n [dict get $c latch] {
        if {$n in $nodes} {
            lappend out $n
        } elseif {"$n#" in $nodes} {
            lappend out "$n#"
        } else {
            error "pils: cells/[dict get $c name].tcl names latch node $n, which is no node of [dict get $c netlist file]"
        }
    }
    return $out
}

# states C CORNER -> list of dicts, one per state:
#   name    the Liberty when of a when state; a description of a domain-off state
#   kind    when or off
#   rails   {PORT V} and inputs {PIN V} at the .op
#   expect  {OUTPUT 0|1}: the level each output must hold
#   held    {} or {latch {NODE NODE} inputs {PIN V}}: a state held by the latch, set with the
#           corner's rails and these inputs before the source domain goes off (a shifter) or the
#           enable closes (a latch_group)
#   sweep   {} or {input PIN}: in the loop, PIN is also swept from its ground to its rail
#   hold    (a closed latch's isolation states only) the level its outputs hold
proc pils::leakage::states {c corner} {
    set rails [pils::cell::rails $c $corner]
    set out {}
    foreach st [dict get $c states] {
        set w [pils::cell::when_text $st]
        set expect {}
        foreach o [dict get $c outputs] {
            dict set expect $o [pils::cell::output_level $c $o $st]
        }
        set held {}
        if {[pils::cell::held $c $st]} { set held [latch_hold $c $corner $expect] }
        lappend out [dict create name $w kind when rails $rails inputs [Levels $c $corner $st] expect $expect held $held sweep {}]
    }

    # always on: every primary_power rail at 0 V, and the outputs still follow the inputs
    if {[dict exists $c always_on] && [dict get $c always_on]} {
        set down {}
        dict for {port type} [dict get $c pg] {
            if {$type eq "primary_power"} { lappend down $port }
        }
        if {![llength $down]} { error "pils: [dict get $c name] is always_on and has no primary_power rail to take off" }
        set off $rails
        foreach port $down { dict set off $port 0.0 }
        foreach st [dict get $c states] {
            set expect {}
            foreach o [dict get $c outputs] {
                dict set expect $o [pils::cell::evaluate [dict get $c pins $o function] $st]
            }
            set levels [join [lmap {pin lvl} $st { format "%s at %d" $pin $lvl }] ", "]
            lappend out [dict create name "[join $down ,] off, $levels" kind off rails $off \
                inputs [Levels $c $corner $st] expect $expect held {} sweep {}]
        }
    }

    # source domain off: the shifter's latch holds X at 0 or at 1
    set src [dict get $c source_domain]
    set outRails [lsort -unique [lmap o [dict get $c outputs] { dict get $c pins $o related_power_pin }]]
    if {$src ni $outRails} {
        if {[llength [dict get $c latch]] != 2} {
            error "pils: cells/[dict get $c name].tcl: the source domain $src can be off while the output is on, and no latch is described for its held states"
        }
        set nodes [latch_nodes $c]
        set off [dict replace $rails $src 0.0]
        foreach level {0 1} {
            set setting {}
            foreach st [dict get $c states] {
                set hit 1
                foreach o [dict get $c outputs] {
                    if {[pils::cell::evaluate [dict get $c pins $o function] $st] != $level} { set hit 0 }
                }
                if {$hit} { set setting $st; break }
            }
            if {$setting eq ""} { error "pils: [dict get $c name]: no input state sets every output to $level" }
            set inputs [Levels $c $corner $setting]
            foreach pin [dict keys $inputs] {
                if {[dict get $c pins $pin related_power_pin] eq $src} { dict set inputs $pin 0.0 }
            }
            set expect {}
            foreach o [dict get $c outputs] { dict set expect $o $level }
            lappend out [dict create name "$src off, [join [dict get $c outputs] ,] held at $level" kind off \
                rails $off inputs $inputs expect $expect \
                held [dict create latch $nodes inputs [Levels $c $corner $setting]] sweep {}]
        }
    }

    # isolation enabled: the data input at 0, at 1 and at mid-rail (its driver's domain collapsed),
    # and swept from the mid-rail state. A closed latch holds either level: with the data input at 0
    # and at 1 those are its held `when` states above, so only mid-rail is added, once per held level.
    if {[dict size [dict get $c isolation]]} {
        set en [dict get $c isolation enable]
        set data [lsearch -all -inline -not -exact [dict get $c inputs] $en]
        if {[llength $data] != 1} { error "pils: [dict get $c name]: the enabled isolation states sweep one data input; the cell has [llength $data]" }
        if {[dict get $c isolation level] eq "hold"} {
            foreach level {0 1} {
                lappend out [isolation_state $c $corner 0.5 mid-rail 1 $level]
            }
        } else {
            foreach {label share} {0 0.0 1 1.0 mid-rail 0.5} {
                lappend out [isolation_state $c $corner $share $label [expr {$label eq "mid-rail"}]]
            }
        }
    }
    return $out
}

# latch_hold C CORNER EXPECT -> the held dict of a closed latch whose outputs hold EXPECT ({PIN
# 0|1}): its storage nodes, and the inputs that set it through the open latch.
proc pils::leakage::latch_hold {c corner expect} {
    if {![pils::cell::is_latch $c]} { error "pils: [dict get $c name] has no latch_group to hold a state" }
    if {[llength [dict get $c latch]] != 2} {
        error "pils: cells/[dict get $c name].tcl describes a latch_group and not its two storage nodes (latch NODE NODE)"
    }
    set g [dict get $c latch_group]
    set o [lindex [dict get $c outputs] 0]
    set data [expr {[pils::cell::latch_output $c $o 1] == [dict get $expect $o] ? 1 : 0}]
    foreach p [dict get $c outputs] {
        if {[pils::cell::latch_output $c $p $data] != [dict get $expect $p]} {
            error "pils: [dict get $c name]: no level of [dict get $g data_in] sets the outputs to [dict get $expect $p]"
        }
    }
    set setting [dict create [dict get $g data_in] $data [dict get $g enable] 1]
    return [dict create latch [latch_nodes $c] inputs [Levels $c $corner $setting]]
}

# isolation_state C CORNER SHARE LABEL SWEEP HOLD -> the state with the enable active and the data
# input at SHARE of its swing, named "EN=ACTIVE, PIN at LABEL"; with SWEEP the loop also sweeps the
# input. A latch that isolates by holding takes HOLD, the level its outputs hold (", Q held at 0").
proc pils::leakage::isolation_state {c corner share label {sweep 0} {hold {}}} {
    set en [dict get $c isolation enable]
    set active [dict get $c isolation active]
    set latched [expr {[dict get $c isolation level] eq "hold"}]
    if {$latched != ($hold ne "")} { error "pils: [dict get $c name]: a held level is given for a latch that isolates by holding, and only for it" }
    set expect {}
    foreach o [dict get $c outputs] {
        dict set expect $o [expr {$latched ? [pils::cell::latch_output $c $o $hold] : [dict get $c isolation level]}]
    }
    set inputs {}
    set data {}
    foreach pin [dict get $c inputs] {
        lassign [pils::cell::swing $c $corner $pin] lo hi
        if {$pin eq $en} {
            dict set inputs $pin [expr {$active ? $hi : $lo}]
        } else {
            dict set inputs $pin [expr {$lo + $share * ($hi - $lo)}]
            lappend data $pin
        }
    }
    set s [dict create name "$en=$active, [join $data ,] at $label" kind off rails [pils::cell::rails $c $corner] \
        inputs $inputs expect $expect held {} sweep [expr {$sweep ? [dict create input [lindex $data 0]] : {}}]]
    if {$latched} {
        dict set s name "[dict get $s name], [join [dict get $c outputs] ,] held at $hold"
        dict set s held [latch_hold $c $corner $expect]
        dict set s hold $hold
    }
    return $s
}

# The inputs' voltages in a state of 0|1 levels; a latch's state also gives its outputs, which are
# left out.
proc pils::leakage::Levels {c corner st} {
    set out {}
    dict for {pin lvl} $st {
        if {$pin in [dict get $c outputs]} continue
        lassign [pils::cell::swing $c $corner $pin] lo hi
        dict set out $pin [expr {$lvl ? $hi : $lo}]
    }
    return $out
}

# ---- decks ---------------------------------------------------------------------------------------

# Nodes and sources of an instance: xdut on the ports' own names, xheld and xset on the same names
# with _h and _s.
proc pils::leakage::Net {inst port} {
    set n [pils::deck::node $port]
    return [expr {$inst eq "xdut" ? $n : ($inst eq "xset" ? "${n}_s" : "${n}_h")}]
}

proc pils::leakage::Src {inst port} { return "v[Net $inst $port]" }

# Every node of an instance that a state prints: the ports, then the internal nodes.
proc pils::leakage::Nodes {c inst} {
    set out {}
    foreach p [dict get $c netlist ports] { lappend out [Net $inst $p] }
    foreach n [internal_nodes $c] { lappend out "$inst.$n" }
    return $out
}

# The nodes that a .nodeset holds: the internal nodes and the outputs; on xset, a closed latch's
# storage nodes and outputs alone.
proc pils::leakage::Held {c inst} {
    set out {}
    foreach n [expr {$inst eq "xset" ? [latch_nodes $c] : [internal_nodes $c]}] { lappend out "$inst.$n" }
    foreach o [dict get $c outputs] { lappend out [Net $inst $o] }
    return $out
}

# Lines that read, after an .op, the nodes that INST holds under FROM's names and make them INST's
# .nodeset (PARAM_K, K in the order of Held INST).
proc pils::leakage::CopyNodes {c from inst param} {
    set lines {}
    set k 0
    foreach n [Held $c $inst] {
        if {[string match "$inst.*" $n]} {
            set m "$from.[string range $n [string length $inst.] end]"
        } else {
            set m [Net $from [lindex [dict get $c outputs] [lsearch -exact [lmap o [dict get $c outputs] { Net $inst $o }] $n]]]
        }
        lappend lines "let ${param}c_$k = v($m)" "set ${param}v_$k = \"\$&${param}c_$k\"" "alterparam ${param}_$k = \$${param}v_$k"
        incr k
    }
    return $lines
}

proc pils::leakage::Pwl {points} { return "\[ [join [lmap v $points { pils::deck::num $v }]] \]" }

# alter lines that set every rail and input of INST to VALUES ({PORT V}), constant in time.
proc pils::leakage::Alters {inst values} {
    set out {}
    dict for {port v} $values {
        lappend out "alter @[Src $inst $port]\[pwl\] = [Pwl [list 0 $v 1 $v]]"
    }
    return $out
}

# alter lines that take every rail and input of INST from FROM to TO between T0 and T1.
proc pils::leakage::Ramps {inst from to t0 t1} {
    set out {}
    dict for {port a} $from {
        set b [dict get $to $port]
        lappend out "alter @[Src $inst $port]\[pwl\] = [Pwl [list 0 $a $t0 $a $t1 $b]]"
    }
    return $out
}

# Prints of a state on INST: each source's current, each output's level, each node's voltage, the
# BSIM4 currents of each device where DEVICES asks (second method, kit comparison), and the drain
# current of the STAGE devices (indexes into the netlist's devices).
proc pils::leakage::Prints {c inst results devices {stage {}}} {
    variable deviceValues
    set out {}
    set k 0
    foreach port [concat [dict keys [dict get $c pg]] [dict get $c inputs]] {
        # vectors are named by index: ngspice's echo drops the spaces around = after a name with "gnd"
        lappend out "let i_p$k = i([Src $inst $port])" "echo \"current_$port = \$&i_p$k\" >> $results"
        incr k
    }
    set k 0
    foreach pin [dict get $c outputs] {
        lappend out "let l_o$k = v([Net $inst $pin])" "echo \"level_$pin = \$&l_o$k\" >> $results"
        incr k
    }
    set k 0
    foreach n [Nodes $c $inst] {
        lappend out "let v_n$k = v($n)" "echo \"node_$k = \$&v_n$k\" >> $results"
        incr k
    }
    if {$devices} {
        set k 0
        foreach dev [dict get $c netlist devices] {
            foreach p $deviceValues {
                lappend out "let d_${k}_$p = [Device $inst $dev]\[$p\]" "echo \"device_${k}_$p = \$&d_${k}_$p\" >> $results"
            }
            incr k
        }
    }
    foreach k $stage {
        set dev [lindex [dict get $c netlist devices] $k]
        lappend out "let g_$k = [Device $inst $dev]\[id\]" "echo \"stage_$k = \$&g_$k\" >> $results"
    }
    return [join $out \n]
}

proc pils::leakage::Device {inst dev} {
    return "@m.$inst.[string tolower [dict get $dev name]].m[string tolower [dict get $dev model]]"
}

# The devices that a latch node drives outside the latch: gate on a latch node, neither drain nor
# source on one. With the source domain off the low node sits above 0 V and half opens them.
proc pils::leakage::stage_devices {c} {
    set nodes [latch_nodes $c]
    set out {}
    set k 0
    foreach dev [dict get $c netlist devices] {
        if {[dict get $dev g] in $nodes && [dict get $dev d] ni $nodes && [dict get $dev s] ni $nodes} { lappend out $k }
        incr k
    }
    return $out
}

# Lines that read the nodes of INST after the set analysis (tran ends at END, op has no END) and
# make them the .nodeset of the next .op; and the lines that print them. With LATCH (the latch
# nodes) the lines also read each latch node as set, before the source domain goes off (at SET of
# the transient), and name the one set low in the variable lowside (0 or 1).
proc pils::leakage::Nodeset {c inst results {end {}} {latch {}} {set {}}} {
    set lines {}
    set prints {}
    set k 0
    foreach n [Held $c $inst] {
        if {$end eq ""} {
            lappend lines "let e_$k = v($n)"
        } else {
            lappend lines "meas tran e_$k find v($n) at=[pils::deck::num $end]"
        }
        lappend lines "set s_$k = \"\$&e_$k\"" "alterparam ns_$k = \$s_$k"
        lappend prints "echo \"nodeset_$k = \$s_$k\" >> $results"
        incr k
    }
    if {[llength $latch]} {
        set k 0
        foreach n $latch {
            if {$end eq ""} {
                lappend lines "let set_$k = v($inst.$n)"
            } else {
                lappend lines "meas tran set_$k find v($inst.$n) at=[pils::deck::num $set]"
            }
            lappend lines "set t_$k = \"\$&set_$k\""
            lappend prints "echo \"set_$k = \$t_$k\" >> $results"
            incr k
        }
        lappend lines "if set_0 < set_1" "  set lowside = 0" "else" "  set lowside = 1" "end"
    }
    return [list [join $lines \n] [join $prints \n]]
}

# HeldTests C CORNER STATE INST SET_ALTERS RESULTS -> {TEXT INPUT TIMES}: the held state's
# time-domain test, input sweep and settling transient (leakage_held.sp) on INST, the input swept
# ({} where none is) and the settling transient's read times. SET_ALTERS take the rails and inputs
# from the set state to the state's own. A shifter's held state sweeps the one input on its source
# domain; a closed latch sweeps its data input where the state asks for a sweep (mid-rail), at the
# abstol of the state's own .op, which the sweep's peak is held against.
proc pils::leakage::HeldTests {c corner s inst setAlters results} {
    set u [dict get $corner header units]
    set latch [dict get $s held latch]
    set rails [dict get $s rails]
    set top [dict get $rails [dict get $c pins [lindex [dict get $c outputs] 0] related_power_pin]]

    # kick into the node set low, one branch per side
    set amps [expr {[pils::corner::limit held_kick_current] * [dict get $u current]}]
    set width [expr {[pils::corner::limit held_kick_time] * [dict get $u time]}]
    set watch [expr {[pils::corner::limit held_watch_time] * [dict get $u time]}]
    set on 1e-6
    set edge 1e-9
    set pulse [Pwl [list 0 0 $on 0 [expr {$on + $edge}] $amps [expr {$on + $edge + $width}] $amps [expr {$on + 2 * $edge + $width}] 0]]
    foreach k {0 1} {
        set low "$inst.[lindex $latch $k]"
        set other "$inst.[lindex $latch [expr {1 - $k}]]"
        set kick($k) [join [list "  alter @ik_$k\[pwl\] = $pulse" \
            "  tran [pils::deck::num [expr {$watch / 20}]] [pils::deck::num $watch]" \
            "  meas tran kick_peak max v($low)" \
            "  meas tran kick_end find v($low) at=[pils::deck::num $watch]" \
            "  meas tran kick_other_max max v($other)" \
            "  meas tran kick_other_min min v($other)" \
            "  alter @ik_$k\[pwl\] = [Pwl {0 0 1 0}]"] \n]
    }
    set kickPrints [join [lmap q {peak end other_max other_min} { string cat "echo \"kick_$q = \$&kick_$q\" >> $results" }] \n]

    # the input swept by continuation
    if {[pils::cell::is_latch $c]} {
        set input [expr {[dict size [dict get $s sweep]] ? [dict get $s sweep input] : ""}]
    } else {
        set src [dict get $c source_domain]
        set swept {}
        foreach p [dict get $c inputs] {
            if {[dict get $c pins $p related_power_pin] eq $src} { lappend swept $p }
        }
        if {[llength $swept] != 1} { error "pils: [dict get $c name]: a held state sweeps one input on $src; the cell has [llength $swept]" }
        set input [lindex $swept 0]
    }
    if {$input eq ""} {
        set sweep "* no input sweep from this held state"
    } else {
        lassign [SweepLines $c $inst $input $results] vectors prints
        set sweep [string trimright [pils::deck::fill leakage_held_sweep.sp [dict create INPUT $input TOP [pils::deck::num $top] \
            STEP [pils::corner::limit held_sweep_step] INPUT_SOURCE [Src $inst $input] \
            SWEEP_VECTORS [join $vectors \n] SWEEP_PRINTS [join $prints \n]]] \n]
        if {[pils::cell::is_latch $c]} {
            set sweep [join [list "* the data sweep runs at the abstol of the state's own .op, which its peak is held against" \
                "option abstol=$pils::leakage::abstol" $sweep "option abstol=1e-15"] \n]
        }
    }

    # settling, read each decade from 1 us
    set stop [expr {[pils::corner::limit held_settle_stop] * [dict get $u time]}]
    set times {}
    for {set t 1e-6} {$t <= $stop * (1 + 1e-9)} {set t [expr {$t * 10}]} { lappend times $t }
    set settle {}
    set j 0
    foreach t $times {
        set at [pils::deck::num $t]
        lappend settle "if st_end >= $at" "  echo \"settle_time_$j = $at\" >> $results"
        set k 0
        foreach port [dict keys [dict get $c pg]] {
            lappend settle "  meas tran st_p${k}_$j find i([Src $inst $port]) at=$at" "  echo \"settle_current_${port}_$j = \$&st_p${k}_$j\" >> $results"
            incr k
        }
        set k 0
        foreach n $latch {
            lappend settle "  meas tran st_l${k}_$j find v($inst.$n) at=$at" "  echo \"settle_latch_${k}_$j = \$&st_l${k}_$j\" >> $results"
            incr k
        }
        set k 0
        foreach o [dict get $c outputs] {
            lappend settle "  meas tran st_o${k}_$j find v([Net $inst $o]) at=$at" "  echo \"settle_level_${o}_$j = \$&st_o${k}_$j\" >> $results"
            incr k
        }
        lappend settle "end"
        incr j
    }

    set text [pils::deck::fill leakage_held.sp [dict create KICK_CURRENT [pils::deck::num $amps] \
        KICK_TIME [pils::deck::num $width] KICK_0 $kick(0) KICK_1 $kick(1) KICK_PRINTS $kickPrints RESULTS $results \
        SWEEP $sweep SETTLE_STOP [pils::deck::num $stop] SET_ALTERS [join $setAlters \n] ABSTOL $pils::leakage::abstol \
        SETTLE_POINTS [format %d [pils::corner::limit held_settle_points]] \
        SETTLE_STEP [pils::deck::num [expr {$stop / 50}]] SETTLE_PRINTS [join $settle \n]]]
    return [list $text $input $times]
}

# SweepLines C INST INPUT RESULTS -> {VECTORS PRINTS}: the lines that keep the DC sweep of INPUT on
# INST (its level, each rail's current, each output's level) and print each point.
proc pils::leakage::SweepLines {c inst input results} {
    set vectors [list "let sw_in = v([Net $inst $input])"]
    set prints [list "  let t_in = sw_in\[sk\]" "  echo \"sweep_input_\$&sk = \$&t_in\" >> $results"]
    set k 0
    foreach port [dict keys [dict get $c pg]] {
        lappend vectors "let sw_p$k = i([Src $inst $port])"
        lappend prints "  let t_p$k = sw_p$k\[sk\]" "  echo \"sweep_current_${port}_\$&sk = \$&t_p$k\" >> $results"
        incr k
    }
    set k 0
    foreach o [dict get $c outputs] {
        lappend vectors "let sw_o$k = v([Net $inst $o])"
        lappend prints "  let t_o$k = sw_o$k\[sk\]" "  echo \"sweep_level_${o}_\$&sk = \$&t_o$k\" >> $results"
        incr k
    }
    return [list $vectors $prints]
}

# DataSweep C CORNER STATE RESULTS -> the text of leakage_sweep.sp for an isolation state whose data
# input is swept, on xdut.
proc pils::leakage::DataSweep {c corner s results} {
    set input [dict get $s sweep input]
    lassign [pils::cell::swing $c $corner $input] lo hi
    lassign [SweepLines $c xdut $input $results] vectors prints
    return [pils::deck::fill leakage_sweep.sp [dict create INPUT $input ENABLE [dict get $c isolation enable] \
        BOTTOM [pils::deck::num $lo] TOP [pils::deck::num $hi] STEP [pils::corner::limit held_sweep_step] \
        INPUT_SOURCE [Src xdut $input] SWEEP_VECTORS [join $vectors \n] SWEEP_PRINTS [join $prints \n]]]
}

# The set transient: the ramp (floor_slew) and the time to settle after it (1.5 x delay_limit, as
# arc.sp's windows), both counts of the specification's units.
proc pils::leakage::Timing {corner} {
    set t0 1e-11
    set ramp [expr {[pils::corner::limit floor_slew] * [dict get $corner header units time]}]
    set end [expr {$t0 + $ramp + 1.5 * [dict get $corner delay_limit]}]
    return [list $t0 [expr {$t0 + $ramp}] $end]
}

# A latch is set through its open enable, which closes (t0 to t1) before the data input and any
# rail move to the state's levels (t2 to t3): moving both at once would race the closing edge. The
# closed phase lasts 0.75 x delay_limit before the move and 1.5 x delay_limit after it.
proc pils::leakage::LatchTiming {corner} {
    lassign [Timing $corner] t0 t1
    set t2 [expr {$t1 + 0.75 * [dict get $corner delay_limit]}]
    set t3 [expr {$t2 + $t1 - $t0}]
    return [list $t0 $t1 $t2 $t3 [expr {$t3 + 1.5 * [dict get $corner delay_limit]}]]
}

# alter lines that take a latch on INST from FROM to TO: the enable first, then the rest, at TIMES
# ({t0 t1 t2 t3}, LatchTiming's by default).
proc pils::leakage::LatchRamps {c inst from to corner {times {}}} {
    lassign [expr {[llength $times] ? $times : [LatchTiming $corner]}] t0 t1 t2 t3
    set en [dict get $c latch_group enable]
    set out {}
    dict for {port a} $from {
        set b [dict get $to $port]
        lassign [expr {$port eq $en ? [list $t0 $t1] : [list $t2 $t3]}] start stop
        lappend out "alter @[Src $inst $port]\[pwl\] = [Pwl [list 0 $a $start $a $stop $b]]"
    }
    return $out
}

proc pils::leakage::Tran {end} {
    return "tran [pils::deck::num [expr {$end / 400}]] [pils::deck::num [expr {$end * 1.001}]]"
}

# deck C CORNER TEMPERATURES STATES MODE -> {text plan}. MODE loop: when states by a plain .op
# (the arc deck's states block), held states on a second instance through a transient and .nodeset,
# other states by a plain .op. MODE check: every state on one instance through a .nodeset, reached
# by the other route: a transient from the other input levels where the loop used a plain .op, the
# .op of the set state where the loop used a transient. The returned plan says what each printed
# state is.
proc pils::leakage::deck {c corner temperatures states mode {results results.txt}} {
    variable secondMethod
    variable gmin
    variable abstol
    variable reltol
    set held [expr {$mode eq "loop" && [llength [lsearch -all -inline -not -exact [lmap s $states { dict get $s held }] {}]]}]
    set instances [expr {$held ? {xdut xheld} : {xdut}}]
    set nodesetInst [expr {$mode eq "check" ? "xdut" : ($held ? "xheld" : "")}]
    set rails [pils::cell::rails $c $corner]
    # The check reaches a closed latch on xset first: from the open latch's other nodes Newton lands
    # on the other side as the enable closes (isolatch_1, c, ss, 125 C, D at 0), so xset holds its
    # storage nodes and outputs alone. Its solution then holds every node of xdut, since from the
    # storage nodes alone a solve at gmin 1e-17 S lands on the other side as well (ss, -40 C).
    set probe [expr {$mode eq "check" && [pils::cell::is_latch $c] &&
        [llength [lsearch -all -inline -not -exact [lmap s $states { dict get $s held }] {}]]}]
    if {$probe} {
        lappend instances xset
        set en [dict get $c latch_group enable]
        set openLevel [lindex [pils::cell::swing $c $corner $en] 1]
    }

    set railLines {}
    set cellLines {}
    foreach inst $instances {
        dict for {port v} $rails {
            lappend railLines "[Src $inst $port] [Net $inst $port] 0 pwl(0 [pils::deck::num $v] 1 [pils::deck::num $v])"
        }
        lappend cellLines "$inst [join [lmap p [dict get $c netlist ports] { Net $inst $p }]] [dict get $c name]"
        foreach pin [dict get $c inputs] {
            # xset idles open, where its solution is unique
            set v [expr {$inst eq "xset" && $pin eq $en ? [pils::deck::num $openLevel] : 0}]
            lappend cellLines "[Src $inst $pin] [Net $inst $pin] 0 pwl(0 $v 1 $v)"
        }
    }
    set stage {}
    if {$held} {
        # the time-domain test's current into each latch node, 0 A but during the kick
        set k 0
        foreach n [latch_nodes $c] {
            lappend cellLines "ik_$k 0 xheld.$n pwl(0 0 1 0)"
            incr k
        }
        # a closed latch's storage nodes are driven to the rails: no half-open stage to report
        if {![pils::cell::is_latch $c]} { set stage [stage_devices $c] }
    }
    set nodesets "* none: every state of this deck is a plain .op"
    if {$nodesetInst ne ""} {
        set ns [Held $c $nodesetInst]
        set nodesets [join [list ".param [join [lmap n $ns { format ns_%d=0 [lsearch $ns $n] }]]" \
            ".nodeset [join [lmap n $ns { format "v(%s)={ns_%d}" $n [lsearch $ns $n] }]]"] \n]
        if {$probe} {
            set ns [Held $c xset]
            append nodesets \n [join [list ".param [join [lmap n $ns { format nq_%d=0 [lsearch $ns $n] }]]" \
                ".nodeset [join [lmap n $ns { format "v(%s)={nq_%d}" $n [lsearch $ns $n] }]]"] \n]
        }
    }

    lassign [Timing $corner] t0 t1 end
    set blocks {}
    set plan {}
    set transients 0
    foreach T $temperatures {
        set title "* ---- [format %g $T] C "
        lappend blocks "$title[string repeat - [expr {100 - [string length $title]}]]" "option temp=$T" \
            "echo \"temperature = $T\" >> $results"
        set second [expr {[dict get $corner process] eq [lindex $secondMethod 0] && $T == [lindex $secondMethod 1] && $mode eq "loop"}]
        # the kit's reference process and temperature: each device's body current, to name what the
        # kit's shipped figures leave out
        set devices [expr {$second || ([dict get $corner process] eq "tt" && $T == 25 && $mode eq "loop")}]
        set n 0
        foreach s $states {
            set inputs [dict get $s inputs]
            set finalValues [dict merge [dict get $s rails] $inputs]
            set isHeld [expr {[dict size [dict get $s held]] > 0}]
            if {$mode eq "loop" && !$isHeld} {
                set inst xdut
                set route "plain .op"
                set prints [Prints $c xdut $results $devices]
                if {[dict get $s kind] eq "when"} {
                    lappend blocks [pils::deck::fill state_op.sp [dict create STATE $n WHEN [dict get $s name] \
                        ALTERS [join [Alters xdut $finalValues] \n] PRINTS $prints RESULTS $results]]
                } else {
                    lappend blocks [pils::deck::fill leakage_op.sp [dict create STATE $n WHAT [dict get $s name] \
                        ALTERS [join [Alters xdut $finalValues] \n] PRINTS $prints RESULTS $results]]
                }
                if {[dict exists $s sweep] && [dict size [dict get $s sweep]]} {
                    lappend blocks [DataSweep $c $corner $s $results]
                    incr transients
                }
            } else {
                set inst $nodesetInst
                if {$isHeld} {
                    set setValues [dict merge $rails [dict get $s held inputs]]
                }
                set tests "* no time-domain test, input sweep or settling transient: not a held state of the loop"
                set latch {}
                if {$mode eq "loop"} {
                    if {[pils::cell::is_latch $c]} {
                        # held: set through the open latch, close it, then move the data input
                        set route "a transient that sets the open latch, closes it and then moves [dict get $c latch_group data_in]"
                        set setAlters [LatchRamps $c $inst $setValues $finalValues $corner]
                        set setEnd [lindex [LatchTiming $corner] end]
                        # The settling transient's largest step is 20 s, so ngspice takes no step
                        # under 0.2 ns (1e-11 of it), and on 0.1 ns edges the closing latch's nodes
                        # move faster than that (timestep too small at 25 C). Its edges take 0.2 us
                        # instead, all done by 0.7 us, before its first read at 1 us.
                        set settleAlters [LatchRamps $c $inst $setValues $finalValues $corner {1e-7 3e-7 5e-7 7e-7}]
                    } else {
                        # held: set the latch with the source domain on, then take it to 0 V
                        set route "a transient that sets the latch and then takes the source domain to 0 V"
                        set setAlters [Ramps $inst $setValues $finalValues $t0 $t1]
                        set settleAlters $setAlters
                        set setEnd $end
                    }
                    set analysis [Tran $setEnd]
                    set latch [dict get $s held latch]
                    lassign [Nodeset $c $inst $results $setEnd $latch $t0] setLines nsPrints
                    lassign [HeldTests $c $corner $s $inst $settleAlters $results] tests input times
                    # the set transient, the kick, the sweep where there is one and the settling transient
                    incr transients [expr {$input eq "" ? 3 : 4}]
                } elseif {$isHeld} {
                    set route "the .op of the state that sets the latch, with the source domain on"
                    set setAlters [Alters $inst $setValues]
                    set analysis op
                    set latch [dict get $s held latch]
                    lassign [Nodeset $c $inst $results {} $latch] setLines nsPrints
                    if {$probe} {
                        # open on both; closed on xset from its storage nodes, xdut still open at its
                        # own solution; then xset's every node is xdut's .nodeset
                        set route "the .op of the open latch that sets it, then of the latch closed from its storage nodes and outputs alone"
                        set setAlters [concat [Alters xset $setValues] $setAlters]
                        set sets {}
                        set k 0
                        foreach node $latch {
                            lappend sets "let set_$k = v(xset.$node)" "set t_$k = \"\$&set_$k\""
                            incr k
                        }
                        lappend sets "if set_0 < set_1" "  set lowside = 0" "else" "  set lowside = 1" "end"
                        set analysis [join [concat op [CopyNodes $c xdut xdut ns] [CopyNodes $c xset xset nq] $sets \
                            [list "destroy all" reset "option temp=$T" "option abstol=$abstol"] \
                            [Alters xset $finalValues] [Alters xdut $setValues] op] \n]
                        set setLines [join [CopyNodes $c xset xdut ns] \n]
                        set nsPrints [join [concat [lmap k [lsearch -all [Held $c xdut] *] { string cat "echo \"nodeset_$k = \$nsv_$k\" >> $results" }] \
                            [lmap k {0 1} { string cat "echo \"set_$k = \$t_$k\" >> $results" }]] \n]
                    }
                } else {
                    # each input starts at the other rail (mid-rail from the low one) and ramps to its level
                    set route "a transient from the other input levels"
                    set from [dict get $s rails]
                    dict for {pin v} $inputs {
                        lassign [pils::cell::swing $c $corner $pin] lo hi
                        dict set from $pin [expr {$v < ($lo + $hi) / 2.0 ? $hi : $lo}]
                    }
                    set setAlters [Ramps $inst $from $finalValues $t0 $t1]
                    set analysis "option abstol=1e-15\n[Tran $end]"
                    lassign [Nodeset $c $inst $results $end] setLines nsPrints
                    incr transients
                }
                set fromLast "destroy all"
                if {$isHeld} {
                    set k 0
                    set fromLast {}
                    foreach node [Held $c $inst] {
                        lappend fromLast "let c_$k = v($node)" "set s_$k = \"\$&c_$k\"" "alterparam ns_$k = \$s_$k"
                        incr k
                    }
                    lappend fromLast "destroy all" "reset" "option temp=$T" {*}[Alters $inst $finalValues]
                    # xset open at its own solution, as it was set
                    if {$probe} { lappend fromLast {*}[Alters xset $setValues] }
                    set fromLast [join $fromLast \n]
                }
                lappend blocks [pils::deck::fill leakage_nodeset.sp [dict create STATE $n WHAT [dict get $s name] FROM_LAST $fromLast \
                    ROUTE $route INSTANCE $inst SET_ALTERS [join $setAlters \n] SET_ANALYSIS $analysis \
                    SET_VALUES $setLines TEMPERATURE $T ABSTOL $abstol ALTERS [join [concat [Alters $inst $finalValues] \
                        [expr {$probe && $isHeld ? [Alters xset $setValues] : {}}]] \n] \
                    NODESET_PRINTS $nsPrints PRINTS [Prints $c $inst $results $devices [expr {$inst eq "xheld" ? $stage : {}}]] \
                    HELD_TESTS $tests RESULTS $results]]
            }
            set p [dict create temperature $T state $n name [dict get $s name] instance $inst \
                route $route devices $devices second $second tests 0]
            if {$mode eq "loop" && $isHeld} {
                dict set p tests 1
                # a shifter's input sweep; a latch's data sweep is the state's own sweep below
                if {$input ne "" && ![pils::cell::is_latch $c]} { dict set p input $input }
                dict set p settle_times $times
                dict set p stage $stage
            }
            if {$mode eq "loop" && [dict exists $s sweep] && [dict size [dict get $s sweep]]} {
                dict set p sweep [dict get $s sweep input]
            }
            lappend plan $p
            incr n
        }
    }
    set bench [expr {$mode eq "loop" ? "leakage" : "leakage_check"}]
    set text [pils::deck::fill leakage.sp [dict create BENCH $bench CELL [dict get $c name] \
        CORNER [dict get $corner name] FLAVOUR [dict get $c flavour] TEMPERATURES [join [lmap t $temperatures { format %g $t }] ", "] \
        MODELS [pils::corner::model_lib] PROCESS [dict get $corner process] NETLIST netlist.spice \
        TEMPERATURE [lindex $temperatures 0] GMIN $gmin ABSTOL $abstol RELTOL $reltol RAILS [join $railLines \n] \
        CELLS [join $cellLines \n] NODESETS $nodesets BLOCKS [join $blocks \n] RESULTS $results]]
    return [list $text [dict create states $plan transients $transients nodes [Nodes $c xdut]]]
}

# ---- results -------------------------------------------------------------------------------------

# read BENCH TEXT WHERE LOG -> dict bench temperatures {{temperature T states {STATE ...}} ...}. A
# STATE: state N, nodeset {K V}, set {K V}, kick {peak V end V other_max V other_min V node K},
# sweep {K {input V current {PORT A} level {PIN V}}}, settle {K {time s current {PORT A} level {PIN V}
# latch {K V}}}, run {points N end s} (of the settling transient),
# solves {{gmin G current {PORT A} level {PIN V} node {K V} device {K_PARAM A} stage {K A}} ...}.
proc pils::leakage::read {bench text where log} {
    set temps {}
    set block {}
    set cur {}
    foreach l [pils::measure::lines $text $where $bench] {
        lassign $l n name value
        set line "$name = $value"
        switch -regexp -matchvar m -- $name {
            {^temperature$} {
                Close block cur $where
                if {[dict size $block]} { lappend temps $block }
                set block [dict create temperature [pils::measure::Number $where $line $value] states {}]
            }
            {^state$} {
                if {![dict size $block]} { pils::measure::Fail $where "line $n '$line' comes before any temperature" }
                if {![string is integer -strict $value] || $value < 0} { pils::measure::Fail $where "line $n '$line': a state is a count" }
                Close block cur $where
                if {$value != [llength [dict get $block states]]} {
                    pils::measure::Fail $where "line $n '$line' stands where state [llength [dict get $block states]] belongs"
                }
                set cur [dict create state $value nodeset {} set {} kick {} sweep {} settle {} run {} solves {}]
            }
            {^solve$} {
                if {![dict size $cur]} { pils::measure::Fail $where "line $n '$line' is out of place" }
                dict lappend cur solves [dict create gmin [pils::measure::Number $where $line $value] \
                    current {} level {} node {} device {} stage {}]
            }
            {^(current|level|node|device|stage)_([A-Za-z0-9_]+)$} {
                lassign $m - kind key
                if {![dict size $cur] || ![llength [dict get $cur solves]]} { pils::measure::Fail $where "line $n '$line' is out of place" }
                set solve [lindex [dict get $cur solves] end]
                if {[dict exists $solve $kind $key]} { pils::measure::Fail $where "line $n '$line' is out of place" }
                dict set solve $kind $key [pils::measure::Number $where $line $value]
                dict set cur solves [lreplace [dict get $cur solves] end end $solve]
            }
            {^(nodeset|set)_([0-9]+)$} {
                lassign $m - kind key
                if {![dict size $cur] || [dict exists $cur $kind $key]} { pils::measure::Fail $where "line $n '$line' is out of place" }
                dict set cur $kind $key [pils::measure::Number $where $line $value]
            }
            {^settle_(points|end)$} {
                set key [lindex $m 1]
                if {![dict size $cur] || [dict exists $cur run $key]} { pils::measure::Fail $where "line $n '$line' is out of place" }
                dict set cur run $key [pils::measure::Number $where $line $value]
            }
            {^kick_(peak|end|other_max|other_min|node)$} {
                set key [lindex $m 1]
                if {![dict size $cur] || [dict exists $cur kick $key]} { pils::measure::Fail $where "line $n '$line' is out of place" }
                dict set cur kick $key [pils::measure::Number $where $line $value]
            }
            {^(sweep|settle)_(input|time|current_(.+)|level_(.+)|latch_([0-9]+))_([0-9]+)$} {
                lassign $m - kind what port pin node k
                set field [expr {$port ne "" ? "current $port" : ($pin ne "" ? "level $pin" : ($node ne "" ? "latch $node" : $what))}]
                set ok [expr {$kind eq "sweep" ? $what in {input} || $port ne "" || $pin ne "" : $what in {time} || $port ne "" || $pin ne "" || $node ne ""}]
                if {![dict size $cur] || !$ok || [dict exists $cur $kind $k {*}$field]} { pils::measure::Fail $where "line $n '$line' is out of place" }
                dict set cur $kind $k {*}$field [pils::measure::Number $where $line $value]
            }
            default { pils::measure::Fail $where "line $n '$line' is not a line this bench prints" }
        }
    }
    Close block cur $where
    if {[dict size $block]} { lappend temps $block }
    if {![llength $temps]} { pils::measure::Fail $where "no temperature was printed" }
    foreach b $temps {
        if {![llength [dict get $b states]]} { pils::measure::Fail $where "temperature [dict get $b temperature] has no state" }
    }
    return [dict create bench $bench temperatures $temps]
}

proc pils::leakage::Close {bv cv where} {
    upvar 1 $bv block $cv cur
    if {![dict size $cur]} return
    if {![llength [dict get $cur solves]]} { pils::measure::Fail $where "state [dict get $cur state] printed no solve" }
    foreach solve [dict get $cur solves] {
        foreach k {current level node} {
            if {![dict size [dict get $solve $k]]} {
                pils::measure::Fail $where "state [dict get $cur state] printed no $k at gmin [dict get $solve gmin] S"
            }
        }
    }
    dict lappend block states $cur
    set cur {}
}

proc pils::leakage::schema {} {
    set solve {obj {gmin n current {map n} level {map n} node {map n} device {map n} stage {map n}}}
    set st [list obj [dict create state n nodeset {map n} set {map n} kick {map n} \
        sweep {map {obj {input n current {map n} level {map n}}}} \
        settle {map {obj {time n current {map n} level {map n} latch {map n}}}} run {map n} solves [list list $solve]]]
    return [list obj [dict create temperatures [list list [list obj [dict create temperature n states [list list $st]]]]]]
}

pils::run::bench leakage {pils::leakage::read leakage} [pils::leakage::schema]
pils::run::bench leakage_check {pils::leakage::read leakage_check} [pils::leakage::schema]

# ---- figures -------------------------------------------------------------------------------------

# The current that a rail delivers into the cell (A): ngspice gives a source's current from its
# positive node through the source, so a rail that delivers reads negative. A rail that the cell
# charges keeps its negative sign.
proc pils::leakage::rail_current {measured port} {
    if {![dict exists $measured current $port]} { error "pils: no current of $port was printed" }
    return [expr {-[dict get $measured current $port]}]
}

# pick GMINS CURRENTS -> dict method value share: one current solved at three gmin (falling). The
# least-squares line through the three is taken to gmin = 0 when it passes within gmin_line_share
# of each solve's own current (extrapolated); else the last solve is taken when the last two agree
# within gmin_converged_share of the last (converged); else the current is gmin-limited and has no
# value. Either share has the solves' resolution as its floor. share is the part of the first
# solve's current that the value leaves out.
proc pils::leakage::pick {gmins currents} {
    variable resolution
    if {[llength $gmins] != 3 || [llength $currents] != 3} { error "pils: a gmin series takes three solves, not [llength $currents]" }
    foreach v [concat $gmins $currents] {
        if {![string is double -strict $v] || [regexp -nocase {nan|inf} $v]} { error "pils: '$v' is not a finite number" }
    }
    lassign $gmins g1 g2 g3
    lassign $currents i1 i2 i3
    if {!($g1 > $g2 && $g2 > $g3 && $g3 > 0)} { error "pils: the gmin series $gmins does not fall" }

    # least squares, in units of the first gmin to keep the sums near 1
    set gs [lmap g $gmins { expr {$g / $g1} }]
    set gm [expr {([lindex $gs 0] + [lindex $gs 1] + [lindex $gs 2]) / 3.0}]
    set im [expr {($i1 + $i2 + $i3) / 3.0}]
    set sxx 0.0
    set sxy 0.0
    foreach g $gs i $currents {
        set sxx [expr {$sxx + ($g - $gm) ** 2}]
        set sxy [expr {$sxy + ($g - $gm) * ($i - $im)}]
    }
    set slope [expr {$sxy / $sxx}]
    set zero [expr {$im - $slope * $gm}]
    set line 1
    foreach g $gs i $currents {
        if {abs($i - ($zero + $slope * $g)) > max([pils::corner::limit gmin_line_share] * abs($i), $resolution)} { set line 0 }
    }

    if {$line} {
        set out [dict create method extrapolated value $zero]
    } elseif {abs($i3 - $i2) <= max([pils::corner::limit gmin_converged_share] * abs($i3), $resolution)} {
        set out [dict create method converged value $i3]
    } else {
        return [dict create method limited value {} share {}]
    }
    dict set out share [expr {$i1 == 0 ? 0.0 : ($i1 - [dict get $out value]) / $i1}]
    return $out
}

# gmin_figures GMINS SERIES LIVE -> dict status (ok or limited) current method share limited: each
# rail of SERIES ({PORT {I1 I2 I3}}) picked; the state is gmin-limited when a rail of LIVE is. A rail
# outside LIVE (at 0 V) keeps its last solve.
proc pils::leakage::gmin_figures {gmins series live} {
    set out [dict create status ok current {} method {} share {} limited {}]
    dict for {port currents} $series {
        if {$port ni $live} {
            dict set out current $port [lindex $currents end]
            dict set out method $port off
            dict set out share $port 0.0
            continue
        }
        set p [pick $gmins $currents]
        dict set out method $port [dict get $p method]
        dict set out share $port [dict get $p share]
        if {[dict get $p method] eq "limited"} {
            dict set out status limited
            dict lappend out limited $port
        } else {
            dict set out current $port [dict get $p value]
        }
    }
    return $out
}

# kick_test KICK LOW OTHER VPWR -> {} or the reason the held state failed its time-domain test. LOW
# and OTHER are the latch nodes' .op values; the low node must have moved up under the kick and be
# lower at the end than at its peak, and the other node must stay within settle_share of VPWR of
# its .op value throughout.
proc pils::leakage::kick_test {kick low other vpwr} {
    foreach k {peak end other_max other_min} {
        if {![dict exists $kick $k]} { return "the time-domain test printed no $k" }
    }
    set share [pils::corner::limit settle_share]
    set reasons {}
    lassign [list [dict get $kick peak] [dict get $kick end]] peak end
    if {$peak <= $low} {
        lappend reasons [format "the kick did not move the low latch node from %.4g V" $low]
    } elseif {$end >= $peak} {
        lappend reasons [format "the low latch node did not come back after the kick: %.4g V at the .op, %.4g V at its peak, %.4g V at the end" $low $peak $end]
    }
    set moved [expr {max([dict get $kick other_max] - $other, $other - [dict get $kick other_min])}]
    if {$moved > $share * $vpwr} {
        lappend reasons [format "the high latch node moved %.4g V from its .op value of %.4g V after the kick, over %g x %g V" $moved $other $share $vpwr]
    }
    return [join $reasons "; "]
}

# sweep_figures SWEEP C RAILS HELD -> dict points peaks {PORT {current A level V}} flip V|{} held0: the
# input sweep of a held state. peaks: per rail the delivered current of greatest magnitude and its
# input level; flip: the first input level at which an output leaves the level HELD ({PIN 0|1});
# held0: whether every output holds at the sweep's first point.
proc pils::leakage::sweep_figures {sweep c rails held} {
    set share [pils::corner::limit settle_share]
    set points [lsort -integer [dict keys $sweep]]
    if {![llength $points]} { error "pils: the input sweep printed no point" }
    if {[lindex $points end] != [llength $points] - 1} { error "pils: the input sweep's points are not 0 to [expr {[llength $points] - 1}]" }
    set peaks {}
    set flip {}
    set held0 1
    foreach k $points {
        set pt [dict get $sweep $k]
        foreach f {input current level} {
            if {![dict exists $pt $f]} { error "pils: point $k of the input sweep printed no $f" }
        }
        set a [dict get $pt input]
        dict for {port v} $rails {
            if {![dict exists $pt current $port]} { error "pils: point $k of the input sweep printed no current of $port" }
            set i [expr {-[dict get $pt current $port]}]
            if {![dict exists $peaks $port] || abs($i) > abs([dict get $peaks $port current])} {
                dict set peaks $port [dict create current $i level $a]
            }
        }
        set holds 1
        dict for {o want} $held {
            if {![dict exists $pt level $o]} { error "pils: point $k of the input sweep printed no level of $o" }
            set lo [dict get $rails [dict get $c pins $o related_ground_pin]]
            set hi [dict get $rails [dict get $c pins $o related_power_pin]]
            set v [dict get $pt level $o]
            set target [expr {$want ? $hi : $lo}]
            if {abs($v - $target) > $share * ($hi - $lo)} { set holds 0 }
        }
        if {!$holds && $flip eq ""} { set flip $a }
        if {$k == 0 && !$holds} { set held0 0 }
    }
    return [dict create points [llength $points] peaks $peaks flip $flip held0 $held0]
}

# peak_test SWEEP MID -> {} or the reason a data sweep fails: each rail's peak (SWEEP, from
# sweep_figures) must be at least the state's own .op at the same gmin (MID, {PORT A}), less the
# direct-run check's share or the solves' resolution. The sweep passes through the state's own level,
# so a peak under it means the sweep did not follow the .op.
proc pils::leakage::peak_test {sweep mid} {
    variable resolution
    set share [pils::corner::limit leakage_check_share]
    set reasons {}
    dict for {port i} $mid {
        if {![dict exists $sweep peaks $port]} { return "the data sweep gave no peak of $port" }
        set peak [dict get $sweep peaks $port current]
        if {abs($peak) < abs($i) - max($share * abs($i), $resolution)} {
            lappend reasons [format "the data sweep's peak of %s, %.4g pA at %g V, is under the .op's %.4g pA" \
                $port [expr {$peak * 1e12}] [dict get $sweep peaks $port level] [expr {$i * 1e12}]]
        }
    }
    return [join $reasons "; "]
}

# settle_figures SETTLE RUN DC LATCH -> dict times currents {PORT {A ...}} levels {PIN {V ...}} latch
# {K {V ...}} points end settled: the settling transient from the set latch, read each decade up
# to where it got (RUN: its points and end time). settled is the first read from which every later
# read of each rail in DC ({PORT A}, the state's .op at the transient's own gmin) is within the
# direct-run check's share of it, or the solves' resolution; {} when that never happens within the
# run.
proc pils::leakage::settle_figures {settle run dc latch} {
    variable resolution
    foreach k {points end} {
        if {![dict exists $run $k]} { error "pils: the settling transient printed no $k" }
    }
    set points [lsort -integer [dict keys $settle]]
    if {[llength $points] && [lindex $points end] != [llength $points] - 1} { error "pils: the settling transient's reads are not 0 to [expr {[llength $points] - 1}]" }
    set times {}
    set currents {}
    set levels {}
    set nodes {}
    foreach k $points {
        set pt [dict get $settle $k]
        if {![dict exists $pt time]} { error "pils: point $k of the settling transient printed no time" }
        lappend times [dict get $pt time]
        dict for {port i} [dict get $pt current] { dict lappend currents $port [expr {-$i}] }
        if {[dict exists $pt level]} { dict for {o v} [dict get $pt level] { dict lappend levels $o $v } }
        for {set j 0} {$j < [llength $latch]} {incr j} {
            if {![dict exists $pt latch $j]} { error "pils: point $k of the settling transient printed no latch node $j" }
            dict lappend nodes $j [dict get $pt latch $j]
        }
    }
    dict for {port list} $currents {
        if {[llength $list] != [llength $times]} { error "pils: the settling transient printed $port at [llength $list] of [llength $times] reads" }
    }
    set settled {}
    set share [pils::corner::limit leakage_check_share]
    set first [llength $times]
    for {set k [expr {[llength $times] - 1}]} {$k >= 0} {incr k -1} {
        set in 1
        dict for {port i} $dc {
            if {![dict exists $currents $port]} { error "pils: the settling transient printed no current of $port" }
            if {![dict get [compare $i [lindex [dict get $currents $port] $k] $share $resolution] pass]} { set in 0 }
        }
        if {!$in} break
        set first $k
    }
    if {$first < [llength $times]} { set settled [lindex $times $first] }
    return [dict create times $times currents $currents levels $levels latch $nodes \
        points [dict get $run points] end [dict get $run end] settled $settled]
}

# figures C CORNER STATES PLAN RESULT WHERE -> list of dicts, one per temperature and state:
#   temperature name kind route status (ok, failed or limited) reason rails off
#   current {PORT A} power {PORT P} (power in the header's leakage_power_unit; the values picked
#   from the gmin series) series {PORT {A A A}} method {PORT extrapolated|converged|limited|off}
#   share {PORT gmin share of the first solve} residuals {A A A} (the sources' sum at each solve)
#   second {PORT {source A devices A}} body {K {name port body gidl}}
#   and, for a held state: latch {V V} (first solve) low K (the node set low) lows {V V V} and xs
#   {V V V} (that node and X at each solve) stage (A, or {}); in the loop also kick sweep settle
proc pils::leakage::figures {c corner states plan result where} {
    variable gmins
    set pu [dict get $corner header units leakage_power]
    set share [pils::corner::limit settle_share]
    set nodes [dict get $plan nodes]
    set measured {}
    foreach b [dict get $result temperatures] {
        foreach m [dict get $b states] { lappend measured [list [dict get $b temperature] $m] }
    }
    if {[llength $measured] != [llength [dict get $plan states]]} {
        error "pils: $where printed [llength $measured] states; its deck runs [llength [dict get $plan states]]"
    }
    if {[dict get $result transients] != [dict get $plan transients]} {
        error "pils: $where ran [dict get $result transients] transients; its deck runs [dict get $plan transients]"
    }
    set out {}
    foreach p [dict get $plan states] mt $measured {
        lassign $mt T m
        if {abs($T - [dict get $p temperature]) > 1e-9 || [dict get $m state] != [dict get $p state]} {
            error "pils: $where: state [dict get $m state] at $T C stands where state [dict get $p state] at [dict get $p temperature] C belongs"
        }
        set s [lindex $states [dict get $p state]]
        set solves [dict get $m solves]
        set printed [lmap v $solves { dict get $v gmin }]
        set same [expr {[llength $printed] == [llength $gmins]}]
        foreach a $printed b $gmins {
            if {$same && abs($a - $b) > 1e-6 * $b} { set same 0 }
        }
        if {!$same} { error "pils: $where: state [dict get $m state] at $T C was solved at gmin $printed S, not $gmins S" }
        set rails [dict get $s rails]
        set off {}
        dict for {port v} $rails {
            if {$v == 0 && [dict get $corner rails $port] > 0} { lappend off $port }
        }
        set row [dict create temperature $T name [dict get $s name] kind [dict get $s kind] route [dict get $p route] \
            status ok reason {} rails $rails off $off current {} power {} series {} method {} share {} \
            latch {} second {} body {} residuals {} run $where]
        set reasons {}

        # every solve: converged (the sources' currents sum to zero within reltol of the largest and
        # the resolution of each), outputs at their levels, the latch on its set side
        variable resolution
        variable reltol
        set isHeld [expr {[dict size [dict get $s held]] > 0}]
        set vpwr [dict get $rails [dict get $c pins [lindex [dict get $c outputs] 0] related_power_pin]]
        if {$isHeld} {
            set inst [dict get $p instance]
            set latch [dict get $s held latch]
            set idx [lmap n $latch { lsearch -exact [Nodes $c $inst] "$inst.$n" }]
            foreach k {0 1} {
                if {![dict exists $m set $k]} { error "pils: $where: held state [dict get $m state] at $T C printed no set level of latch node $k" }
            }
            set low [expr {[dict get $m set 0] < [dict get $m set 1] ? 0 : 1}]
            set high [expr {1 - $low}]
            dict set row low $low
            dict set row lows {}
            dict set row xs {}
        }
        set series {}
        foreach solve $solves {
            set g [format %g [dict get $solve gmin]]
            set sum 0.0
            set largest 0.0
            foreach port [concat [dict keys $rails] [dict get $c inputs]] {
                set i [rail_current $solve $port]
                set sum [expr {$sum + $i}]
                set largest [expr {max($largest, abs($i))}]
                if {$port in [dict keys $rails]} { dict lappend series $port $i }
            }
            dict lappend row residuals $sum
            if {abs($sum) > $reltol * $largest + [llength [concat [dict keys $rails] [dict get $c inputs]]] * $resolution} {
                lappend reasons [format "at gmin %s S the sources' currents sum to %.4g pA, not zero: the .op did not converge" $g [expr {$sum * 1e12}]]
            }
            if {[dict size [dict get $solve node]] != [llength $nodes]} {
                error "pils: $where: state [dict get $m state] at $T C printed [dict size [dict get $solve node]] nodes for [llength $nodes]"
            }
            dict for {o want} [dict get $s expect] {
                if {![dict exists $solve level $o]} { error "pils: $where: no level of $o was printed" }
                set lo [dict get $rails [dict get $c pins $o related_ground_pin]]
                set hi [dict get $rails [dict get $c pins $o related_power_pin]]
                set v [dict get $solve level $o]
                set got [expr {$v <= $lo + $share * ($hi - $lo) ? 0 : ($v >= $hi - $share * ($hi - $lo) ? 1 : "x")}]
                if {$got ne $want} { lappend reasons "at gmin $g S $o is [format %.4g $v] V, not $want" }
            }
            if {$isHeld} {
                dict lappend row xs [dict get $solve level [lindex [dict get $c outputs] 0]]
                set vs [lmap k $idx { dict get $solve node $k }]
                if {![dict size [dict get $row latch]]} { dict set row latch $vs }
                dict lappend row lows [lindex $vs $low]
                set apart [expr {[lindex $vs $high] - [lindex $vs $low]}]
                if {$apart < $share * $vpwr} {
                    lappend reasons [format "at gmin %s S latch node %s, set high, is %.4g V and %s, set low, is %.4g V: %.4g V apart, under %g x %g V" \
                        $g [lindex $latch $high] [lindex $vs $high] [lindex $latch $low] [lindex $vs $low] $apart $share $vpwr]
                }
            }
        }

        dict set row series $series
        dict set row level [dict get [lindex $solves 0] level]

        # each rail taken to gmin = 0
        set live {}
        foreach port [dict keys $rails] {
            if {$port ni $off} { lappend live $port }
        }
        set gf [gmin_figures $gmins [dict get $row series] $live]
        dict set row method [dict get $gf method]
        dict set row share [dict get $gf share]
        dict set row current [dict get $gf current]
        dict for {port i} [dict get $gf current] {
            dict set row power $port [expr {[dict get $rails $port] * $i / $pu}]
        }

        # the stage that the low latch node drives: its largest drain current, taken to gmin = 0 as
        # the rails are; none when the low node drives no stage
        if {$isHeld} {
            dict set row stage {}
            set driven {}
            foreach k [expr {[dict exists $p stage] ? [dict get $p stage] : {}}] {
                if {[dict get [lindex [dict get $c netlist devices] $k] g] eq [lindex $latch $low]} { lappend driven $k }
            }
            if {[llength $driven]} {
                set ids {}
                foreach solve $solves {
                    set id 0.0
                    foreach k $driven {
                        if {![dict exists $solve stage $k]} {
                            error "pils: $where: no drain current of device [dict get [lindex [dict get $c netlist devices] $k] name] was printed"
                        }
                        set id [expr {max($id, abs([dict get $solve stage $k]))}]
                    }
                    lappend ids $id
                }
                set sp [pick $gmins $ids]
                dict set row stage [dict get $sp value]
            }
        }
        if {[dict get $p tests]} {
            set kick [dict get $m kick]
            if {![dict exists $kick node] || [dict get $kick node] != $low} {
                lappend reasons "the time-domain test kicked latch node [expr {[dict exists $kick node] ? [dict get $kick node] : {none}}], not the one set low ($low)"
            } else {
                set r [kick_test $kick [lindex [dict get $row latch] $low] [lindex [dict get $row latch] $high] $vpwr]
                if {$r ne ""} { lappend reasons $r }
            }
            dict set row kick $kick
            if {[dict exists $p input]} {
                set sw [sweep_figures [dict get $m sweep] $c $rails [dict get $s expect]]
                dict set row sweep $sw
                dict set row sweep_input [dict get $p input]
                if {![dict get $sw held0]} { lappend reasons "the [dict get $p input] sweep did not start from the held state" }
            }
            set last {}
            foreach port $live { dict set last $port [lindex [dict get $series $port] end] }
            dict set row settle [settle_figures [dict get $m settle] [dict get $m run] $last $latch]
        }
        if {[dict exists $p sweep]} {
            set sw [sweep_figures [dict get $m sweep] $c $rails [dict get $s expect]]
            dict set row data_sweep $sw
            dict set row data_input [dict get $p sweep]
            set first [lindex $solves 0]
            dict set row data_mid {}
            foreach port $live { dict set row data_mid $port [rail_current $first $port] }
            set r [peak_test $sw [dict get $row data_mid]]
            if {$r ne ""} { lappend reasons $r }
            if {[dict get $p tests] && ![dict get $sw held0]} { lappend reasons "the [dict get $p sweep] sweep did not start from the held state" }
        }
        if {[dict exists $s hold]} { dict set row hold [dict get $s hold] }
        if {[dict get $p second]} {
            dict set row second [second_method $c $s [lindex $solves 0] $off]
        }
        if {[dict get $p devices]} {
            dict set row body [body_currents $c [lindex $solves 0]]
        }
        if {[llength $reasons]} {
            dict set row status failed
            dict set row reason "[join $reasons {; }] ($where)"
            dict set row current {}
            dict set row power {}
        } elseif {[dict get $gf status] eq "limited"} {
            dict set row status limited
            dict set row reason "gmin-limited on [join [dict get $gf limited] {, }] ($where)"
            dict set row current {}
            dict set row power {}
        }
        lappend out $row
    }
    return $out
}

# ---- second method -------------------------------------------------------------------------------

# Currents into a device at its terminals d g s b (A) from what BSIM4 reports of it. BSIM4 works in
# an n-type frame (a pfet's voltages and currents negated) and, where that frame's vds is negative,
# with drain and source exchanged: id flows from the working drain to the working source, impact
# ionisation (isub) from the working drain to the body. The junction currents (ibd, ibs) flow from
# the body, GIDL and GISL (igidl, igisl) from the drain and the source to the body, gate tunnelling
# from the gate; each of these is signed in the n-type frame on the netlist's own d and s.
proc pils::leakage::terminal_currents {dev values} {
    foreach p {vds id ibd ibs isub igidl igisl igs igd igb igcs igcd} {
        if {![dict exists $values $p]} { error "pils: device [dict get $dev name] has no $p" }
        set $p [dict get $values $p]
    }
    set type [expr {[pils::netlist::is_pfet $dev] ? -1.0 : 1.0}]
    lassign [expr {$vds >= 0 ? {d s} : {s d}}] wd ws
    set into [dict create d 0.0 g 0.0 s 0.0 b 0.0]
    # each pair: from, to, current in the n-type frame
    foreach {from to i} [list $wd $ws $id $wd b $isub b d $ibd b s $ibs d b $igidl s b $igisl \
                             g s $igs g s $igcs g d $igd g d $igcd g b $igb] {
        set real [expr {$type * $i}]
        dict set into $from [expr {[dict get $into $from] + $real}]
        dict set into $to [expr {[dict get $into $to] - $real}]
    }
    return $into
}

# second_method C STATE MEASURED OFF -> {PORT {source A devices A}}: each rail's delivered current
# and the sum of the currents into the devices' terminals on that rail. The rails OFF, which the
# state takes to 0 V, carry nothing to compare and are left out.
proc pils::leakage::second_method {c s m off} {
    variable deviceValues
    set sums {}
    foreach port [dict keys [dict get $c pg]] { dict set sums $port 0.0 }
    set k 0
    foreach dev [dict get $c netlist devices] {
        set cur {}
        foreach p $deviceValues {
            if {![dict exists $m device ${k}_$p]} { error "pils: no $p of device [dict get $dev name] was printed" }
            dict set cur $p [dict get $m device ${k}_$p]
        }
        set into [terminal_currents $dev $cur]
        foreach t {d g s b} {
            set n [dict get $dev $t]
            if {[dict exists $sums $n]} { dict set sums $n [expr {[dict get $sums $n] + [dict get $into $t]}] }
        }
        incr k
    }
    set out {}
    dict for {port sum} $sums {
        if {$port in $off} continue
        dict set out $port [dict create source [rail_current $m $port] devices $sum]
    }
    return $out
}

# body_currents C MEASURED -> {K {name N port P body A gidl A}}: for each device whose body is a port,
# the current that port delivers into the device's body terminal and the part of it that BSIM4
# gives as GIDL and GISL.
proc pils::leakage::body_currents {c m} {
    variable deviceValues
    set ports [dict get $c netlist ports]
    set out {}
    set k 0
    foreach dev [dict get $c netlist devices] {
        set b [dict get $dev b]
        if {$b in $ports} {
            set cur {}
            foreach p $deviceValues {
                if {![dict exists $m device ${k}_$p]} { error "pils: no $p of device [dict get $dev name] was printed" }
                dict set cur $p [dict get $m device ${k}_$p]
            }
            set gidl [dict map {p v} $cur { expr {$p in {vds igidl igisl} ? $v : 0.0} }]
            dict set out $k [dict create name [dict get $dev name] port $b \
                body [dict get [terminal_currents $dev $cur] b] gidl [dict get [terminal_currents $dev $gidl] b]]
        }
        incr k
    }
    return $out
}

# second_error SOURCE DEVICES -> {ERROR PASS}: the devices' sum against the source current, as a share
# of it; it passes within second_method_share, or within the solves' resolution for a rail that
# carries next to nothing (clkinvkapwr_2's VPB with Y at KAPWR: 7 aA).
proc pils::leakage::second_error {src dev} {
    variable resolution
    set err [expr {$src == 0 ? ($dev == 0 ? 0.0 : Inf) : abs($dev - $src) / abs($src)}]
    set pass [expr {abs($dev - $src) <= max([pils::corner::limit second_method_share] * abs($src), $resolution)}]
    return [list $err $pass]
}

# Second-method misses of figure rows: {where port source devices error}, error as a share.
proc pils::leakage::second_misses {rows where} {
    set out {}
    foreach r $rows {
        dict for {port v} [dict get $r second] {
            set src [dict get $v source]
            lassign [second_error $src [dict get $v devices]] err pass
            if {!$pass} {
                lappend out [list "$where, [dict get $r name] at [format %g [dict get $r temperature]] C" $port $src [dict get $v devices] $err]
            }
        }
    }
    return $out
}

# ---- the direct-run check ------------------------------------------------------------------------

# compare WRITTEN CHECK SHARE FLOOR -> dict diff bound ratio pass: the check passes within SHARE of
# the written value or FLOOR, whichever is larger.
proc pils::leakage::compare {written check share floor} {
    foreach v [list $written $check] {
        if {![string is double -strict $v] || [regexp -nocase {nan|inf} $v]} { error "pils: '$v' is not a finite number" }
    }
    set diff [expr {abs($check - $written)}]
    set bound [expr {max($share * abs($written), $floor)}]
    return [dict create diff $diff bound $bound ratio [expr {$diff / $bound}] pass [expr {$diff <= $bound}]]
}

# The row of greatest ratio to its bound.
proc pils::leakage::worst {rows} {
    if {![llength $rows]} { error "pils: no comparison to rank" }
    set best [lindex $rows 0]
    foreach r [lrange $rows 1 end] {
        if {[dict get $r ratio] > [dict get $best ratio]} { set best $r }
    }
    return $best
}

# liberty PATH CELL -> dict: header (pils::kit::header), leakage {{when W pg_pin P value V} ...},
# cell_leakage_power V; values as the file gives them, in its leakage_power_unit.
proc pils::leakage::liberty {path cell} {
    if {![file exists $path]} { error "pils: no Liberty file $path (make models writes it)" }
    set h [pils::kit::header $path]
    set g [pils::kit::cell_group $path $cell]
    if {$g eq ""} { error "pils: $path has no cell $cell" }
    set body [lindex $g 3]
    set out {}
    foreach l [pils::kit::find_all $body group leakage_power] {
        set lb [lindex $l 3]
        set e [dict create]
        foreach {k a} {when when pg_pin related_pg_pin value value} {
            set v [string trim [pils::kit::attr $lb $a {}] "\""]
            if {$v eq ""} { error "pils: $path: a leakage_power group of $cell has no $a" }
            dict set e $k $v
        }
        if {![string is double -strict [dict get $e value]] || [regexp -nocase {nan|inf} [dict get $e value]]} {
            error "pils: $path: leakage_power value '[dict get $e value]' of $cell is not a number"
        }
        lappend out $e
    }
    if {![llength $out]} { error "pils: $path: $cell has no leakage_power group" }
    set total [pils::kit::attr $body cell_leakage_power {}]
    if {![string is double -strict $total]} { error "pils: $path: $cell has no cell_leakage_power" }
    return [dict create header $h leakage $out cell_leakage_power $total]
}

# LibertyRows C CORNER LIB ROWS BYNAME WHERE BASE -> the check_rows of the Liberty file's own values.
proc pils::leakage::LibertyRows {c corner lib rows byName where base} {
    set share [pils::corner::limit leakage_check_share]
    set u [dict get $corner header units]
    set floor [expr {[pils::corner::limit leakage_check_floor] * [dict get $u current]}]
    set pu [dict get $u leakage_power]
    set cell [dict get $c name]
    set cn [dict get $corner name]
    set vmap [dict get $lib header voltage_map]
    set libPath [dict get $lib header file]
    set out {}
    set whens {}
    foreach l [dict get $lib leakage] {
        set w [dict get $l when]
        set port [dict get $l pg_pin]
        lappend whens $w
        if {![dict exists $byName $w]} { error "pils: $libPath: when \"$w\" is no state of $cell" }
        set r [dict get $byName $w]
        if {![dict exists $vmap $port]} { error "pils: $libPath has no voltage_map for $port" }
        set v [dict get $vmap $port]
        set written [expr {[dict get $l value] * $pu / $v}]
        if {[dict get $r status] ne "ok"} {
            lappend out [dict merge $base [dict create state $w pg_pin $port unit A written $written check 0 \
                written_run [pils::run::relative $libPath] check_run $where diff 0 bound 0 ratio Inf pass 0 \
                note "the check gives no value: [dict get $r reason]"]]
            continue
        }
        if {![dict exists $r current $port]} { error "pils: check of $cell at $cn printed no current of $port" }
        lappend out [dict merge $base [dict create state $w pg_pin $port unit A written $written \
            check [dict get $r current $port] written_run [pils::run::relative $libPath] check_run $where] \
            [compare $written [dict get $r current $port] $share $floor]]
    }
    foreach r $rows {
        if {[dict get $r kind] eq "when" && [dict get $r name] ni $whens} {
            error "pils: $libPath has no leakage_power of state [dict get $r name]"
        }
    }

    # cell_leakage_power: the mean over when states of each state's power; its floor is the current
    # floor on every rail above 0 V at once
    set sum 0.0
    set n 0
    set volts 0.0
    dict for {port v} [pils::cell::rails $c $corner] { if {$v > 0} { set volts [expr {$volts + $v}] } }
    set missing {}
    foreach r $rows {
        if {[dict get $r kind] ne "when"} continue
        if {[dict get $r status] ne "ok"} { lappend missing [dict get $r name] }
        dict for {port p} [dict get $r power] { set sum [expr {$sum + $p}] }
        incr n
    }
    set whole [dict merge $base [dict create state (all) pg_pin cell_leakage_power unit $pu written [dict get $lib cell_leakage_power] \
        written_run [pils::run::relative $libPath] check_run $where]]
    if {[llength $missing]} {
        lappend out [dict merge $whole [dict create check 0 diff 0 bound 0 ratio Inf pass 0 \
            note "the check gives no value of [join $missing {, }]"]]
    } else {
        lappend out [dict merge $whole [dict create check [expr {$sum / $n}]] \
            [compare [dict get $lib cell_leakage_power] [expr {$sum / $n}] $share [expr {$floor * $volts / $pu}]]]
    }
    return $out
}

# check_rows C CORNER LIB ROWS WHERE LOOP -> comparison rows {cell corner flavour state pg_pin
# written check unit diff bound ratio pass run}: every value of the Liberty file LIB against the
# check session's figure rows ROWS, and each domain-off value and data-sweep peak of the loop's rows
# LOOP (same temperature) against its rerun. LIB is {} for a part left out of the written library.
# Currents in A; cell_leakage_power in leakage_power_unit.
proc pils::leakage::check_rows {c corner lib rows where {loop {}}} {
    set share [pils::corner::limit leakage_check_share]
    set u [dict get $corner header units]
    set floor [expr {[pils::corner::limit leakage_check_floor] * [dict get $u current]}]
    set cell [dict get $c name]
    set cn [dict get $corner name]
    set byName {}
    foreach r $rows { dict set byName [dict get $r name] $r }
    set base [dict create cell $cell corner $cn flavour [dict get $c flavour]]
    set out {}
    if {[dict size $lib]} { set out [LibertyRows $c $corner $lib $rows $byName $where $base] }

    # the domain-off states of the loop, and the held states of a closed latch
    foreach l $loop {
        if {([dict get $l kind] ne "off" && ![dict exists $l kick]) || [dict get $l status] ne "ok"} continue
        set name [dict get $l name]
        if {![dict exists $byName $name]} { error "pils: the check of $cell at $cn ran no state $name" }
        set r [dict get $byName $name]
        if {[dict get $r status] ne "ok"} {
            lappend out [dict merge $base [dict create state $name pg_pin (state) unit A written 0 check 0 \
                written_run [dict get $l run] check_run $where diff 0 bound 0 ratio Inf pass 0 \
                note "the check did not reach it: [dict get $r reason]"]]
            continue
        }
        dict for {port i} [dict get $l current] {
            if {$port in [dict get $l off]} continue
            lappend out [dict merge $base [dict create state $name pg_pin $port unit A written $i \
                check [dict get $r current $port] written_run [dict get $l run] check_run $where] \
                [compare $i [dict get $r current $port] $share $floor]]
        }
    }

    # each rail's data-sweep peak against its level run as a state of its own
    foreach l $loop {
        if {![dict exists $l data_sweep] || [dict get $l status] ne "ok"} continue
        foreach port [dict keys [dict get $l data_mid]] {
            set peak [dict get $l data_sweep peaks $port]
            set name [dict get [peak_state $c $corner [dict get $peak level] [hold_of $l]] name]
            if {![dict exists $byName $name]} { error "pils: the check of $cell at $cn ran no state $name" }
            set r [dict get $byName $name]
            set row [dict merge $base [dict create state $name pg_pin $port unit A written [dict get $peak current] \
                written_run [dict get $l run] check_run $where]]
            if {[dict get $r status] ne "ok"} {
                lappend out [dict merge $row [dict create check 0 diff 0 bound 0 ratio Inf pass 0 \
                    note "the check did not reach it: [dict get $r reason]"]]
                continue
            }
            lappend out [dict merge $row [dict create check [dict get $r current $port]] \
                [compare [dict get $peak current] [dict get $r current $port] $share $floor]]
        }
    }
    return $out
}

# ---- sessions ------------------------------------------------------------------------------------

# Cells are loaded once per flavour.
proc pils::leakage::Cell {cell flavour} {
    variable cells
    if {![info exists cells($cell,$flavour)]} { set cells($cell,$flavour) [pils::cell::load $cell $flavour] }
    return $cells($cell,$flavour)
}

# sessions CELLS CORNERS FLAVOURS MODE -> list of {cell flavour corners temperatures}: one session
# per cell, flavour, process and rails the cell sees. MODE loop: the corner's own temperature, and on
# the c flavour the study's (leakage_temperatures); MODE check: the corner's own temperature only.
proc pils::leakage::sessions {cells corners flavours mode} {
    set study [pils::corner::limit leakage_temperatures]
    set groups {}
    foreach cell $cells {
        foreach cn $corners {
            set corner [pils::corner::get $cn]
            foreach fl $flavours {
                if {$fl ni [dict get $corner flavours]} continue
                set c [Cell $cell $fl]
                set rails [lsort -stride 2 -index 0 [pils::cell::rails $c $corner]]
                set temps [list [dict get $corner temperature]]
                set sig [list $cell $fl [dict get $corner process] [lmap {k v} $rails { list $k [format %.6f $v] }]]
                if {$mode eq "loop" && $fl eq "c"} {
                    lappend temps {*}$study
                } else {
                    lappend sig [dict get $corner temperature]
                }
                if {[dict exists $groups $sig]} {
                    set g [dict get $groups $sig]
                    dict lappend g corners $cn
                    dict set g temperatures [concat [dict get $g temperatures] $temps]
                    dict set groups $sig $g
                } else {
                    dict set groups $sig [dict create cell $cell flavour $fl corners [list $cn] temperatures $temps]
                }
            }
        }
    }
    set out {}
    dict for {sig g} $groups {
        lappend out [dict create cell [dict get $g cell] flavour [dict get $g flavour] corners [dict get $g corners] \
            temperatures [lsort -real -unique [dict get $g temperatures]]]
    }
    if {![llength $out]} { error "pils: no cell, corner and flavour to measure from cells $cells, corners $corners, flavours $flavours" }
    return $out
}

# job SESSION MODE -> dict c corner states plan job. A session's extra states (the check's sweep
# peaks) follow the cell's own.
proc pils::leakage::job {session mode} {
    set c [Cell [dict get $session cell] [dict get $session flavour]]
    set corner [pils::models::session_corner [dict get $session corners]]
    set states [states $c $corner]
    if {[dict exists $session extra]} { lappend states {*}[dict get $session extra] }
    lassign [deck $c $corner [dict get $session temperatures] $states $mode] text plan
    set bench [expr {$mode eq "loop" ? "leakage" : "leakage_check"}]
    set name "$bench/[dict get $session flavour]/[join [dict get $session corners] +]/[dict get $session cell]"
    set job [dict create name $name bench $bench deck $text netlist [dict get $c netlist text] \
        process [dict get $corner process]]
    return [dict create session $session c $c corner $corner states $states plan $plan job $job]
}

# measure SESSIONS MODE WORKERS -> the jobs of SESSIONS, each with its result, rows (figures) and
# run (deck name and key).
proc pils::leakage::measure {sessions mode workers} {
    set jobs [lmap s $sessions { job $s $mode }]
    set results [pils::run::batch [lmap j $jobs { dict get $j job }] $workers]
    set out {}
    foreach j $jobs r $results {
        set run "deck [dict get $j job name] (key [string range [dict get $r key] 0 15])"
        dict set j result $r
        dict set j run $run
        dict set j rows [figures [dict get $j c] [dict get $j corner] [dict get $j states] [dict get $j plan] $r $run]
        lappend out $j
    }
    return $out
}

# The measured session of a cell, flavour and corner, or {}.
proc pils::leakage::session_of {measured cell flavour cn} {
    foreach j $measured {
        if {[dict get $j c name] eq $cell && [dict get $j c flavour] eq $flavour && $cn in [dict get $j session corners]} { return $j }
    }
    return {}
}

# peak_state C CORNER LEVEL HOLD -> the isolation state with the data input at LEVEL (V), where a
# rail's data sweep peaked, and a closed latch's outputs at HOLD; the check runs it as a state of its
# own.
proc pils::leakage::peak_state {c corner level {hold {}}} {
    set level [expr {round($level * 1000) / 1000.0}]
    lassign [pils::cell::swing $c $corner [lindex [lsearch -all -inline -not -exact [dict get $c inputs] [dict get $c isolation enable]] 0]] lo hi
    return [isolation_state $c $corner [expr {($level - $lo) / ($hi - $lo)}] "[format %g $level] V (sweep peak)" 0 $hold]
}

proc pils::leakage::hold_of {r} { return [expr {[dict exists $r hold] ? [dict get $r hold] : ""}] }

# peak_states C CORNER LOOP -> one peak_state per distinct level (and held level) at which a live
# rail's data sweep peaked in the loop's rows LOOP (one temperature).
proc pils::leakage::peak_states {c corner loop} {
    set levels {}
    foreach r $loop {
        if {![dict exists $r data_sweep] || [dict get $r status] ne "ok"} continue
        foreach port [dict keys [dict get $r data_mid]] {
            lappend levels [list [hold_of $r] [expr {round([dict get $r data_sweep peaks $port level] * 1000) / 1000.0}]]
        }
    }
    set out {}
    set seen {}
    foreach k [lsort -real -index 1 [lsort -index 0 $levels]] {
        if {$k in $seen} continue
        lappend seen $k
        lappend out [peak_state $c $corner [lindex $k 1] [lindex $k 0]]
    }
    return $out
}

# The rows of a measured session at one temperature.
proc pils::leakage::rows_at {j T} {
    set out {}
    foreach r [dict get $j rows] {
        if {abs([dict get $r temperature] - $T) < 1e-9} { lappend out $r }
    }
    return $out
}

# ---- OpenSTA and the kit -------------------------------------------------------------------------

# sta_leakage LIB C CASES -> OpenSTA's leakage of one instance of the cell (W) per case. A case is
# {PIN 0|1 ...} set by set_case_analysis, or {} for every input at duty 0.5. Each case runs in an sta
# of its own: after unset_case_analysis, report_power still gave the previous case's leakage.
proc pils::leakage::sta_leakage {lib c cases} {
    if {[auto_execok sta] eq ""} { error "pils: sta (OpenSTA) is not on PATH" }
    set cell [dict get $c name]
    set dir [pils::run::build_dir leakage sta [dict get $c flavour] [file tail [file dirname $lib]] $cell]
    set pins [concat [dict get $c inputs] [dict get $c outputs]]
    set v "module top ([join $pins {, }]);\n"
    append v "  input [join [dict get $c inputs] {, }];\n  output [join [dict get $c outputs] {, }];\n"
    append v "  $cell u1 ([join [lmap p $pins { format .%s(%s) $p $p }] {, }]);\nendmodule\n"
    pils::run::write_file [file join $dir top.v] $v
    set out {}
    foreach case $cases {
        set s [list "read_liberty [file normalize $lib]" "read_verilog top.v" "link_design top" \
            "create_clock -name clk -period 10" "set_power_activity -input -activity 0.1 -duty 0.5"]
        dict for {pin lvl} $case { lappend s "set_case_analysis $lvl \[get_ports $pin\]" }
        lappend s "report_power -instances \[get_cells u1\] -digits 8"
        pils::run::write_file [file join $dir leakage.tcl] "[join $s \n]\n"
        if {[catch {exec env -C $dir sta -no_init -no_splash -exit leakage.tcl 2>@1} text]} {
            error "pils: sta failed on [pils::run::relative $lib]: $text"
        }
        set leak {}
        foreach line [split $text \n] {
            if {[regexp -nocase {^\s*(error|warning)} $line]} { error "pils: sta on [pils::run::relative $lib]: $line" }
            if {[regexp {^\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+u1$} $line -> int sw l tot]} {
                if {$leak ne "" || ![string is double -strict $l]} { error "pils: sta on [pils::run::relative $lib]: cannot read '$line'" }
                set leak $l
            }
        }
        if {$leak eq ""} { error "pils: sta on [pils::run::relative $lib] gave no leakage for case {$case}" }
        lappend out $leak
    }
    return $out
}

# The kit's shipped leakage of a cell at tt_025C_1v80, read at run time: {} when the kit lacks the
# cell, else dict when {W power} cell power, in W.
proc pils::leakage::kit_leakage {cell {kit sky130_fd_sc_hd}} {
    set path [pils::kit::kit_file tt_025C_1v80 $kit]
    set pu [dict get [pils::kit::header $path] units leakage_power]
    set g [pils::kit::cell_group $path $cell]
    if {$g eq ""} { return {} }
    set out [dict create when {}]
    foreach l [pils::kit::find_all [lindex $g 3] group leakage_power] {
        set w [string trim [pils::kit::attr [lindex $l 3] when {}] "\""]
        set v [pils::kit::attr [lindex $l 3] value {}]
        if {![string is double -strict $v]} { error "pils: [file tail $path]: a leakage_power of $cell has no value" }
        dict set out when $w [expr {$v * $pu}]
    }
    set v [pils::kit::attr [lindex $g 3] cell_leakage_power {}]
    if {![string is double -strict $v]} { error "pils: [file tail $path]: $cell has no cell_leakage_power" }
    dict set out cell [expr {$v * $pu}]
    return $out
}

# The sum over the primary_power pg_pins of a state's power, which is what OpenSTA counts.
proc pils::leakage::primary {c power} {
    set sum 0.0
    dict for {port p} $power {
        if {[dict get $c pg $port] eq "primary_power"} { set sum [expr {$sum + $p}] }
    }
    return $sum
}

proc pils::leakage::total {power} {
    set sum 0.0
    dict for {port p} $power { set sum [expr {$sum + $p}] }
    return $sum
}

# The supply of greatest power in a state.
proc pils::leakage::dominant {power} {
    set best {}
    dict for {port p} $power {
        if {$best eq "" || abs($p) > abs([dict get $power $best])} { set best $port }
    }
    return $best
}

# duty_leakage C LIB -> {LEAKAGE COVERED}: the leakage (leakage_power_unit) that a reader weighing
# every `when` of LIB by duty 0.5 on each pin it names gives: each state's primary_power groups at
# 0.5 to the count of its pins, and the share that no `when` covers at cell_leakage_power. COVERED
# is the share the `when` states cover.
proc pils::leakage::duty_leakage {c lib} {
    set primary {}
    foreach e [dict get $lib leakage] {
        set w [dict get $e when]
        if {![dict exists $primary $w]} { dict set primary $w 0.0 }
        if {[dict get $c pg [dict get $e pg_pin]] eq "primary_power"} {
            dict set primary $w [expr {[dict get $primary $w] + [dict get $e value]}]
        }
    }
    set sum 0.0
    set covered 0.0
    dict for {w p} $primary {
        set weight [expr {0.5 ** [llength [split $w &]]}]
        set sum [expr {$sum + $weight * $p}]
        set covered [expr {$covered + $weight}]
    }
    return [list [expr {$sum + (1 - $covered) * [dict get $lib cell_leakage_power]}] $covered]
}

# ---- report --------------------------------------------------------------------------------------

proc pils::leakage::commit {} { return [pils::report::commit] }

# The header's leakage_power_unit as a name: 1nW reads nW.
proc pils::leakage::unit_name {header} { return [regsub {^1(?=[a-zA-Z])} [dict get $header units leakage_power_text] {}] }

proc pils::leakage::short {cell} { return [string map {sky130_fd_sc_hd__ ""} $cell] }

proc pils::leakage::pa {i} { return [format %.4g [expr {$i * 1e12}]] }
proc pils::leakage::pw {p} {
    if {$p == 0} { return 0 }
    return [format %.4g $p]
}

# Whether a temperature lies beyond the device models' range.
proc pils::leakage::extrapolated {T} { return [expr {$T > [pils::corner::limit model_temperature_max]}] }

# A current (pA) with its gmin share at the first solve, as the report's tables give it.
proc pils::leakage::cell_pa {r port} {
    set m [dict get $r method $port]
    if {$m eq "off"} { return "[pa [dict get $r current $port]] (rail off)" }
    set text "[pa [dict get $r current $port]] ([format %.3g [expr {100 * [dict get $r share $port]}]]%"
    return [expr {$m eq "converged" ? "$text, last solve)" : "$text)"}]
}

# csv MEASURED PATH: one line per session, temperature, state and pg_pin.
proc pils::leakage::csv {measured path unitText} {
    variable gmins
    set L [list "cell,flavour,corners,process,temperature,extrapolated,state,kind,pg_pin,voltage_V,current_pA,power_$unitText,gmin_method,gmin_share,[join [lmap g $gmins { format pA_at_gmin_%g $g }] ,],status,run"]
    foreach j $measured {
        set c [dict get $j c]
        set base [join [list [dict get $c name] [dict get $c flavour] [join [dict get $j session corners] +] \
            [dict get $j corner process]] ,]
        foreach r [dict get $j rows] {
            set T [format %g [dict get $r temperature]]
            set head "$base,$T,[extrapolated $T],\"[dict get $r name]\",[dict get $r kind]"
            if {[dict get $r status] eq "failed"} {
                lappend L "$head,,,,,,,[join [lmap g $gmins { list }] ,],\"not reached: [string map {\" '} [dict get $r reason]]\",\"[dict get $r run]\""
                continue
            }
            dict for {port series} [dict get $r series] {
                set pas [join [lmap i $series { pa $i }] ,]
                set m [dict get $r method $port]
                if {[dict get $r status] eq "limited"} {
                    lappend L "$head,$port,[dict get $r rails $port],,,$m,,$pas,gmin-limited,\"[dict get $r run]\""
                } else {
                    lappend L "$head,$port,[dict get $r rails $port],[pa [dict get $r current $port]],[pw [dict get $r power $port]],$m,[format %.4g [dict get $r share $port]],$pas,ok,\"[dict get $r run]\""
                }
            }
        }
    }
    pils::run::write_file $path "[join $L \n]\n"
}

# Every row of the measured sessions with its cell and session: {j r}.
proc pils::leakage::all_rows {measured {test {}}} {
    set out {}
    foreach j $measured {
        foreach r [dict get $j rows] {
            if {$test ne "" && ![apply [list {j r} $test] $j $r]} continue
            lappend out [list $j $r]
        }
    }
    return $out
}

# The first columns of a row of a domain-off or study table.
proc pils::leakage::where_cells {j r} {
    set c [dict get $j c]
    set rails [pils::cell::rails $c [dict get $j corner]]
    set src [dict get $c source_domain]
    return [list [dict get $c flavour] [dict get $j corner process] [format %g [dict get $rails VPWR]] \
        [format "%s %g V" $src [dict get $rails $src]] [format %g [dict get $r temperature]]]
}

# When a settling transient settled, or how far it got without.
proc pils::leakage::settled_text {st} {
    if {[dict get $st settled] ne ""} { return [seconds [dict get $st settled]] }
    return "not by [seconds [dict get $st end]] ([dict get $st points] points)"
}

proc pils::leakage::seconds {t} {
    if {$t eq ""} { return "—" }
    foreach {unit scale} {s 1 ms 1e-3 µs 1e-6} {
        if {$t >= $scale * 0.999} { return "[format %g [expr {$t / $scale}]] $unit" }
    }
    return "[format %g $t] s"
}

# report MEASURED LIBS CHECK SECOND COMMAND STATS -> the text of reports/leakage.md. LIBS: per
# Liberty file {c corner path lib sta}; CHECK: comparison rows or {} when --check did not run;
# SECOND: second-method misses.
proc pils::leakage::report {measured libs check second command stats} {
    variable gmins
    set commit [commit]
    set run "`$command` on commit $commit"
    set header [dict get [lindex $measured 0] corner header]
    set unit [unit_name $header]
    set pu [dict get $header units leakage_power]
    set share [pils::corner::limit settle_share]
    set study [join [lmap t [pils::corner::limit leakage_temperatures] { format "%g °C" $t }] ", "]
    set tmax [pils::corner::limit model_temperature_max]
    set u [dict get $header units]
    set kickA [expr {[pils::corner::limit held_kick_current] * [dict get $u current]}]
    set kickT [expr {[pils::corner::limit held_kick_time] * [dict get $u time]}]
    set watch [expr {[pils::corner::limit held_watch_time] * [dict get $u time]}]
    set stop [expr {[pils::corner::limit held_settle_stop] * [dict get $u time]}]
    set step [pils::corner::limit held_sweep_step]
    set lineShare [expr {100 * [pils::corner::limit gmin_line_share]}]
    set convShare [expr {100 * [pils::corner::limit gmin_converged_share]}]
    set gminText [join [lmap g $gmins { format %g $g }] ", "]
    set L {}
    lappend L "# Leakage per pg_pin and state" ""
    lappend L "Generated by `$command` (lib/pils/leakage.tcl) on commit $commit; it is rewritten on every run."
    lappend L "Every figure below comes from the ngspice sessions listed in section 10." ""
    lappend L "Each rail of a cell is a voltage source of its own, so each pg_pin's current is read on its own. A"
    lappend L "current is the one the rail delivers into the cell (negative where the cell charges the rail), and"
    lappend L "power is that current times the rail's voltage in the kit header's leakage_power_unit ($unit). Every"
    lappend L "state is solved at gmin $gminText S in the same session and each rail's current is taken to"
    lappend L "gmin = 0 (section 2). The states with the source domain off come first, since no generic"
    lappend L "characteriser gives them. The study temperatures are $study. Figures above $tmax °C, the models'"
    lappend L "highest temperature, are extrapolated beyond the models' range and never go into a Liberty file." ""

    # ---- source domain off
    lappend L "## 1. Source domain off" ""
    set held [all_rows $measured {expr {[dict exists $r sweep]}}]
    if {![llength $held]} {
        lappend L "No level shifter was run." ""
    } else {
        lappend L "With VPWRIN at 0 V and A at 0 V, lpflow_lsbuf_lh_hl_isowell_tap_2 holds X only through its"
        lappend L "cross-coupled pfet_01v8_hvt latch. Both latch pull-down networks are then off, so the node set low"
        lappend L "does not sit at 0 V but where the off nfets' subthreshold current balances the off pfet's GIDL. That"
        lappend L "node drives the gate of the next inverter, whose nfet it half opens against the pfet: this is the"
        lappend L "largest domain-off current of the cell."
        lappend L ""
        lappend L "Each held state is set by a transient with the input rail on, which then takes VPWRIN and A to 0 V."
        lappend L "The transient's end values become the \`.nodeset\` of the \`.op\`. A held state stands when, at every"
        lappend L "gmin of the series, X is within $share x VPWR of its rail and the latch node set high stays above the"
        lappend L "one set low by at least $share x VPWR, and when it is stable in time: a transient from the \`.op\` puts"
        lappend L "[format %g [expr {$kickA * $kickT * 1e15}]] fC into the low node ([format %g [expr {$kickA * 1e12}]] pA for [format %g [expr {$kickT * 1e6}]] µs), runs [format %g [expr {$watch * 1e3}]] ms, and the node must be lower at"
        lappend L "the end than at its peak while the other latch node stays within $share x VPWR of its \`.op\` value."
        lappend L "A \`.nodeset\` moved by ±50 mV is no such test: Newton converges to the nearby metastable point as"
        lappend L "well. A state that fails any of these is listed in section 7 and has no figure."
        lappend L ""
        set points [format %d [pils::corner::limit held_settle_points]]
        lappend L "Table 1.1 gives every held state that stands: X, the latch node set low, the drain current of the"
        lappend L "inverter that this node drives (0 where it drives none), each rail's current with its gmin share"
        lappend L "at [lindex $gmins 0] S in parentheses, and how long the state takes to settle. That is read from a"
        lappend L "transient from the set latch at gmin [lindex $gmins end] S, each decade from 1 µs to [format %g $stop] s (stopped after"
        lappend L "$points time points): the first read from which every rail stays within [expr {100 * [pils::corner::limit leakage_check_share]}]% of the \`.op\` at the same"
        lappend L "gmin. The kick column gives the low node at the \`.op\`, at its peak and at the end of the"
        lappend L "time-domain test. Run: $run."
        lappend L ""
        set standing [llength [lsearch -all -index 1 -exact [lmap jr $held { list x [dict get [lindex $jr 1] status] }] ok]]
        lappend L "Of the [llength $held] held states run, $standing stand. The others have no value and are in Table 1.3."
        lappend L ""
        set pins [dict keys [dict get [lindex [lindex $held 0] 0] c pg]]
        set cols [concat {flavour process VPWR "input rail" °C state "X V" "low node V" "stage pA"} \
            [lmap p $pins { string cat $p " pA" }] [list "total $unit" "settled by" "kick V"]]
        lappend L "Table 1.1: held states of lpflow_lsbuf_lh_hl_isowell_tap_2." "" "| [join $cols { | }] |" "|[string repeat ---| [llength $cols]]"
        set limited {}
        foreach jr $held {
            lassign $jr j r
            if {[dict get $r status] eq "limited"} { lappend limited $jr }
            if {[dict get $r status] ne "ok"} continue
            set c [dict get $j c]
            set lowName [regsub {#$} [lindex [dict get $c latch] [dict get $r low]] {}]
            set row [concat [where_cells $j $r] [list [dict get $r name]]]
            lappend row [format %.3g [dict get $r level [lindex [dict get $c outputs] 0]]] [format "%.4g (%s)" [lindex [dict get $r latch] [dict get $r low]] $lowName] \
                [if {[dict get $r stage] eq ""} { string cat 0 } else { pa [dict get $r stage] }]
            foreach p $pins { lappend row [cell_pa $r $p] }
            set tot [pw [total [dict get $r power]]]
            if {[extrapolated [dict get $r temperature]]} { set tot "$tot (extrapolated)" }
            set k [dict get $r kick]
            lappend row $tot [settled_text [dict get $r settle]] \
                [format "%.4g, %.4g, %.4g" [lindex [dict get $r latch] [dict get $r low]] [dict get $k peak] [dict get $k end]]
            lappend L "| [join $row { | }] |"
        }
        lappend L ""

        lappend L "A dead driver in the off domain may leave A anywhere, and A drives the latch nfets on the VPWR side."
        lappend L "Table 1.2 sweeps A from 0 V to VPWR in $step V steps from each held state that stands, by DC"
        lappend L "continuation from the held \`.op\`: per rail the largest current and the A level where it occurs, and"
        lappend L "the first A level at which X is no longer within $share x VPWR of its held rail. Run: $run."
        lappend L ""
        set live [lsearch -all -inline -not -exact $pins VPWRIN]
        set cols [concat {flavour process VPWR "input rail" °C state} [lmap p $live { string cat "peak " $p " pA at A" }] {"X leaves at A"}]
        lappend L "Table 1.2: A swept from each held state of lpflow_lsbuf_lh_hl_isowell_tap_2." "" "| [join $cols { | }] |" "|[string repeat ---| [llength $cols]]"
        foreach jr $held {
            lassign $jr j r
            if {[dict get $r status] ne "ok"} continue
            set row [concat [where_cells $j $r] [list [dict get $r name]]]
            set sw [dict get $r sweep]
            foreach p $live {
                lappend row [format "%s at %g V" [pa [dict get $sw peaks $p current]] [dict get $sw peaks $p level]]
            }
            if {[dict get $sw flip] eq ""} {
                lappend row "held to [format %g [dict get $r rails VPWR]] V"
            } else {
                lappend row "[format %g [dict get $sw flip]] V"
            }
            lappend L "| [join $row { | }] |"
        }
        lappend L ""

        lappend L "Table 1.3 gives the held states that have no value: gmin-limited (section 2) or failing a rule"
        lappend L "above (the reason is in section 7). For each it gives the low latch node, X and VPWR's current at"
        lappend L "the three gmin, and the transient from the set latch at 1 ms, 1 s and 1,000 s (gmin [lindex $gmins end] S), so"
        lappend L "that the reader sees how long the DC figure takes to be reached. Run: $run."
        lappend L ""
        set without {}
        foreach jr $held {
            if {[dict get [lindex $jr 1] status] ne "ok"} { lappend without $jr }
        }
        if {![llength $without]} {
            lappend L "Every held state stood and gave a value." ""
        } else {
            set g [join [lmap v $gmins { format %g $v }] ", "]
            set cols [list flavour process VPWR "input rail" °C state "no value" "low node V at $g S" "X V at $g S" \
                "VPWR pA at $g S" "VPWR pA at 1 ms, 1 s, 1,000 s" "X V at 1 ms, 1 s, 1,000 s" "settled by"]
            lappend L "Table 1.3: held states without a value." "" "| [join $cols { | }] |" "|[string repeat ---| [llength $cols]]"
            foreach jr $without {
                lassign $jr j r
                set st [dict get $r settle]
                set row [concat [where_cells $j $r] [list [dict get $r name] [expr {[dict get $r status] eq "limited" ? "gmin-limited" : "fails a rule"}]]]
                lappend row [join [lmap v [dict get $r lows] { format %.4g $v }] ", "] [join [lmap v [dict get $r xs] { format %.3g $v }] ", "] \
                    [join [lmap i [dict get $r series VPWR] { pa $i }] ", "]
                set is {}
                set xs {}
                foreach t {1e-3 1 1e3} {
                    set k [lsearch -exact -real [dict get $st times] $t]
                    if {$k < 0} {
                        lappend is —
                        lappend xs —
                    } else {
                        lappend is [pa [lindex [dict get $st currents VPWR] $k]]
                        lappend xs [format %.3g [lindex [dict get $st levels X] $k]]
                    }
                }
                lappend row [join $is ", "] [join $xs ", "] [settled_text $st]
                lappend L "| [join $row { | }] |"
            }
            lappend L ""
        }
    }

    lappend L "Table 1.4 gives the other domain-off states per pg_pin, with each current's gmin share. An isolation"
    lappend L "cell is run with its enable active and the data input at 0, at 1 and at mid-rail (a driver whose"
    lappend L "domain has collapsed). An always_on cell is run with every primary_power rail at 0 V and its"
    lappend L "backup_power rail on, at each input state, and its output must still follow its function. In"
    lappend L "lpflow_clkinvkapwr_2 that rail is VPWR, which reaches no device, and Y = !A is held on KAPWR. The held"
    lappend L "states of lpflow_inputisolatch_1 are in Tables 1.6 and 1.7. Run: $run."
    lappend L ""
    lappend L {*}[StateTable $measured $unit off 0 {expr {![dict exists $r sweep] && ![dict exists $r kick]}} 1.4]

    lappend L "An input stage ahead of the gating draws a crowbar current while the data input sits between the"
    lappend L "rails, and its peak need not lie at mid-rail. Table 1.5 sweeps each isolation cell's data input from"
    lappend L "0 V to VPWR in $step V steps with the enable active, by DC continuation at gmin [lindex $gmins 0] S in the"
    lappend L "session of the states above. Per rail it gives the largest current and the input level where it"
    lappend L "occurs, then the mid-rail \`.op\` at the same gmin in parentheses. The last column says whether the"
    lappend L "output stayed within $share x VPWR of its clamp level at every step. A peak under the mid-rail"
    lappend L "\`.op\` by more than [expr {100 * [pils::corner::limit leakage_check_share]}]% fails that state, and section 9 runs each peak again as a state of its own."
    lappend L "Run: $run."
    lappend L ""
    lappend L {*}[SweepTable $measured 1.5]
    lappend L {*}[LatchSection $measured $unit $run]

    # ---- gmin
    lappend L "## 2. gmin" ""
    lappend L "ngspice puts gmin across every junction. At 1e-12 S, its default, that is 1.8 pA per junction at"
    lappend L "1.8 V, more than most of these currents, and at -40 °C even 1e-15 S is most of each VPWR and all of"
    variable abstol
    variable resolution
    lappend L "each VNB figure. Each state is therefore solved at gmin $gminText S (abstol [format %g $abstol] A) in the"
    lappend L "same session, a held state each time from the last solve's nodes. Where the least-squares line"
    lappend L "of a rail's three currents passes within $lineShare% of each, the rail is extrapolated along it to"
    lappend L "gmin = 0. Else, where the last two solves agree within $convShare% of the last, the last is taken"
    lappend L "(marked \"last solve\"). Else the state is gmin-limited and no value is given. Neither share is"
    lappend L "taken below [format %g $resolution] A, since at -40 °C the solves give currents in steps of 1.4e-17 A"
    lappend L "(2^-56 A) and more. The share in parentheses after a current is the part of the [lindex $gmins 0] S"
    lappend L "figure that this takes off. The written Liberty files take the same extrapolation from the arc"
    lappend L "deck's DC states. A rail at 0 V (the input rail of a held state) keeps its last solve."
    lappend L ""
    set counts {}
    foreach jr [all_rows $measured] {
        lassign $jr j r
        if {[dict get $r status] eq "failed"} continue
        dict for {port m} [dict get $r method] { if {$m ne "off"} { dict incr counts $m } }
    }
    lappend L "Table 2 counts the rail figures of this report by how they were taken. Run: $run."
    lappend L "" "| taken | rail figures |" "|---|---|"
    foreach m {extrapolated converged limited} {
        lappend L "| [expr {$m eq "limited" ? "gmin-limited (no value)" : ($m eq "converged" ? "last solve" : $m)}] | [expr {[dict exists $counts $m] ? [dict get $counts $m] : 0}] |"
    }
    lappend L ""

    # ---- written corners
    lappend L "## 3. Written corners" ""
    lappend L "Table 3 gives each cell at the written corners, at the corner's own temperature, per \`when\` state"
    lappend L "and pg_pin: current (pA, gmin share in parentheses) and power ($unit). The kit column is the shipped"
    lappend L "tt_025C_1v80 Liberty's leakage_power of that \`when\` (one figure for the whole cell), read at run time,"
    lappend L "and the ratio is kit over PILS (section 4). Run: $run."
    lappend L ""
    set kit {}
    array set tables {}
    foreach j $measured {
        set c [dict get $j c]
        set cell [dict get $c name]
        if {![dict exists $kit $cell]} { dict set kit $cell [kit_leakage $cell] }
        foreach cn [dict get $j session corners] {
            set T [dict get [pils::corner::get $cn] temperature]
            lappend tables($cell) [list $cn [dict get $c flavour] $T [rows_at $j $T]]
        }
        set pinsOf($cell) [dict keys [dict get $c pg]]
    }
    set t 1
    foreach cell [lsort [array names tables]] {
        set pins $pinsOf($cell)
        set cols [concat {corner flavour state} [concat {*}[lmap p $pins { list "$p pA" "$p $unit" }]] [list "total $unit" dominant "kit $unit" "kit / PILS"]]
        lappend L "Table 3.$t: [short $cell]." ""
        lappend L "| [join $cols { | }] |" "|[string repeat ---| [llength $cols]]"
        foreach tb $tables($cell) {
            lassign $tb cn fl T rows
            set kc [dict get $kit $cell]
            foreach r $rows {
                if {[dict get $r kind] ne "when"} continue
                set cells [list $cn $fl [dict get $r name]]
                if {[dict get $r status] ne "ok"} {
                    lappend L "| [join $cells { | }] | no value: [dict get $r reason] |"
                    continue
                }
                foreach p $pins { lappend cells [cell_pa $r $p] [pw [dict get $r power $p]] }
                set k "—"
                set ratio "—"
                set tot [total [dict get $r power]]
                if {$cn eq "tt_025C_1v80" && [dict size $kc] && [dict exists $kc when [dict get $r name]]} {
                    set kv [expr {[dict get $kc when [dict get $r name]] / $pu}]
                    set k [pw $kv]
                    set ratio [format %.3g [expr {$kv / $tot}]]
                }
                lappend cells [pw $tot] [dominant [dict get $r power]] $k $ratio
                lappend L "| [join $cells { | }] |"
            }
        }
        lappend L ""
        incr t
    }

    # ---- the kit's figures against the same models
    lappend L {*}[KitSection $measured $kit $unit $pu $run]

    # ---- what OpenSTA counts
    lappend L "## 5. What OpenSTA counts" ""
    lappend L "OpenSTA's report_power takes, for each \`when\` state, the leakage_power groups whose related_pg_pin"
    lappend L "is a primary_power pg_pin, so the n-well (VPB) and any backup_power group are left out. A state whose"
    lappend L "primary_power groups are zero or negative does not count as covered, and with input activity"
    lappend L "(duty) rather than case analysis OpenSTA fills that state's share of the time with"
    lappend L "cell_leakage_power, which is the mean over the \`when\` states of all pg_pins. Table 5 gives, per"
    lappend L "written Liberty file, cell_leakage_power, the part on primary_power pg_pins, OpenSTA's own figure"
    lappend L "from \`report_power\` on that file with every input at duty 0.5 and its share of cell_leakage_power,"
    lappend L "and the states that OpenSTA fills. The per-pin figures stay as measured. Run: $run, and"
    lappend L "sta [exec sta -version]."
    lappend L ""
    lappend L "| cell | flavour | corner | cell_leakage_power $unit | primary_power part $unit | OpenSTA $unit | OpenSTA share | filled with cell_leakage_power | other pg_pins |"
    lappend L "|---|---|---|---|---|---|---|---|---|"
    set backup {}
    set backupCell {}
    foreach l $libs {
        set c [dict get $l c]
        set all 0.0
        set prim 0.0
        set covered {}
        foreach e [dict get $l lib leakage] {
            set all [expr {$all + [dict get $e value]}]
            if {[dict get $c pg [dict get $e pg_pin]] eq "primary_power"} {
                set prim [expr {$prim + [dict get $e value]}]
                if {[dict get $e value] > 0} { lappend covered [dict get $e when] }
            }
        }
        set nStates [llength [dict get $c states]]
        set all [expr {$all / $nStates}]
        set prim [expr {$prim / $nStates}]
        set sta [expr {[lindex [dict get $l sta] 0] / $pu}]
        set filled [lmap st [dict get $c states] {
            set w [pils::cell::when_text $st]
            if {$w in $covered} continue
            set w
        }]
        # a latch's states are weighed by duty, and the share that no when covers is filled
        if {[pils::cell::is_latch $c]} {
            lappend filled "the [format %g [expr {100 * (1 - [lindex [duty_leakage $c [dict get $l lib]] 1])}]]% no \`when\` covers"
        }
        set left [lsort -unique [lmap e [dict get $l lib leakage] {
            if {[dict get $c pg [dict get $e pg_pin]] eq "primary_power"} continue
            dict get $e pg_pin
        }]]
        lappend L [format "| %s | %s | %s | %s | %s | %s | %.1f%% | %s | %s |" [short [dict get $c name]] [dict get $c flavour] \
            [dict get $l corner] [pw $all] [pw $prim] [pw $sta] [expr {100.0 * $sta / $all}] \
            [expr {[llength $filled] ? [join $filled ", "] : "none"}] [join $left ", "]]
        if {"backup_power" in [dict values [dict get $c pg]]} {
            dict set backupCell [dict get $c name] $c
            dict lappend backup [dict get $c name] [expr {$sta / $all}]
        }
    }
    lappend L ""

    # cells whose own supply is backup_power
    dict for {cell shares} $backup {
        set c [dict get $backupCell $cell]
        set primary [lmap {port type} [dict get $c pg] { if {$type ne "primary_power"} continue; set port }]
        set kept [lmap {port type} [dict get $c pg] { if {$type ne "backup_power"} continue; set port }]
        set dead [lmap port $primary { if {![dict exists $c no_device $port]} continue; set port }]
        set text "[short $cell] is powered from [join $kept {, }] (backup_power)"
        if {[llength $dead] && [llength $dead] == [llength $primary]} {
            append text ", and its only primary_power pg_pin, [join $dead {, }], reaches no device, so its groups are 0 in every state"
        }
        set low [format %.3g [expr {100 * [tcl::mathfunc::min {*}$shares]}]]
        set high [format %.3g [expr {100 * [tcl::mathfunc::max {*}$shares]}]]
        lappend L "$text. At duty 0.5 OpenSTA reports [expr {$low eq $high ? "$low%" : "$low% to $high%"}] of its cell_leakage_power in every"
        lappend L "file above, [join $kept {, }] and the n-well included. With its inputs set by case analysis it reports"
        lappend L "the primary_power groups of that state alone and leaves out [join $kept {, }] (tests/sim/sta_leakage.test,"
        lappend L "sta-leakage-2.4 and 2.6)."
        lappend L ""
    }

    # latches, whose when states name an output
    set latchLibs {}
    foreach l $libs {
        if {[pils::cell::is_latch [dict get $l c]]} { dict lappend latchLibs [dict get $l c name] $l }
    }
    dict for {cell ls} $latchLibs {
        set c [dict get [lindex $ls 0] c]
        set misses {}
        foreach l $ls {
            lassign [duty_leakage $c [dict get $l lib]] weighted covered
            lappend misses [expr {abs([lindex [dict get $l sta] 0] / $pu - $weighted) / $weighted}]
        }
        set outs [join [dict get $c outputs] ,]
        set ins [join [dict get $c inputs] ", "]
        set n [llength [dict get $c states]]
        lappend L "The \`when\` states of [short $cell] name $outs, which case analysis does not set through a latch."
        lappend L "OpenSTA then weighs every state by the duties of $ins and $outs ($outs taking the duty of"
        lappend L "[dict get $c latch_group data_in]), whatever the case analysis, so each of its $n states counts [format %g [expr {100 * $covered / $n}]]% at duty 0.5. The"
        lappend L "[format %g [expr {100 * (1 - $covered)}]]% that no \`when\` covers (the open latch with $outs unlike [dict get $c latch_group data_in], which the cell never"
        lappend L "holds) is filled with cell_leakage_power, the n-well included. In every file above OpenSTA's figure"
        set worst [expr {100 * [tcl::mathfunc::max {*}$misses]}]
        lappend L "is [expr {$worst < 0.01 ? "within 0.01%" : [format "within %.2g%%" $worst]}] of that weighted sum (tests/sim/sta_leakage.test)."
        lappend L ""
    }

    # ---- temperature study
    lappend L "## 6. Temperature study" ""
    lappend L "Table 6 gives the \`when\` states at each study temperature on the extracted netlists, at each process"
    lappend L "and pair of rails of the written corners, with each current's gmin share. Rows above $tmax °C are"
    lappend L "marked: they are extrapolated beyond the models' range. Run: $run."
    lappend L ""
    lappend L {*}[StateTable $measured $unit when 1 {} 6]

    # ---- not reached
    lappend L "## 7. States without a value" ""
    set failed [all_rows $measured {expr {[dict get $r status] ne "ok"}}]
    if {![llength $failed]} {
        lappend L "Every state stood and gave a value. Run: $run." ""
    } else {
        lappend L "Table 7 lists the states that did not stand or are gmin-limited, with the reason and the session"
        lappend L "that ran them; no value is given for them anywhere in this report. Run: $run."
        lappend L ""
        lappend L "| cell | flavour | process, VPWR, input rail before it went off | °C | state | reason |" "|---|---|---|---|---|---|"
        foreach f $failed {
            lassign $f j r
            set c [dict get $j c]
            set src [dict get $c source_domain]
            lappend L [format "| %s | %s | %s, %g V, %s %g V | %g | %s | %s |" [short [dict get $c name]] [dict get $c flavour] \
                [dict get $j corner process] [dict get $j corner rails VPWR] $src [dict get $j corner rails $src] \
                [dict get $r temperature] [dict get $r name] [dict get $r reason]]
        }
        lappend L ""
    }

    # ---- second method
    variable secondMethod
    lappend L "## 8. Second method at [lindex $secondMethod 0]/[lindex $secondMethod 1] °C" ""
    lappend L "At 25 °C most per-rail currents are under the direct-run check's 10 pA floor, so that check cannot see"
    lappend L "a swapped rail or a factor of 2. At [lindex $secondMethod 1] °C on the [lindex $secondMethod 0] models each rail's source current"
    lappend L "is compared with the sum of the currents that ngspice's BSIM4 devices report at their terminals on"
    lappend L "that rail, from the same \`.op\` at gmin [lindex $gmins 0] S; the bound is [expr {100 * [pils::corner::limit second_method_share]}]%, or [format %g $resolution] A (the solves'"
    lappend L "resolution, section 2) for a rail that carries next to nothing. A rail that the state takes to 0 V is"
    lappend L "left out. Table 8 gives every comparison. Run: $run."
    lappend L ""
    lappend L "| cell | flavour | state | rail | source pA | devices pA | error | result |" "|---|---|---|---|---|---|---|---|"
    set n 0
    foreach j $measured {
        set c [dict get $j c]
        foreach r [dict get $j rows] {
            dict for {port v} [dict get $r second] {
                set src [dict get $v source]
                lassign [second_error $src [dict get $v devices]] err pass
                lappend L [format "| %s | %s | %s | %s | %s | %s | %.2g%% | %s |" [short [dict get $c name]] [dict get $c flavour] \
                    [dict get $r name] $port [pa $src] [pa [dict get $v devices]] [expr {100 * $err}] \
                    [expr {$pass ? "pass" : "MISS"}]]
                incr n
            }
        }
    }
    lappend L "" "$n comparisons, [llength $second] beyond the bound." ""

    # ---- the check
    lappend L "## 9. Direct-run check" ""
    if {![llength $check]} {
        lappend L "The direct-run check did not run (\`pils leakage --check\` runs it)." ""
    } else {
        set cshare [pils::corner::limit leakage_check_share]
        set floor [expr {[pils::corner::limit leakage_check_floor] * [dict get $header units current] * 1e12}]
        lappend L "Each value of each written Liberty file, each domain-off value of section 1 at a written corner and"
        lappend L "each rail's data-sweep peak (Tables 1.5 and 1.7, run as a state with the input at its peak level) is"
        lappend L "run again in a separate session that reaches the state by the other route: a transient from the other"
        lappend L "input levels, whose end values become the \`.nodeset\` of the \`.op\`, where the value came from a plain"
        lappend L "\`.op\`; the \`.op\` of the state that sets the latch, where it came from a transient. For a closed"
        lappend L "latch only the storage nodes and outputs of the open latch's \`.op\` are the \`.nodeset\`: from the"
        lappend L "open latch's other nodes Newton lands on the other side as the enable closes (at ss, 125 °C on the"
        lappend L "extracted netlist, with D at 0). The check takes each rail to gmin = 0 by the same rule. A value misses beyond [expr {100 * $cshare}]% or"
        lappend L "[format %g $floor] pA, whichever is larger; cell_leakage_power misses beyond [expr {100 * $cshare}]% or that floor at every"
        lappend L "rail above 0 V at once."
        set left [expr {[dict exists $stats left] ? [dict get $stats left] : {}}]
        if {[llength $left]} {
            lappend L "A part left out of the written library has no Liberty file to check, so only its domain-off"
            lappend L "values and data-sweep peaks are compared: [join [lmap t $left { lassign $t cell cn fl; string cat "[short $cell] at $cn ($fl)" }] {, }]"
            lappend L "(signoff/pending gives the reason)."
        }
        lappend L "Table 9 gives every comparison (currents in pA, cell_leakage_power in $unit). Run: $run."
        lappend L ""
        lappend L "| cell | flavour | corner | state | pg_pin | written | check | difference | bound | result |" "|---|---|---|---|---|---|---|---|---|---|"
        set misses 0
        foreach r $check {
            set scale [expr {[dict get $r unit] eq "A" ? 1e12 : 1.0}]
            if {![dict get $r pass]} { incr misses }
            set result [expr {[dict get $r pass] ? "pass" : "MISS"}]
            if {[dict exists $r note]} { append result " ([dict get $r note])" }
            lappend L [format "| %s | %s | %s | %s | %s | %.4g | %.4g | %.3g | %.3g | %s |" [short [dict get $r cell]] \
                [dict get $r flavour] [dict get $r corner] [dict get $r state] [dict get $r pg_pin] \
                [expr {[dict get $r written] * $scale}] [expr {[dict get $r check] * $scale}] \
                [expr {[dict get $r diff] * $scale}] [expr {[dict get $r bound] * $scale}] $result]
        }
        set w [worst $check]
        lappend L "" [format "%d comparisons, %d misses. The closest to its bound is %s %s at %s (%s), %s %s: %.3g of its bound." \
            [llength $check] $misses [short [dict get $w cell]] [dict get $w flavour] [dict get $w corner] [dict get $w state] \
            [dict get $w pg_pin] [expr {[dict get $w pass] ? "passing" : "missing"}] [dict get $w ratio]] ""
    }

    # ---- runs
    lappend L "## 10. Runs" ""
    lappend L "Table 10 lists every ngspice session behind this report, by deck name (build/decks/NAME/deck.sp) and"
    lappend L "cache key (build/results/KEY.json). Transients count every analysis of more than one point (the set"
    lappend L "and check transients, and per held state the kick, its input sweep and the settling transient). The run"
    lappend L "took [dict get $stats text]."
    lappend L ""
    lappend L "| deck | key | transients | peak RSS kB |" "|---|---|---|---|"
    foreach r [dict get $stats runs] {
        lappend L "| [dict get $r deck] | [dict get $r key] | [dict get $r transients] | [dict get $r peak_rss_kb] |"
    }
    return "[join $L \n]\n"
}

# The kit's shipped leakage against the same models: per state at tt_025C_1v80 the ratio, VPB's
# share and the devices that carry VPB, with BSIM4's GIDL part of each.
proc pils::leakage::KitSection {measured kit unit pu run} {
    set L {}
    lappend L "## 4. The kit's shipped leakage against the same models" ""
    lappend L "The shipped leakage tables do not follow from the kit's own models. The kit figure is the"
    lappend L "leakage_power of the \`when\` in the kit's sky130_fd_sc_hd__tt_025C_1v80 Liberty, one number for the"
    lappend L "whole cell. The PILS figure is the sum over the cell's pg_pins of each rail's current times its"
    lappend L "voltage, from the kit's own SPICE models (sky130.lib.spice, section tt) and netlists at 25 °C and"
    lappend L "1.8 V, taken to gmin = 0. Table 4 gives, per state at tt_025C_1v80, the ratio kit over PILS, VPB's"
    lappend L "share of the PILS figure, and the two devices that draw most of VPB, each with the part of its body"
    lappend L "current that BSIM4 reports as GIDL and GISL in the same \`.op\` (at gmin 1e-15 S). The last column"
    lappend L "takes VPB's GIDL out of the PILS figure and gives the ratio again. Run: $run."
    lappend L ""
    lappend L "| cell | flavour | state | PILS $unit | kit $unit | kit / PILS | VPB share | VPB pA | VPB without GIDL pA | largest VPB devices (pA, GIDL share) | kit / PILS without VPB's GIDL |"
    lappend L "|---|---|---|---|---|---|---|---|---|---|---|"
    set ratios {}
    set without {}
    foreach j $measured {
        if {"tt_025C_1v80" ni [dict get $j session corners]} continue
        set c [dict get $j c]
        set kc [dict get $kit [dict get $c name]]
        if {![dict size $kc]} continue
        foreach r [rows_at $j 25] {
            if {[dict get $r kind] ne "when" || [dict get $r status] ne "ok" || ![dict exists $kc when [dict get $r name]]} continue
            set tot [total [dict get $r power]]
            set kv [expr {[dict get $kc when [dict get $r name]] / $pu}]
            lappend ratios [expr {$kv / $tot}]
            set vpb [dict get $r current VPB]
            set devs {}
            set gidl 0.0
            dict for {k d} [dict get $r body] {
                if {[dict get $d port] ne "VPB"} continue
                lappend devs [list [dict get $d name] [dict get $d body] [dict get $d gidl] $k]
                set gidl [expr {$gidl + [dict get $d gidl]}]
            }
            set devs [lsort -real -decreasing -index 1 $devs]
            set named {}
            foreach d [lrange $devs 0 1] {
                lassign $d name body g k
                set dev [lindex [dict get $c netlist devices] $k]
                lappend named [format "%s (%s, gate %s, between %s and %s): %s, %.0f%%" $name [string map {sky130_fd_pr__ ""} [dict get $dev model]] \
                    [dict get $dev g] [dict get $dev d] [dict get $dev s] [pa $body] [expr {$body == 0 ? 0 : 100 * $g / $body}]]
            }
            set rest [expr {$tot - [dict get $r rails VPB] * $gidl / $pu}]
            lappend without [expr {$kv / $rest}]
            lappend L [format "| %s | %s | %s | %s | %s | %.3g | %.0f%% | %s | %s | %s | %.3g |" [short [dict get $c name]] [dict get $c flavour] \
                [dict get $r name] [pw $tot] [pw $kv] [expr {$kv / $tot}] [expr {100 * [dict get $r power VPB] / $tot}] \
                [pa $vpb] [pa [expr {$vpb - $gidl}]] [join $named "; "] [expr {$kv / $rest}]]
        }
    }
    lappend L ""
    if {[llength $ratios]} {
        lappend L [format "The kit's figure runs from %.3g to %.3g times the models' leakage, and from %.3g to %.3g times it with" \
            [tcl::mathfunc::min {*}$ratios] [tcl::mathfunc::max {*}$ratios] [tcl::mathfunc::min {*}$without] [tcl::mathfunc::max {*}$without]]
        lappend L "VPB's GIDL taken out. Where PILS is above the kit, VPB carries the difference: the GIDL of the pfets"
        lappend L "listed, whose n-well sits at VPB while one side of their channel is low. Without that GIDL, VPB"
        if {[tcl::mathfunc::min {*}$without] > 1} {
            lappend L "carries junction leakage only and the kit's figure is above PILS in every state."
        } else {
            lappend L "carries junction leakage only, and the kit's figure still falls on both sides of PILS."
        }
        lappend L "Neither reading reproduces the shipped tables. The written Liberty files carry the PILS figures"
        lappend L "per pg_pin."
        lappend L ""
    }
    return $L
}

# A table of states of KIND per cell: currents per pg_pin (gmin share in parentheses) and the total
# power. STUDY: every temperature of the c flavour with extrapolated ones marked; else every
# temperature of each session. TEST, a script in j and r, picks the rows; NUM numbers the tables.
proc pils::leakage::StateTable {measured unit kind study test num} {
    set L {}
    set byCell {}
    foreach j $measured {
        if {$study && [dict get $j c flavour] ne "c"} continue
        dict lappend byCell [dict get $j c name] $j
    }
    set tables {}
    dict for {cell js} $byCell {
        set rows {}
        foreach j $js {
            foreach r [dict get $j rows] {
                if {[dict get $r kind] ne $kind} continue
                if {$test ne "" && ![apply [list {j r} $test] $j $r]} continue
                lappend rows [list $j $r]
            }
        }
        if {[llength $rows]} { dict set tables $cell [list $js $rows] }
    }
    set t 1
    dict for {cell tb} $tables {
        lassign $tb js rows
        set pins [dict keys [dict get [lindex $js 0] c pg]]
        set cols [concat {flavour process VPWR "input rail" °C state} [lmap p $pins { string cat $p " pA" }] [list "total $unit" dominant]]
        set label [expr {[dict size $tables] > 1 ? "$num.$t" : $num}]
        lappend L "Table $label: [short $cell]." "" "| [join $cols { | }] |" "|[string repeat ---| [llength $cols]]"
        foreach jr $rows {
            lassign $jr j r
            set cells [concat [where_cells $j $r] [list [dict get $r name]]]
            if {[dict get $r status] ne "ok"} {
                lappend L "| [join $cells { | }] | no value (section 7) |"
                continue
            }
            foreach p $pins { lappend cells [cell_pa $r $p] }
            set tot [pw [total [dict get $r power]]]
            if {[extrapolated [dict get $r temperature]]} { set tot "$tot (extrapolated beyond the models' range)" }
            lappend cells $tot [dominant [dict get $r power]]
            lappend L "| [join $cells { | }] |"
        }
        lappend L ""
        incr t
    }
    return $L
}

# Tables of the isolation cells' data sweeps, one per cell, numbered NUM.K where there are several.
proc pils::leakage::SweepTable {measured num} {
    set L {}
    set byCell {}
    foreach jr [all_rows $measured {expr {[dict exists $r data_sweep] && ![dict exists $r kick]}}] {
        dict lappend byCell [dict get [lindex $jr 0] c name] $jr
    }
    set t 1
    dict for {cell rows} $byCell {
        set c [dict get [lindex $rows 0 0] c]
        set input [dict get [lindex $rows 0 1] data_input]
        set pins [dict keys [dict get [lindex $rows 0 1] data_mid]]
        set cols [concat {flavour process VPWR °C} [lmap p $pins { string cat "peak " $p " pA at $input (mid-rail)" }] \
            [list "[join [dict get $c outputs] ,] clamped"]]
        set label [expr {[dict size $byCell] > 1 ? "$num.$t" : $num}]
        lappend L "Table $label: [short $cell], [dict get $c isolation enable]=[dict get $c isolation active], $input swept." "" \
            "| [join $cols { | }] |" "|[string repeat ---| [llength $cols]]"
        foreach jr $rows {
            lassign $jr j r
            set cells [lrange [where_cells $j $r] 0 2]
            lappend cells [format %g [dict get $r temperature]]
            if {[dict get $r status] ne "ok"} {
                lappend L "| [join $cells { | }] | no value (section 7) |"
                continue
            }
            set sw [dict get $r data_sweep]
            foreach p $pins {
                lappend cells [format "%s at %g V (%s)" [pa [dict get $sw peaks $p current]] [dict get $sw peaks $p level] \
                    [pa [dict get $r data_mid $p]]]
            }
            set clamp [join [lmap o [dict get $c outputs] { dict get $c isolation level }] ,]
            if {[dict get $sw flip] eq ""} {
                lappend cells "at $clamp throughout"
            } else {
                lappend cells "leaves $clamp at [format %g [dict get $sw flip]] V"
            }
            lappend L "| [join $cells { | }] |"
        }
        lappend L ""
        incr t
    }
    if {![llength $L]} { lappend L "No isolation cell was measured." "" }
    return $L
}

# The held states of the cells that isolate by holding (Tables 1.6 and 1.7).
proc pils::leakage::LatchSection {measured unit run} {
    variable gmins
    set rows [all_rows $measured {expr {[dict exists $r kick] && [pils::cell::is_latch [dict get $j c]]}}]
    if {![llength $rows]} { return [list "No latch that isolates by holding was run." ""] }
    set share [pils::corner::limit settle_share]
    set step [pils::corner::limit held_sweep_step]
    set byCell {}
    foreach jr $rows { dict lappend byCell [dict get [lindex $jr 0] c name] $jr }
    set L {}
    set t 6
    dict for {cell jrs} $byCell {
        set c [dict get [lindex $jrs 0 0] c]
        set g [dict get $c latch_group]
        set data [dict get $g data_in]
        set en [dict get $g enable]
        set out [lindex [dict get $c outputs] 0]
        set nodes [join [lmap n [dict get $c latch] { regsub {#$} $n {} }] " and "]
        set standing [llength [lsearch -all -index 1 -exact [lmap jr $jrs { list x [dict get [lindex $jr 1] status] }] ok]]
        set moved 0.0
        foreach jr $jrs {
            set r [lindex $jr 1]
            if {[dict get $r status] ne "ok"} continue
            set moved [expr {max($moved, [dict get $r kick peak] - [lindex [dict get $r latch] [dict get $r low]])}]
        }
        lappend L "[short $cell] isolates by holding: with $en at 0 its storage nodes $nodes keep $out"
        lappend L "through the closed feedback loop, whatever $data does. Its held states are the four \`when\` states"
        lappend L "with $en at 0 ($data at 0 and at 1, $out held at 0 and at 1) and $data at mid-rail with $out held at"
        lappend L "each level. Each is set by a transient through the open latch: $en falls, $data moves to its"
        lappend L "level 0.75 x delay_limit later, and the end values become the \`.nodeset\` of the \`.op\`. A held state"
        lappend L "stands by the shifter's rule above: $out within $share x VPWR of its rail and the storage node set"
        lappend L "high at least $share x VPWR above the one set low at every gmin, and the time-domain test into the"
        lappend L "low storage node. A \`.nodeset\` moved by ±50 mV is no test of stability here either, so the"
        lappend L "time-domain rule stands for it. Both storage nodes are driven to their rails by on devices, and"
        lappend L "the kick moved the low one by at most [format %.3g [expr {$moved * 1e9}]] nV. Of the [llength $jrs] held states run, $standing stand."
        lappend L ""
        set pins [dict keys [dict get $c pg]]
        lappend L "Table 1.$t gives each held state with $out, the low storage node, each rail's current with its gmin"
        lappend L "share in parentheses, the total, and the settling time and kick read as in Table 1.1 (the settling"
        lappend L "transient's edges take 0.2 µs there). Run: $run."
        lappend L ""
        set cols [concat {flavour process VPWR °C state} [list "$out V" "low node V"] [lmap p $pins { string cat $p " pA" }] \
            [list "total $unit" "settled by" "kick V"]]
        lappend L "Table 1.$t: held states of [short $cell]." "" "| [join $cols { | }] |" "|[string repeat ---| [llength $cols]]"
        foreach jr $jrs {
            lassign $jr j r
            set row [concat [lrange [where_cells $j $r] 0 2] [list [format %g [dict get $r temperature]] [dict get $r name]]]
            if {[dict get $r status] ne "ok"} {
                lappend L "| [join $row { | }] | no value (section 7) |"
                continue
            }
            set lowName [regsub {#$} [lindex [dict get $c latch] [dict get $r low]] {}]
            lappend row [format %.3g [dict get $r level $out]] [format "%.4g (%s)" [lindex [dict get $r latch] [dict get $r low]] $lowName]
            foreach p $pins { lappend row [cell_pa $r $p] }
            set tot [pw [total [dict get $r power]]]
            if {[extrapolated [dict get $r temperature]]} { set tot "$tot (extrapolated)" }
            set k [dict get $r kick]
            lappend row $tot [settled_text [dict get $r settle]] \
                [format "%.4g, %.4g, %.4g" [lindex [dict get $r latch] [dict get $r low]] [dict get $k peak] [dict get $k end]]
            lappend L "| [join $row { | }] |"
        }
        lappend L ""
        incr t

        # the data sweep against the held states with the data input at its rails
        lappend L "A dead driver may leave $data anywhere. Table 1.$t sweeps it from 0 V to VPWR in $step V steps from"
        lappend L "each mid-rail held state, by DC continuation from the held \`.op\` at gmin [lindex $gmins 0] S and the \`.op\`'s"
        lappend L "abstol: per rail the largest current and the $data level where it occurs, with the mid-rail \`.op\` in"
        lappend L "parentheses, and the first $data level at which $out is no longer within $share x VPWR of its held rail."
        lappend L "The last column gives the largest ratio, over the rails, of the peak to the larger of the same"
        lappend L "rail's figures at $data = 0 and $data = 1 with the same $out held (Table 1.[expr {$t - 1}]'s states, first solve, gmin [lindex $gmins 0] S):"
        lappend L "$data reaches the storage node only through the stage that the closed enable turns off, so a ratio"
        lappend L "near 1 means the input draws no crowbar current. A peak under the mid-rail \`.op\` by more than"
        lappend L "[expr {100 * [pils::corner::limit leakage_check_share]}]% fails the state, and section 9 runs each peak again as a held state of its own. Run: $run."
        lappend L ""
        set live {}
        foreach jr $jrs {
            if {[dict exists [lindex $jr 1] data_mid]} { set live [dict keys [dict get [lindex $jr 1] data_mid]]; break }
        }
        set cols [concat {flavour process VPWR °C} [list "$out held"] [lmap p $live { string cat "peak " $p " pA at $data (mid-rail)" }] \
            [list "$out leaves at $data" "peak over $data at 0 and 1"]]
        lappend L "Table 1.$t: [short $cell], $en=0, $data swept." "" "| [join $cols { | }] |" "|[string repeat ---| [llength $cols]]"
        foreach jr $jrs {
            lassign $jr j r
            if {![dict exists $r data_sweep]} continue
            set row [concat [lrange [where_cells $j $r] 0 2] [list [format %g [dict get $r temperature]] [dict get $r hold]]]
            if {[dict get $r status] ne "ok"} {
                lappend L "| [join $row { | }] | no value (section 7) |"
                continue
            }
            set sw [dict get $r data_sweep]
            foreach p $live {
                lappend row [format "%s at %g V (%s)" [pa [dict get $sw peaks $p current]] [dict get $sw peaks $p level] [pa [dict get $r data_mid $p]]]
            }
            lappend row [expr {[dict get $sw flip] eq "" ? "held throughout" : "[format %g [dict get $sw flip]] V"}]
            lappend row [PeakOverRails $j $r $live]
            lappend L "| [join $row { | }] |"
        }
        lappend L ""
        incr t
    }
    return $L
}

# The largest ratio over LIVE of a latch's data-sweep peak to the larger of the same rail's first
# solve with the data input at 0 and at 1 and the same level held; — where either has no value.
proc pils::leakage::PeakOverRails {j r live} {
    set c [dict get $j c]
    set g [dict get $c latch_group]
    set out [lindex [dict get $c outputs] 0]
    set ends {}
    foreach level {0 1} {
        set w [pils::cell::when_text [pils::cell::state_of $c [dict create [dict get $g data_in] $level [dict get $g enable] 0 $out [dict get $r hold]]]]
        set found {}
        foreach o [dict get $j rows] {
            if {[dict get $o name] eq $w && [dict get $o temperature] == [dict get $r temperature]} { set found $o }
        }
        if {$found eq "" || [dict get $found status] ne "ok"} { return "—" }
        lappend ends $found
    }
    set worst 0.0
    foreach p $live {
        set top [tcl::mathfunc::max {*}[lmap o $ends { expr {abs([lindex [dict get $o series $p] 0])} }]]
        set peak [expr {abs([dict get $r data_sweep peaks $p current])}]
        if {$top == 0} { return "—" }
        set worst [expr {max($worst, $peak / $top)}]
    }
    return [format %.3f $worst]
}

# ---- command -------------------------------------------------------------------------------------

# left_out_rows PART ROWS -> {PASSED MISSED}: the check rows of a part left out of the library whose
# file measured in full; its misses are listed, not failed, and a part that misses nothing fails.
proc pils::leakage::left_out_rows {part rows} {
    set passed {}
    set missed {}
    foreach r $rows {
        if {[dict get $r pass]} { lappend passed $r } else { lappend missed $r }
    }
    if {![llength $missed]} {
        error "pils: $part is listed as left out, and its written file now passes the check: build it and drop its row"
    }
    return [list $passed $missed]
}

# main leakage ARGS COMMAND: pils leakage ?--check? ?-cells ...? ?-corners ...? ?-flavours ...? ?-jobs N?
proc pils::leakage::main {cmd arguments command} {
    set t0 [clock milliseconds]
    set check [expr {"--check" in $arguments}]
    set arguments [lsearch -all -inline -not -exact $arguments --check]
    set opts {
        {cells.arg    "" "cells (default: every cells/*.tcl)"}
        {corners.arg  "" "written corners (default: every corner of spec/corners.tcl)"}
        {flavours.arg "c plain" "netlist flavours"}
        {omit.arg     "" "CELL/CORNER/FLAVOUR left out of the written library"}
        {jobs.arg     "" "workers (default: cores)"}
    }
    array set o [cmdline::getoptions arguments $opts "pils $cmd ?--check?"]
    if {[llength $arguments]} { error "pils $cmd: words left over: $arguments" }
    if {$o(cells) eq ""} { set o(cells) [pils::models::described] }
    if {$o(corners) eq ""} { set o(corners) [pils::corner::names] }
    set asked [lmap t [pils::models::triples $o(cells) $o(corners) $o(flavours)] { join $t / }]
    foreach t $o(omit) {
        if {$t ni $asked} { error "pils $cmd: $t is listed as left out, and no such cell, corner and flavour is asked for" }
    }
    set before $pils::run::stats

    set measured [measure [sessions $o(cells) $o(corners) $o(flavours) loop] loop $o(jobs)]
    set second {}
    foreach j $measured { lappend second {*}[second_misses [dict get $j rows] [dict get $j run]] }

    # every written Liberty file of the cells, corners and flavours asked for; a part left out of
    # the library has none, and the check still compares its domain-off states
    set libs {}
    set leftOut {}
    foreach t $asked {
        lassign [split $t /] cell cn fl
        set c [Cell $cell $fl]
        if {$t in $o(omit)} {
            # a part that measured in full is left out for this check, which must still miss on it
            set l [dict create c $c corner $cn]
            set apart [pils::liberty::path $fl $cn $cell [pils::models::omitted_dir]]
            if {[file exists $apart]} { dict set l lib [liberty $apart $cell] }
            lappend leftOut $l
            continue
        }
        set path [pils::liberty::path $fl $cn $cell]
        set lib [liberty $path $cell]
        set sta [sta_leakage $path $c [list {}]]
        lappend libs [dict create c $c corner $cn path $path lib $lib sta $sta]
    }

    set rows {}
    set listed {}
    if {$check} {
        # each check session also runs the loop's data-sweep peaks at its temperature
        set checkSessions {}
        foreach s [sessions $o(cells) $o(corners) $o(flavours) check] {
            set c [Cell [dict get $s cell] [dict get $s flavour]]
            set lj [session_of $measured [dict get $s cell] [dict get $s flavour] [lindex [dict get $s corners] 0]]
            if {$lj eq ""} { error "pils: no leakage loop ran [dict get $s cell] ([dict get $s flavour]) at [lindex [dict get $s corners] 0]" }
            set corner [pils::models::session_corner [dict get $s corners]]
            dict set s extra [peak_states $c $corner [rows_at $lj [dict get $s temperatures]]]
            lappend checkSessions $s
        }
        set checked [measure $checkSessions check $o(jobs)]
        foreach l [concat $libs $leftOut] {
            set c [dict get $l c]
            set cn [dict get $l corner]
            set corner [pils::corner::get $cn]
            set T [dict get $corner temperature]
            set cj [session_of $checked [dict get $c name] [dict get $c flavour] $cn]
            set lj [session_of $measured [dict get $c name] [dict get $c flavour] $cn]
            set lib [expr {[dict exists $l lib] ? [dict get $l lib] : {}}]
            set partRows [check_rows $c $corner $lib [rows_at $cj $T] [dict get $cj run] [rows_at $lj $T]]
            if {[lsearch -exact $leftOut $l] >= 0 && $lib ne ""} {
                lassign [left_out_rows "[dict get $c name]/$cn/[dict get $c flavour]" $partRows] partRows misses
                lappend listed {*}$misses
            }
            lappend rows {*}$partRows
        }
    }

    # runs and their cost
    set runs {}
    set all $measured
    if {$check} { lappend all {*}$checked }
    set transients 0
    foreach j $all {
        set r [dict get $j result]
        lappend runs [dict create deck [dict get $j job name] key [dict get $r key] transients [dict get $r transients] peak_rss_kb [dict get $r peak_rss_kb]]
        incr transients [dict get $r transients]
    }
    set s $pils::run::stats
    set text [format "%d sessions (%d run, %d from the cache), %d transients, %.1f s of wall time with %s workers" \
        [llength $runs] [expr {[dict get $s runs] - [dict get $before runs]}] [expr {[dict get $s cached] - [dict get $before cached]}] \
        $transients [expr {([clock milliseconds] - $t0) / 1000.0}] [expr {$o(jobs) eq "" ? [pils::run::cores] : $o(jobs)}]]
    set unit [unit_name [dict get [lindex $measured 0] corner header]]
    csv $measured [pils::run::build_dir leakage leakage.csv] $unit
    set path [file join $::pils::root reports leakage.md]
    set left [lmap l $leftOut { list [dict get $l c name] [dict get $l corner] [dict get $l c flavour] }]
    pils::run::write_file $path [report $measured $libs $rows $second $command [dict create text $text runs $runs left $left]]
    puts "wrote [pils::run::relative $path] and [pils::run::relative [pils::run::build_dir leakage leakage.csv]]"

    foreach j $measured {
        foreach r [dict get $j rows] {
            if {[dict get $r status] ne "ok"} {
                puts "no value: [short [dict get $j c name]] [dict get $j c flavour] [format %g [dict get $r temperature]] C [dict get $r name]: [dict get $r reason]"
            }
        }
    }
    puts "pils $cmd: $text"
    set bad {}
    foreach m $second {
        lassign $m where port src dev err
        lappend bad [format "second method: %s, %s: source %s pA, devices %s pA, %.3g%% apart" $where $port [pa $src] [pa $dev] [expr {100 * $err}]]
    }
    foreach r $rows {
        if {[dict get $r pass]} continue
        set scale [expr {[dict get $r unit] eq "A" ? 1e12 : 1.0}]
        set u [expr {[dict get $r unit] eq "A" ? "pA" : $unit}]
        set note [expr {[dict exists $r note] ? " ([dict get $r note])" : ""}]
        lappend bad [format "check: %s at %s (%s), %s, %s: written %.4g %s (%s), check %.4g %s (%s)%s" \
            [dict get $r cell] [dict get $r corner] [dict get $r flavour] [dict get $r state] [dict get $r pg_pin] \
            [expr {[dict get $r written] * $scale}] $u [dict get $r written_run] [expr {[dict get $r check] * $scale}] $u \
            [dict get $r check_run] $note]
    }
    if {$check} {
        set w [worst $rows]
        puts [format "pils $cmd --check: %d comparisons, %d misses; closest to its bound: %s %s at %s, %s, %s (%.3g of its bound)" \
            [llength $rows] [llength [lsearch -all -index 1 -exact [lmap r $rows { list x [dict get $r pass] }] 0]] \
            [short [dict get $w cell]] [dict get $w flavour] [dict get $w corner] [dict get $w state] [dict get $w pg_pin] [dict get $w ratio]]
    }
    foreach r $listed {
        puts [format "listed miss of a left-out part: %s at %s (%s), %s, %s: written %.4g, check %.4g%s" \
            [dict get $r cell] [dict get $r corner] [dict get $r flavour] [dict get $r state] [dict get $r pg_pin] \
            [dict get $r written] [dict get $r check] [expr {[dict exists $r note] ? " ([dict get $r note])" : ""}]]
    }
    if {[llength $bad]} { error "pils $cmd: [llength $bad] misses:\n[join $bad \n]" }
}
