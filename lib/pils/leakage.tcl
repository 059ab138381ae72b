# ==================================================================================================
# leakage.tcl: leakage per pg_pin and state, source domain off
# ==================================================================================================

package require cmdline

namespace eval pils::leakage {
    # the second method runs at this process and temperature (design review R1.5)
    variable secondMethod {ss 125}
    # what the second method reads of every BSIM4 device: its currents and its own vds
    variable deviceValues {vds id ibd ibs isub igidl igisl igs igd igb igcs igcd}
    variable gmin 1e-15
    variable abstol 1e-15
    variable reltol 1e-3
}

# ---- states --------------------------------------------------------------------------------------

# The internal nodes of the cell's netlist (no port), in the order the devices first name them.
proc pils::leakage::internal_nodes {c} {
    set ports [dict get $c netlist ports]
    set out {}
    foreach dev [dict get $c netlist devices] {
        foreach t {d g s b} {
            set n [dict get $dev $t]
            if {$n ni $ports && $n ni $out} { lappend out $n }
        }
    }
    return $out
}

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
#           corner's rails and these inputs before the source domain goes off
proc pils::leakage::states {c corner} {
    set rails [pils::cell::rails $c $corner]
    set out {}
    foreach st [dict get $c states] {
        set w [pils::cell::when_text $st]
        set expect {}
        foreach o [dict get $c outputs] {
            dict set expect $o [pils::cell::evaluate [dict get $c pins $o function] $st]
        }
        lappend out [dict create name $w kind when rails $rails inputs [Levels $c $corner $st] expect $expect held {}]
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
                held [dict create latch $nodes inputs [Levels $c $corner $setting]]]
        }
    }

    # isolation enabled: the data input at 0, at 1 and at mid-rail (its driver's domain collapsed)
    if {[dict size [dict get $c isolation]]} {
        set en [dict get $c isolation enable]
        set active [dict get $c isolation active]
        set expect {}
        foreach o [dict get $c outputs] { dict set expect $o [dict get $c isolation level] }
        foreach {label share} {0 0.0 1 1.0 mid-rail 0.5} {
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
            lappend out [dict create name "$en=$active, [join $data ,] at $label" kind off \
                rails $rails inputs $inputs expect $expect held {}]
        }
    }
    return $out
}

proc pils::leakage::Levels {c corner st} {
    set out {}
    dict for {pin lvl} $st {
        lassign [pils::cell::swing $c $corner $pin] lo hi
        dict set out $pin [expr {$lvl ? $hi : $lo}]
    }
    return $out
}

# ---- decks ---------------------------------------------------------------------------------------

# Nodes and sources of an instance: xdut on the ports' own names, xheld on the same names with _h.
proc pils::leakage::Net {inst port} {
    set n [pils::deck::node $port]
    return [expr {$inst eq "xdut" ? $n : "${n}_h"}]
}

proc pils::leakage::Src {inst port} { return "v[Net $inst $port]" }

# Every node of an instance that a state prints: the ports, then the internal nodes.
proc pils::leakage::Nodes {c inst} {
    set out {}
    foreach p [dict get $c netlist ports] { lappend out [Net $inst $p] }
    foreach n [internal_nodes $c] { lappend out "$inst.$n" }
    return $out
}

# The nodes that a .nodeset holds: the internal nodes and the outputs.
proc pils::leakage::Held {c inst} {
    set out {}
    foreach n [internal_nodes $c] { lappend out "$inst.$n" }
    foreach o [dict get $c outputs] { lappend out [Net $inst $o] }
    return $out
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

# Prints of a state on INST: each source's current, each output's level, each node's voltage and,
# for the second method, the BSIM4 currents of each device.
proc pils::leakage::Prints {c inst results devices} {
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
            set path "@m.$inst.[string tolower [dict get $dev name]].m[string tolower [dict get $dev model]]"
            foreach p $deviceValues {
                lappend out "let d_${k}_$p = $path\[$p\]" "echo \"device_${k}_$p = \$&d_${k}_$p\" >> $results"
            }
            incr k
        }
    }
    return [join $out \n]
}

# Lines that read the nodes of INST after the set analysis (tran ends at END, op has no END) and
# make them the .nodeset of the next .op; and the lines that print them.
proc pils::leakage::Nodeset {c inst results {end {}}} {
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
    return [list [join $lines \n] [join $prints \n]]
}

# The set transient: the ramp (floor_slew) and the time to settle after it (1.5 x delay_limit, as
# arc.sp's windows), both counts of the specification's units.
proc pils::leakage::Timing {corner} {
    set t0 1e-11
    set ramp [expr {[pils::corner::limit floor_slew] * [dict get $corner header units time]}]
    set end [expr {$t0 + $ramp + 1.5 * [dict get $corner delay_limit]}]
    return [list $t0 [expr {$t0 + $ramp}] $end]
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

    set railLines {}
    set cellLines {}
    foreach inst $instances {
        dict for {port v} $rails {
            lappend railLines "[Src $inst $port] [Net $inst $port] 0 pwl(0 [pils::deck::num $v] 1 [pils::deck::num $v])"
        }
        lappend cellLines "$inst [join [lmap p [dict get $c netlist ports] { Net $inst $p }]] [dict get $c name]"
        foreach pin [dict get $c inputs] {
            lappend cellLines "[Src $inst $pin] [Net $inst $pin] 0 pwl(0 0 1 0)"
        }
    }
    set nodesets "* none: every state of this deck is a plain .op"
    if {$nodesetInst ne ""} {
        set ns [Held $c $nodesetInst]
        set nodesets [join [list ".param [join [lmap n $ns { format ns_%d=0 [lsearch $ns $n] }]]" \
            ".nodeset [join [lmap n $ns { format "v(%s)={ns_%d}" $n [lsearch $ns $n] }]]"] \n]
    }

    lassign [Timing $corner] t0 t1 end
    set blocks {}
    set plan {}
    set transients 0
    foreach T $temperatures {
        set title "* ---- [format %g $T] C "
        lappend blocks "$title[string repeat - [expr {100 - [string length $title]}]]" "option temp=$T" \
            "echo \"temperature = $T\" >> $results"
        set devices [expr {[dict get $corner process] eq [lindex $secondMethod 0] && $T == [lindex $secondMethod 1] && $mode eq "loop"}]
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
            } else {
                set inst $nodesetInst
                if {$isHeld} {
                    set setValues [dict merge $rails [dict get $s held inputs]]
                }
                if {$mode eq "loop"} {
                    # held: set the latch with the source domain on, then take it to 0 V
                    set route "a transient that sets the latch and then takes the source domain to 0 V"
                    set setAlters [Ramps $inst $setValues $finalValues $t0 $t1]
                    set analysis [Tran $end]
                    lassign [Nodeset $c $inst $results $end] setLines nsPrints
                    incr transients
                } elseif {$isHeld} {
                    set route "the .op of the state that sets the latch, with the source domain on"
                    set setAlters [Alters $inst $setValues]
                    set analysis op
                    lassign [Nodeset $c $inst $results] setLines nsPrints
                } else {
                    # each input starts at the other rail (mid-rail from the low one) and ramps to its level
                    set route "a transient from the other input levels"
                    set from [dict get $s rails]
                    dict for {pin v} $inputs {
                        lassign [pils::cell::swing $c $corner $pin] lo hi
                        dict set from $pin [expr {$v < ($lo + $hi) / 2.0 ? $hi : $lo}]
                    }
                    set setAlters [Ramps $inst $from $finalValues $t0 $t1]
                    set analysis [Tran $end]
                    lassign [Nodeset $c $inst $results $end] setLines nsPrints
                    incr transients
                }
                lappend blocks [pils::deck::fill leakage_nodeset.sp [dict create STATE $n WHAT [dict get $s name] \
                    ROUTE $route INSTANCE $inst SET_ALTERS [join $setAlters \n] SET_ANALYSIS $analysis \
                    SET_VALUES $setLines TEMPERATURE $T ALTERS [join [Alters $inst $finalValues] \n] \
                    NODESET_PRINTS $nsPrints PRINTS [Prints $c $inst $results $devices] RESULTS $results]]
            }
            lappend plan [dict create temperature $T state $n name [dict get $s name] instance $inst \
                route $route devices $devices]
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

# read BENCH TEXT WHERE LOG -> dict bench temperatures {{temperature T states {{state N current
# {PORT A} level {PIN V} node {K V} nodeset {K V} device {K_PARAM A}} ...}} ...}
proc pils::leakage::read {bench text where log} {
    set temps {}
    set block {}
    set cur {}
    foreach l [pils::measure::lines $text $where $bench] {
        lassign $l n name value
        set line "$name = $value"
        switch -regexp -matchvar m -- $name {
            {^temperature$} {
                Close block cur
                if {[dict size $block]} { lappend temps $block }
                set block [dict create temperature [pils::measure::Number $where $line $value] states {}]
            }
            {^state$} {
                if {![dict size $block]} { pils::measure::Fail $where "line $n '$line' comes before any temperature" }
                if {![string is integer -strict $value] || $value < 0} { pils::measure::Fail $where "line $n '$line': a state is a count" }
                Close block cur
                if {$value != [llength [dict get $block states]]} {
                    pils::measure::Fail $where "line $n '$line' stands where state [llength [dict get $block states]] belongs"
                }
                set cur [dict create state $value current {} level {} node {} nodeset {} device {}]
            }
            {^(current|level|node|nodeset|device)_([A-Za-z0-9_]+)$} {
                lassign $m - kind key
                if {![dict size $cur] || [dict exists $cur $kind $key]} { pils::measure::Fail $where "line $n '$line' is out of place" }
                dict set cur $kind $key [pils::measure::Number $where $line $value]
            }
            default { pils::measure::Fail $where "line $n '$line' is not a line this bench prints" }
        }
    }
    Close block cur
    if {[dict size $block]} { lappend temps $block }
    if {![llength $temps]} { pils::measure::Fail $where "no temperature was printed" }
    foreach b $temps {
        if {![llength [dict get $b states]]} { pils::measure::Fail $where "temperature [dict get $b temperature] has no state" }
    }
    return [dict create bench $bench temperatures $temps]
}

proc pils::leakage::Close {bv cv} {
    upvar 1 $bv block $cv cur
    if {![dict size $cur]} return
    foreach k {current level node} {
        if {![dict size [dict get $cur $k]]} { error "pils: state [dict get $cur state] printed no $k" }
    }
    dict lappend block states $cur
    set cur {}
}

proc pils::leakage::schema {} {
    set st {obj {state n current {map n} level {map n} node {map n} nodeset {map n} device {map n}}}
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

# figures C CORNER STATES PLAN RESULT WHERE -> list of dicts, one per temperature and state:
#   temperature name kind status (ok or failed) reason current {PORT A} power {PORT P} (power in
#   the header's leakage_power_unit) latch {A B} second {PORT {source A devices A}}
proc pils::leakage::figures {c corner states plan result where} {
    set pu [dict get $corner header units leakage_power]
    set share [pils::corner::limit settle_share]
    set heldShare [pils::corner::limit held_state_share]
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
        set rails [dict get $s rails]
        set off {}
        dict for {port v} $rails {
            if {$v == 0 && [dict get $corner rails $port] > 0} { lappend off $port }
        }
        set row [dict create temperature $T name [dict get $s name] kind [dict get $s kind] route [dict get $p route] \
            status ok reason {} rails $rails off $off current {} power {} latch {} second {} run $where]
        set reasons {}
        dict for {port v} $rails {
            set i [rail_current $m $port]
            dict set row current $port $i
            dict set row power $port [expr {$v * $i / $pu}]
        }

        # converged: the sources' currents, inputs included, sum to zero within reltol of the largest
        # and ten times abstol
        variable abstol
        variable reltol
        set sum 0.0
        set largest 0.0
        foreach port [concat [dict keys $rails] [dict get $c inputs]] {
            set i [rail_current $m $port]
            set sum [expr {$sum + $i}]
            set largest [expr {max($largest, abs($i))}]
        }
        dict set row residual $sum
        if {abs($sum) > $reltol * $largest + 10 * $abstol} {
            lappend reasons [format "the sources' currents sum to %.4g pA, not zero: the .op did not converge" [expr {$sum * 1e12}]]
        }
        if {[dict size [dict get $m node]] != [llength $nodes]} {
            error "pils: $where: state [dict get $m state] at $T C printed [dict size [dict get $m node]] nodes for [llength $nodes]"
        }

        # each output at the level the state gives
        dict for {o want} [dict get $s expect] {
            if {![dict exists $m level $o]} { error "pils: $where: no level of $o was printed" }
            set lo [dict get $rails [dict get $c pins $o related_ground_pin]]
            set hi [dict get $rails [dict get $c pins $o related_power_pin]]
            set v [dict get $m level $o]
            set got [expr {$v <= $lo + $share * ($hi - $lo) ? 0 : ($v >= $hi - $share * ($hi - $lo) ? 1 : "x")}]
            if {$got ne $want} { lappend reasons "$o is [format %.4g $v] V, not $want" }
        }

        # a held state stands only when its latch nodes are apart by held_state_share of the output rail
        if {[dict size [dict get $s held]]} {
            set inst [dict get $p instance]
            set vs {}
            foreach n [dict get $s held latch] {
                set k [lsearch -exact [Nodes $c $inst] "$inst.$n"]
                lappend vs [dict get $m node $k]
            }
            dict set row latch $vs
            set vout [dict get $rails [dict get $c pins [lindex [dict get $c outputs] 0] related_power_pin]]
            set apart [expr {abs([lindex $vs 0] - [lindex $vs 1])}]
            if {$apart < $heldShare * $vout} {
                lappend reasons [format "latch nodes %s at %.4g V and %.4g V are %.4g V apart, under %g x %g V" \
                    [join [dict get $s held latch] " and "] {*}$vs $apart $heldShare $vout]
            }
        }
        if {[dict get $p devices]} {
            dict set row second [second_method $c $s $m $off]
        }
        if {[llength $reasons]} {
            dict set row status failed
            dict set row reason "[join $reasons {; }] ($where)"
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

# Second-method misses of figure rows: {where port source devices error}, error as a share.
proc pils::leakage::second_misses {rows where} {
    set share [pils::corner::limit second_method_share]
    set out {}
    foreach r $rows {
        dict for {port v} [dict get $r second] {
            set src [dict get $v source]
            set err [expr {$src == 0 ? ([dict get $v devices] == 0 ? 0.0 : Inf) : abs([dict get $v devices] - $src) / abs($src)}]
            if {$err > $share} {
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

# check_rows C CORNER LIB ROWS WHERE LOOP -> comparison rows {cell corner flavour state pg_pin
# written check unit diff bound ratio pass run}: every value of the Liberty file LIB against the
# check session's figure rows ROWS, and each domain-off value of the loop's rows LOOP (same
# temperature) against its rerun. Currents in A; cell_leakage_power in leakage_power_unit.
proc pils::leakage::check_rows {c corner lib rows where {loop {}}} {
    set share [pils::corner::limit leakage_check_share]
    set u [dict get $corner header units]
    set floor [expr {[pils::corner::limit leakage_check_floor] * [dict get $u current]}]
    set pu [dict get $u leakage_power]
    set cell [dict get $c name]
    set cn [dict get $corner name]
    set fl [dict get $c flavour]
    set vmap [dict get $lib header voltage_map]
    set libPath [dict get $lib header file]
    set byName {}
    foreach r $rows { dict set byName [dict get $r name] $r }
    set out {}
    set base [dict create cell $cell corner $cn flavour $fl]

    set whens {}
    foreach l [dict get $lib leakage] {
        set w [dict get $l when]
        set port [dict get $l pg_pin]
        lappend whens $w
        if {![dict exists $byName $w]} { error "pils: $libPath: when \"$w\" is no state of $cell" }
        set r [dict get $byName $w]
        if {[dict get $r status] ne "ok"} { error "pils: check of $cell at $cn: state $w failed: [dict get $r reason]" }
        if {![dict exists $vmap $port]} { error "pils: $libPath has no voltage_map for $port" }
        set v [dict get $vmap $port]
        set written [expr {[dict get $l value] * $pu / $v}]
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
    foreach r $rows {
        if {[dict get $r kind] ne "when"} continue
        dict for {port p} [dict get $r power] { set sum [expr {$sum + $p}] }
        incr n
    }
    lappend out [dict merge $base [dict create state (all) pg_pin cell_leakage_power unit $pu \
        written [dict get $lib cell_leakage_power] check [expr {$sum / $n}] \
        written_run [pils::run::relative $libPath] check_run $where] \
        [compare [dict get $lib cell_leakage_power] [expr {$sum / $n}] $share [expr {$floor * $volts / $pu}]]]

    # the domain-off states of the loop
    foreach l $loop {
        if {[dict get $l kind] ne "off" || [dict get $l status] ne "ok"} continue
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

# job SESSION MODE -> dict c corner states plan job
proc pils::leakage::job {session mode} {
    set c [Cell [dict get $session cell] [dict get $session flavour]]
    set corner [pils::models::session_corner [dict get $session corners]]
    set states [states $c $corner]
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

# ---- report --------------------------------------------------------------------------------------

proc pils::leakage::commit {} {
    set repo [file dirname [file dirname $::pils::here]]
    if {[catch {exec git -C $repo rev-parse --short=12 HEAD} head]} { return "no commit" }
    set dirty [exec git -C $repo status --porcelain --untracked-files=no]
    return [expr {$dirty eq "" ? $head : "$head with uncommitted changes"}]
}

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

# csv MEASURED PATH: one line per session, temperature, state and pg_pin.
proc pils::leakage::csv {measured path unitText} {
    set L [list "cell,flavour,corners,process,temperature,extrapolated,state,kind,pg_pin,voltage_V,current_pA,power_$unitText,status,run"]
    foreach j $measured {
        set c [dict get $j c]
        set base [join [list [dict get $c name] [dict get $c flavour] [join [dict get $j session corners] +] \
            [dict get $j corner process]] ,]
        foreach r [dict get $j rows] {
            set T [format %g [dict get $r temperature]]
            set head "$base,$T,[extrapolated $T],\"[dict get $r name]\",[dict get $r kind]"
            if {[dict get $r status] ne "ok"} {
                lappend L "$head,,,,,\"not reached: [string map {\" '} [dict get $r reason]]\",\"[dict get $r run]\""
                continue
            }
            dict for {port i} [dict get $r current] {
                lappend L "$head,$port,[dict get $r rails $port],[pa $i],[pw [dict get $r power $port]],ok,\"[dict get $r run]\""
            }
        }
    }
    pils::run::write_file $path "[join $L \n]\n"
}

# report MEASURED LIBS CHECK SECOND COMMAND -> the text of reports/leakage.md. LIBS: per Liberty
# file {c corner path lib sta}; CHECK: comparison rows or {} when --check did not run; SECOND:
# second-method misses.
proc pils::leakage::report {measured libs check second command stats} {
    set commit [commit]
    set run "`$command` on commit $commit"
    set header [dict get [lindex $measured 0] corner header]
    set unit [unit_name $header]
    set heldShare [pils::corner::limit held_state_share]
    set study [join [lmap t [pils::corner::limit leakage_temperatures] { format "%g °C" $t }] ", "]
    set tmax [pils::corner::limit model_temperature_max]
    set L {}
    lappend L "# Leakage per pg_pin and state" ""
    lappend L "Generated by `$command` (lib/pils/leakage.tcl) on commit $commit; it is rewritten on every run."
    lappend L "Every figure below comes from the ngspice sessions listed in section 9." ""

    lappend L "## 1. Measurement" ""
    lappend L "Each rail of the cell is a voltage source of its own, so each pg_pin's current is read on its own."
    lappend L "decks/leakage.sp loads the models once per cell, corner and list of temperatures, and runs one \`.op\` per"
    lappend L "state with the rails and inputs set by \`alter\` and the temperature by \`option temp\`, at gmin 1e-15 S and"
    lappend L "abstol 1e-15 A. The states are every input assignment (each \`when\` of the written Liberty, by the same"
    lappend L "block as the arc deck's DC states) and the states with the source domain off. A current is the one the"
    lappend L "rail delivers into the cell. A negative current flows into the rail, which the cell then charges. Power"
    lappend L "is that current times the rail's voltage, in the leakage_power_unit of the kit header ($unit)."
    lappend L ""
    lappend L "A level shifter with its input rail off holds X only through its cross-coupled latch. Each held state"
    lappend L "is set by a transient with the input rail on, which then takes that rail and the input to 0 V. The"
    lappend L "transient's end values become the \`.nodeset\` of the \`.op\`, run on a second instance of the cell so that"
    lappend L "the other states stay plain \`.op\`s. A held state stands only when its two latch nodes end at least"
    lappend L "$heldShare x VPWR apart. Otherwise it is listed in section 6 and no value is given for it."
    lappend L "The study temperatures are $study. Figures above $tmax °C, the models' highest temperature,"
    lappend L "are extrapolated beyond the models' range and never go into a Liberty file." ""

    # written corners
    lappend L "## 2. Written corners" ""
    lappend L "Table 2 gives each cell at the written corners, at the corner's own temperature, per state and"
    lappend L "pg_pin: current (pA) and power ($unit). The kit column is the shipped tt_025C_1v80 Liberty's"
    lappend L "leakage_power of that \`when\` (the whole cell), read at run time for comparison. Run: $run."
    lappend L ""
    set kit {}
    foreach j $measured {
        set c [dict get $j c]
        set cell [dict get $c name]
        if {![dict exists $kit $cell]} { dict set kit $cell [kit_leakage $cell] }
        set pins [dict keys [dict get $c pg]]
        foreach cn [dict get $j session corners] {
            set corner [pils::corner::get $cn]
            set T [dict get $corner temperature]
            lappend tables($cell) [list $cn [dict get $c flavour] $T [rows_at $j $T]]
        }
        set pinsOf($cell) $pins
    }
    set t 1
    foreach cell [lsort [array names tables]] {
        set pins $pinsOf($cell)
        set cols [concat {corner flavour state} [concat {*}[lmap p $pins { list "$p pA" "$p $unit" }]] [list "total $unit" dominant "kit $unit"]]
        lappend L "Table 2.$t: [short $cell]." ""
        lappend L "| [join $cols { | }] |" "|[string repeat ---| [llength $cols]]"
        foreach tb $tables($cell) {
            lassign $tb cn fl T rows
            set kc [dict get $kit $cell]
            foreach r $rows {
                if {[dict get $r kind] ne "when"} continue
                set cells [list $cn $fl [dict get $r name]]
                if {[dict get $r status] ne "ok"} {
                    lappend L "| [join $cells { | }] | not reached: [dict get $r reason] |"
                    continue
                }
                foreach p $pins { lappend cells [pa [dict get $r current $p]] [pw [dict get $r power $p]] }
                set k "—"
                if {$cn eq "tt_025C_1v80" && [dict size $kc] && [dict exists $kc when [dict get $r name]]} {
                    set k [pw [expr {[dict get $kc when [dict get $r name]] / [dict get $header units leakage_power]}]]
                }
                lappend cells [pw [total [dict get $r power]]] [dominant [dict get $r power]] $k
                lappend L "| [join $cells { | }] |"
            }
        }
        lappend L ""
        incr t
    }

    # what OpenSTA counts
    lappend L "## 3. What OpenSTA counts" ""
    lappend L "OpenSTA's report_power counts a leakage_power group only when its related_pg_pin is a primary_power"
    lappend L "pg_pin, so the n-well (VPB) and any backup_power group are left out. Table 3 gives, per written"
    lappend L "Liberty file, cell_leakage_power (the mean over the \`when\` states of all pg_pins), the part on"
    lappend L "primary_power pg_pins, its share, and OpenSTA's own figure from \`report_power\` on that file with every"
    lappend L "input at duty 0.5. The per-pin figures stay as measured. Run: $run, and sta [exec sta -version]."
    lappend L ""
    lappend L "| cell | flavour | corner | cell_leakage_power $unit | primary_power part $unit | share | OpenSTA $unit | left out |"
    lappend L "|---|---|---|---|---|---|---|---|"
    foreach l $libs {
        set c [dict get $l c]
        set pu [dict get $header units leakage_power]
        set all 0.0
        set prim 0.0
        set n 0
        foreach e [dict get $l lib leakage] {
            set all [expr {$all + [dict get $e value]}]
            if {[dict get $c pg [dict get $e pg_pin]] eq "primary_power"} { set prim [expr {$prim + [dict get $e value]}] }
        }
        set nStates [llength [dict get $c states]]
        set all [expr {$all / $nStates}]
        set prim [expr {$prim / $nStates}]
        set left [lsort -unique [lmap e [dict get $l lib leakage] {
            if {[dict get $c pg [dict get $e pg_pin]] eq "primary_power"} continue
            dict get $e pg_pin
        }]]
        lappend L [format "| %s | %s | %s | %s | %s | %.1f%% | %s | %s |" [short [dict get $c name]] [dict get $c flavour] \
            [dict get $l corner] [pw $all] [pw $prim] [expr {100.0 * $prim / $all}] \
            [pw [expr {[lindex [dict get $l sta] 0] / $pu}]] [join $left ", "]]
    }
    lappend L ""

    # source domain off
    lappend L "## 4. Source domain off" ""
    lappend L "These states have no Liberty \`when\`. For the level shifter the input rail is at 0 V with A at 0 V and X"
    lappend L "held at 0 or at 1 by the latch; for the isolation cell the enable is active with the data input at 0,"
    lappend L "at 1 and at mid-rail (a driver whose domain has collapsed). Table 4 gives current (pA) per pg_pin and"
    lappend L "the total power ($unit). Two kinds of domain-off state come with their cells and are not measured"
    lappend L "here: VPWR off with KAPWR on (lpflow_clkinvkapwr_2) and the held Q of lpflow_inputisolatch_1. Run: $run."
    lappend L ""
    lappend L {*}[StateTable $measured $unit off]

    # temperature study
    lappend L "## 5. Temperature study" ""
    lappend L "Table 5 gives the \`when\` states at each study temperature on the extracted netlists, at each process"
    lappend L "and pair of rails of the written corners. Rows above $tmax °C are marked: they are extrapolated beyond"
    lappend L "the models' range. Run: $run."
    lappend L ""
    lappend L {*}[StateTable $measured $unit when 1]

    # not reached
    lappend L "## 6. States not reached" ""
    set failed {}
    foreach j $measured {
        foreach r [dict get $j rows] {
            if {[dict get $r status] ne "ok"} { lappend failed [list $j $r] }
        }
    }
    if {![llength $failed]} {
        lappend L "Every state was reached. Run: $run." ""
    } else {
        lappend L "Table 6 lists the states that did not stand, with the reason and the session that ran them; no"
        lappend L "value is given for them anywhere in this report. Run: $run."
        lappend L ""
        lappend L "| cell | flavour | process, VPWR, input rail before it went off | °C | state | reason |" "|---|---|---|---|---|---|"
        set lows {}
        foreach f $failed {
            lassign $f j r
            set c [dict get $j c]
            set src [dict get $c source_domain]
            lappend L [format "| %s | %s | %s, %g V, %s %g V | %g | %s | %s |" [short [dict get $c name]] [dict get $c flavour] \
                [dict get $j corner process] [dict get $j corner rails VPWR] $src [dict get $j corner rails $src] \
                [dict get $r temperature] [dict get $r name] [dict get $r reason]]
            if {[llength [dict get $r latch]] == 2} { lappend lows [tcl::mathfunc::min {*}[dict get $r latch]] }
        }
        lappend L ""
        if {[llength $lows]} {
            lappend L [format "In these held states the lower latch node ended between %.2f V and %.2f V. With the input rail" \
                [tcl::mathfunc::min {*}$lows] [tcl::mathfunc::max {*}$lows]]
            lappend L "off both pull-down networks of the latch are off, and only leakage sets that node. Without the"
            lappend L "\`.nodeset\` the \`.op\` at ss, 125 °C lands on the latch's symmetric point (tests/sim/leakage.test)." ""
        }
    }

    # second method
    variable secondMethod
    lappend L "## 7. Second method at [lindex $secondMethod 0]/[lindex $secondMethod 1] °C" ""
    lappend L "At 25 °C most per-rail currents are under the direct-run check's 10 pA floor, so that check cannot see"
    lappend L "a swapped rail or a factor of 2. At [lindex $secondMethod 1] °C on the [lindex $secondMethod 0] models each rail's source current"
    lappend L "is compared with the sum of the currents that ngspice's BSIM4 devices report at their terminals on"
    lappend L "that rail, from the same \`.op\`; the bound is [expr {100 * [pils::corner::limit second_method_share]}]%. A rail that the state takes to 0 V is left"
    lappend L "out. Table 7 gives every comparison. Run: $run."
    lappend L ""
    lappend L "| cell | flavour | state | rail | source pA | devices pA | error | result |" "|---|---|---|---|---|---|---|---|"
    set n 0
    foreach j $measured {
        set c [dict get $j c]
        foreach r [dict get $j rows] {
            dict for {port v} [dict get $r second] {
                set src [dict get $v source]
                set err [expr {$src == 0 ? 0.0 : abs([dict get $v devices] - $src) / abs($src)}]
                lappend L [format "| %s | %s | %s | %s | %s | %s | %.2g%% | %s |" [short [dict get $c name]] [dict get $c flavour] \
                    [dict get $r name] $port [pa $src] [pa [dict get $v devices]] [expr {100 * $err}] \
                    [expr {$err <= [pils::corner::limit second_method_share] ? "pass" : "MISS"}]]
                incr n
            }
        }
    }
    lappend L "" "$n comparisons, [llength $second] beyond the bound." ""

    # the check
    lappend L "## 8. Direct-run check" ""
    if {![llength $check]} {
        lappend L "The direct-run check did not run (\`pils leakage --check\` runs it)." ""
    } else {
        set share [pils::corner::limit leakage_check_share]
        set floor [expr {[pils::corner::limit leakage_check_floor] * [dict get $header units current] * 1e12}]
        lappend L "Each value of each written Liberty file, and each domain-off value of section 4 at a written corner, is"
        lappend L "run again in a separate session that reaches the state by the other route: a transient from the other"
        lappend L "input levels, whose end values become the \`.nodeset\` of the \`.op\`, where the value came from a plain"
        lappend L "\`.op\`; the \`.op\` of the state that sets the latch, where it came from a transient. A value misses beyond"
        lappend L "[expr {100 * $share}]% or [format %g $floor] pA, whichever is larger; cell_leakage_power misses beyond [expr {100 * $share}]% or"
        lappend L "that floor at every rail above 0 V at once. Table 8 gives every comparison (currents in pA,"
        lappend L "cell_leakage_power in $unit). Run: $run."
        lappend L ""
        lappend L "| cell | flavour | corner | state | pg_pin | written | check | difference | bound | result |" "|---|---|---|---|---|---|---|---|---|---|"
        set misses 0
        foreach r $check {
            set scale [expr {[dict get $r unit] eq "A" ? 1e12 : 1.0}]
            if {![dict get $r pass]} { incr misses }
            lappend L [format "| %s | %s | %s | %s | %s | %.4g | %.4g | %.3g | %.3g | %s |" [short [dict get $r cell]] \
                [dict get $r flavour] [dict get $r corner] [dict get $r state] [dict get $r pg_pin] \
                [expr {[dict get $r written] * $scale}] [expr {[dict get $r check] * $scale}] \
                [expr {[dict get $r diff] * $scale}] [expr {[dict get $r bound] * $scale}] [expr {[dict get $r pass] ? "pass" : "MISS"}]]
        }
        set w [worst $check]
        lappend L "" [format "%d comparisons, %d misses. The closest to its bound is %s %s at %s (%s), %s %s: %.3g of its bound." \
            [llength $check] $misses [short [dict get $w cell]] [dict get $w flavour] [dict get $w corner] [dict get $w state] \
            [dict get $w pg_pin] [expr {[dict get $w pass] ? "passing" : "missing"}] [dict get $w ratio]] ""
    }

    # runs
    lappend L "## 9. Runs" ""
    lappend L "Table 9 lists every ngspice session behind this report, by deck name (build/decks/NAME/deck.sp) and"
    lappend L "cache key (build/results/KEY.json). The run took [dict get $stats text]."
    lappend L ""
    lappend L "| deck | key | transients | peak RSS kB |" "|---|---|---|---|"
    foreach r [dict get $stats runs] {
        lappend L "| [dict get $r deck] | [dict get $r key] | [dict get $r transients] | [dict get $r peak_rss_kb] |"
    }
    return "[join $L \n]\n"
}

# A table of states of KIND per cell: currents per pg_pin and the total power. STUDY: every
# temperature of the c flavour with extrapolated ones marked; else every temperature of each session.
proc pils::leakage::StateTable {measured unit kind {study 0}} {
    set L {}
    set byCell {}
    foreach j $measured {
        if {$study && [dict get $j c flavour] ne "c"} continue
        dict lappend byCell [dict get $j c name] $j
    }
    set t 1
    set num [expr {$study ? 5 : 4}]
    dict for {cell js} $byCell {
        set pins [dict keys [dict get [lindex $js 0] c pg]]
        set cols [concat {flavour process VPWR "input rail" °C state} [lmap p $pins { string cat $p " pA" }] [list "total $unit" dominant]]
        lappend L "Table $num.$t: [short $cell]." "" "| [join $cols { | }] |" "|[string repeat ---| [llength $cols]]"
        foreach j $js {
            set c [dict get $j c]
            set rails [pils::cell::rails $c [dict get $j corner]]
            set src [dict get $c source_domain]
            foreach r [dict get $j rows] {
                if {[dict get $r kind] ne $kind} continue
                set T [dict get $r temperature]
                set cells [list [dict get $c flavour] [dict get $j corner process] [format %g [dict get $rails VPWR]] \
                    [format "%s %g V" $src [dict get $rails $src]] [format %g $T] [dict get $r name]]
                if {[dict get $r status] ne "ok"} {
                    lappend L "| [join $cells { | }] | not reached (section 6) |"
                    continue
                }
                foreach p $pins { lappend cells [pa [dict get $r current $p]] }
                set tot [pw [total [dict get $r power]]]
                if {[extrapolated $T]} { set tot "$tot (extrapolated beyond the models' range)" }
                lappend cells $tot [dominant [dict get $r power]]
                lappend L "| [join $cells { | }] |"
            }
        }
        lappend L ""
        incr t
    }
    return $L
}

# ---- command -------------------------------------------------------------------------------------

# main leakage ARGS COMMAND: pils leakage ?--check? ?-cells ...? ?-corners ...? ?-flavours ...? ?-jobs N?
proc pils::leakage::main {cmd arguments command} {
    set t0 [clock milliseconds]
    set check [expr {"--check" in $arguments}]
    set arguments [lsearch -all -inline -not -exact $arguments --check]
    set opts {
        {cells.arg    "" "cells (default: every cells/*.tcl)"}
        {corners.arg  "" "written corners (default: every corner of spec/corners.tcl)"}
        {flavours.arg "c plain" "netlist flavours"}
        {jobs.arg     "" "workers (default: cores)"}
    }
    array set o [cmdline::getoptions arguments $opts "pils $cmd ?--check?"]
    if {[llength $arguments]} { error "pils $cmd: words left over: $arguments" }
    if {$o(cells) eq ""} { set o(cells) [pils::models::described] }
    if {$o(corners) eq ""} { set o(corners) [pils::corner::names] }
    set before $pils::run::stats

    set measured [measure [sessions $o(cells) $o(corners) $o(flavours) loop] loop $o(jobs)]
    set second {}
    foreach j $measured { lappend second {*}[second_misses [dict get $j rows] [dict get $j run]] }

    # every written Liberty file of the cells, corners and flavours asked for
    set libs {}
    foreach cell $o(cells) {
        foreach cn $o(corners) {
            set corner [pils::corner::get $cn]
            foreach fl $o(flavours) {
                if {$fl ni [dict get $corner flavours]} continue
                set c [Cell $cell $fl]
                set path [pils::liberty::path $fl $cn $cell]
                set lib [liberty $path $cell]
                set sta [sta_leakage $path $c [list {}]]
                lappend libs [dict create c $c corner $cn path $path lib $lib sta $sta]
            }
        }
    }

    set rows {}
    if {$check} {
        set checked [measure [sessions $o(cells) $o(corners) $o(flavours) check] check $o(jobs)]
        foreach l $libs {
            set c [dict get $l c]
            set cn [dict get $l corner]
            set corner [pils::corner::get $cn]
            set T [dict get $corner temperature]
            set cj {}
            foreach j $checked {
                if {[dict get $j c name] eq [dict get $c name] && [dict get $j c flavour] eq [dict get $c flavour] &&
                    $cn in [dict get $j session corners]} { set cj $j }
            }
            set lj {}
            foreach j $measured {
                if {[dict get $j c name] eq [dict get $c name] && [dict get $j c flavour] eq [dict get $c flavour] &&
                    $cn in [dict get $j session corners]} { set lj $j }
            }
            lappend rows {*}[check_rows $c $corner [dict get $l lib] [rows_at $cj $T] [dict get $cj run] [rows_at $lj $T]]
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
    pils::run::write_file $path [report $measured $libs $rows $second $command [dict create text $text runs $runs]]
    puts "wrote [pils::run::relative $path] and [pils::run::relative [pils::run::build_dir leakage leakage.csv]]"

    foreach j $measured {
        foreach r [dict get $j rows] {
            if {[dict get $r status] ne "ok"} {
                puts "not reached: [short [dict get $j c name]] [dict get $j c flavour] [format %g [dict get $r temperature]] C [dict get $r name]: [dict get $r reason]"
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
    if {[llength $bad]} { error "pils $cmd: [llength $bad] misses:\n[join $bad \n]" }
}
