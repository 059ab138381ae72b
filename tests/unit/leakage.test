# ==================================================================================================
# leakage.test: leakage states, reader, figures, second method and check, without a simulator
# ==================================================================================================
source [file join [file dirname [info script]] .. common.tcl]

set TAP sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2
set ISO sky130_fd_sc_hd__lpflow_inputiso1p_1

proc results_case {name} { return [join [lrange [split [slurp [case $name]] \n] 1 end] \n] }

# A result for every state of PLAN, solved at gmin 1e-15, 1e-16 and 1e-17 S: each supply delivers
# CURRENT (A) into the cell and VGND takes it back; outputs at the level each state expects; every
# node at 0 V but those in NODES {K V}. A held state's latch nodes sit at 0 V (the one set low) and
# VPWR; its kick, sweep and settling transient pass.
proc fake_result {c states plan {current 1e-12} {nodes {}}} {
    set temps {}
    foreach p [dict get $plan states] {
        set s [lindex $states [dict get $p state]]
        set cur {}
        set n 0
        dict for {port v} [dict get $s rails] {
            if {$port eq "VGND"} continue
            if {$v > 0} { dict set cur $port [expr {-$current}]; incr n } else { dict set cur $port 0.0 }
        }
        dict set cur VGND [expr {$n * $current}]
        foreach pin [dict get $c inputs] { dict set cur $pin 0.0 }
        set level {}
        dict for {o lvl} [dict get $s expect] {
            dict set level $o [expr {$lvl ? [dict get $s rails [dict get $c pins $o related_power_pin]] : 0.0}]
        }
        set node {}
        for {set k 0} {$k < [llength [dict get $plan nodes]]} {incr k} { dict set node $k 0.0 }
        set m [dict create state [dict get $p state] nodeset {} set {} kick {} sweep {} settle {} run {}]
        if {[dict size [dict get $s held]]} {
            set vpwr [dict get $s rails VPWR]
            set low [expr {[dict get $s expect X] ? 1 : 0}]
            set latch [dict get $s held latch]
            dict set node [node_index $c [dict get $p instance] [lindex $latch [expr {1 - $low}]]] $vpwr
            dict set m set $low 0.0
            dict set m set [expr {1 - $low}] $vpwr
            if {[dict get $p tests]} {
                set lowIndex [node_index $c [dict get $p instance] [lindex $latch $low]]
                set highIndex [node_index $c [dict get $p instance] [lindex $latch [expr {1 - $low}]]]
                set vl [expr {[dict exists $nodes $lowIndex] ? [dict get $nodes $lowIndex] : 0.0}]
                set vh [expr {[dict exists $nodes $highIndex] ? [dict get $nodes $highIndex] : $vpwr}]
                dict set m kick [dict create node $low peak [expr {$vl + 0.1}] end [expr {$vl + 0.05}] other_max $vh other_min $vh]
                foreach k {0 1 2} a {0 0.05 0.1} {
                    dict set m sweep $k [dict create input $a current $cur level $level]
                }
                foreach k {0 1} t {1e-6 1e-5} {
                    dict set m settle $k [dict create time $t current $cur level $level latch [dict create 0 0.0 1 $vpwr]]
                }
                dict set m run [dict create points 500 end 1000]
            }
        }
        set node [dict merge $node $nodes]
        set stage {}
        foreach k [expr {[dict exists $p stage] ? [dict get $p stage] : {}}] { dict set stage $k 1e-12 }
        set device {}
        if {[dict get $p devices]} {
            for {set k 0} {$k < [llength [dict get $c netlist devices]]} {incr k} {
                foreach q $pils::leakage::deviceValues { dict set device ${k}_$q 0.0 }
            }
        }
        dict set m solves [lmap g {1e-15 1e-16 1e-17} {
            dict create gmin $g current $cur level $level node $node device $device stage $stage
        }]
        dict lappend temps [dict get $p temperature] $m
    }
    set out {}
    dict for {T sts} $temps { lappend out [dict create temperature $T states $sts] }
    return [dict create bench leakage temperatures $out transients [dict get $plan transients]]
}

# Set FIELD of every solve of state K (a flat index over temperatures) of result R to VALUE, or
# to the values of a list with one per solve.
proc set_solves {rv k field values} {
    upvar 1 $rv r
    set temps [dict get $r temperatures]
    set n 0
    set out {}
    foreach b $temps {
        set sts {}
        foreach m [dict get $b states] {
            if {$n == $k} {
                set solves {}
                foreach solve [dict get $m solves] v [expr {[llength $values] == 3 ? $values : [list $values $values $values]}] {
                    dict set solve {*}$field $v
                    lappend solves $solve
                }
                dict set m solves $solves
            }
            lappend sts $m
            incr n
        }
        dict set b states $sts
        lappend out $b
    }
    dict set r temperatures $out
}

# Set KEY of state K of result R (kick, set, sweep, settle) to VALUE.
proc set_state {rv k key value} {
    upvar 1 $rv r
    set out {}
    set n 0
    foreach b [dict get $r temperatures] {
        set sts {}
        foreach m [dict get $b states] {
            if {$n == $k} { dict set m {*}$key $value }
            lappend sts $m
            incr n
        }
        dict set b states $sts
        lappend out $b
    }
    dict set r temperatures $out
}

# The tap_2 loop at tt_025C_1v80, 25 C: {c corner states plan}.
proc tap_loop {} {
    set c [pils::cell::load $::TAP plain]
    set corner [pils::corner::get tt_025C_1v80]
    set states [pils::leakage::states $c $corner]
    lassign [pils::leakage::deck $c $corner {25} $states loop] text plan
    return [list $c $corner $states $plan]
}

# The index of NODE among the nodes that INST prints.
proc node_index {c inst node} { return [lsearch -exact [pils::leakage::Nodes $c $inst] "$inst.$node"] }

# ---- states --------------------------------------------------------------------------------------

test leakage-1.1 {the shifter: two when states and two held states with VPWRIN at 0 V and A at 0 V} -body {
    set c [pils::cell::load $TAP plain]
    set states [pils::leakage::states $c [pils::corner::get tt_025C_1v80_lv1v10]]
    lmap s $states { list [dict get $s name] [dict get $s kind] [dict get $s rails VPWRIN] [dict get $s inputs A] \
        [dict get $s expect X] [expr {[dict size [dict get $s held]] ? [dict get $s held inputs A] : "-"}] }
} -result {{!A when 1.10 0 0 -} {A when 1.10 1.1 1 -} {{VPWRIN off, X held at 0} off 0.0 0.0 0 0} {{VPWRIN off, X held at 1} off 0.0 0.0 1 1.1}}

test leakage-1.2 {the isolation cell: four when states, then SLEEP active with A at 0, at 1 and at mid-rail} -body {
    set c [pils::cell::load $ISO plain]
    set states [pils::leakage::states $c [pils::corner::get ss_125C_1v60_lv1v20]]
    lmap s [lrange $states 4 end] { list [dict get $s name] [dict get $s inputs SLEEP] [dict get $s inputs A] [dict get $s expect X] }
} -result {{{SLEEP=1, A at 0} 1.6 0.0 1} {{SLEEP=1, A at 1} 1.6 1.6 1} {{SLEEP=1, A at mid-rail} 1.6 0.8 1}}

test leakage-1.3 {the latch nodes of the description are found with the kit SPICE's trailing #} -body {
    pils::leakage::latch_nodes [pils::cell::load $TAP plain]
} -result {a_620_911# a_714_47#}

test leakage-1.4 {a latch node that the netlist lacks fails} -body {
    set c [pils::cell::load $TAP plain]
    dict set c latch {a_620_911 a_999_1}
    pils::leakage::latch_nodes $c
} -returnCodes error -match glob -result {*latch node a_999_1, which is no node*}

test leakage-1.5 {a cell whose source domain can be off and that describes no latch fails} -body {
    set c [pils::cell::load $TAP plain]
    dict set c latch {}
    pils::leakage::states $c [pils::corner::get tt_025C_1v80]
} -returnCodes error -match glob -result {*no latch is described*}

# ---- decks ---------------------------------------------------------------------------------------

test leakage-2.1 {the loop deck: plain .ops for when states, the held states on a second instance through a .nodeset} -body {
    set c [pils::cell::load $TAP plain]
    set corner [pils::corner::get ss_125C_1v60_lv1v20]
    set states [pils::leakage::states $c $corner]
    lassign [pils::leakage::deck $c $corner {25 125} $states loop] text plan
    list [regexp {\.option gmin=1e-15} $text] [regexp {\.nodeset v\(xheld\.a_1032_911#\)=\{ns_0\}} $text] \
         [regexp {alter @vvpwrin_h\[pwl\] = \[ 0 1\.2 1e-11 1\.2 1\.1e-10 0 \]} $text] \
         [lsort -unique [lmap p [dict get $plan states] { dict get $p instance }]] [dict get $plan transients] \
         [lmap p [dict get $plan states] { dict get $p second }] [regexp -nocase {\n\s*alterparam ns_\d+ = \$s_\d+\n} $text]
} -result {1 1 1 {xdut xheld} 16 {0 0 0 0 1 1 1 1} 1}

test leakage-2.3 {every state is solved at gmin 1e-15, 1e-16 and 1e-17 S; the deck's own gmin is the first} -body {
    set c [pils::cell::load $TAP plain]
    set corner [pils::corner::get tt_025C_1v80]
    set states [pils::leakage::states $c $corner]
    set out {}
    foreach mode {loop check} {
        lassign [pils::leakage::deck $c $corner {25} $states $mode] text plan
        lappend out [regexp -all {\nop\n} $text] [regexp -all {\noption gmin=1e-16\nop\necho "solve = 1e-16"} $text] \
            [regexp -all {\noption gmin=1e-17\nop\necho "solve = 1e-17"} $text] [regexp -all {echo "solve = \$state_gmin"} $text]
    }
    list $out [regexp {\.option gmin=([0-9.e-]+)} $text -> g] $g $pils::leakage::gmins
} -result {{12 4 4 4 14 4 4 4} 1 1e-15 {1e-15 1e-16 1e-17}}

test leakage-2.4 {a held state of the loop: a current source on each latch node, the kick into the one set low, the A sweep and the settling transient} -body {
    lassign [tap_loop] c corner states plan
    lassign [pils::leakage::deck $c $corner {25} $states loop] text plan
    list [regexp {\nik_0 0 xheld\.a_620_911# pwl\(0 0 1 0\)\nik_1 0 xheld\.a_714_47# pwl\(0 0 1 0\)} $text] \
         [regexp {meas tran set_0 find v\(xheld\.a_620_911#\) at=1e-11} $text] \
         [regexp {alter @ik_0\[pwl\] = \[ 0 0 1e-06 0 1\.001e-06 5e-11 1\.1001e-05 5e-11 1\.1002e-05 0 \]\n  tran 0\.00025 0\.005} $text] \
         [regexp {\ndc va_h 0 1\.8 0\.05\n} $text] [regexp {\ntran 20 1000 0 20\n} $text] \
         [llength [regexp -all -inline {echo "settle_time_\d+ = [^"]+"} $text]] \
         [lmap p [dict get $plan states] { dict get $p tests }] [dict get [lindex [dict get $plan states] 2] stage]
} -result {1 1 1 1 1 20 {0 0 1 1} {10 15}}

test leakage-2.2 {the check deck: every state on one instance through a .nodeset, by the other route} -body {
    set c [pils::cell::load $TAP plain]
    set corner [pils::corner::get ss_125C_1v60_lv1v20]
    lassign [pils::leakage::deck $c $corner {125} [pils::leakage::states $c $corner] check] text plan
    list [regexp {xheld} $text] [dict get $plan transients] [lmap p [dict get $plan states] { string range [dict get $p route] 0 14 }]
} -result {0 2 {{a transient fro} {a transient fro} {the .op of the } {the .op of the }}}

# ---- reader --------------------------------------------------------------------------------------

test leakage-3.1 {a complete result reads into temperatures and states} -body {
    set r [pils::leakage::read leakage [results_case leakage_results_ok.txt] "deck leakage/test" {}]
    set b [lindex [dict get $r temperatures] 1]
    set m [lindex [dict get $b states] 0]
    set first [lindex [dict get $m solves] 0]
    list [llength [dict get $r temperatures]] [dict get $b temperature] [lmap v [dict get $m solves] { dict get $v gmin }] \
         [dict get $first current VPWR] [dict get $first device 0_id] [dict get $first stage 3] [dict get $m nodeset 0] \
         [dict get $m set 1] [dict get $m kick peak] [dict get $m sweep 1 input] [dict get $m sweep 1 current VPWR] \
         [dict get $m settle 1 time] [dict get $m settle 1 latch 0]
} -result {2 125.0 {1e-15 1e-16 1e-17} -4e-11 1e-11 2e-11 0.01 1.8 0.45 0.05 -1e-9 1e-5 0.3}

test leakage-3.8 {a current printed before any solve, or a solve's level missing, fails} -body {
    set text [results_case leakage_results_ok.txt]
    list [catch {pils::leakage::read leakage [string map {"state = 0\nsolve = 1e-15\n" "state = 0\n"} $text] "deck leakage/test" {}} e1] \
         [string match {*current_VGND = 1.5e-12' is out of place*} $e1] \
         [catch {pils::leakage::read leakage [string map {"solve = 1e-17\ncurrent_VGND = 2e-12\ncurrent_VPWR = -2e-12\ncurrent_A = 0\nlevel_X = 1.8\n" "solve = 1e-17\ncurrent_VGND = 2e-12\ncurrent_VPWR = -2e-12\ncurrent_A = 0\n"} $text] "deck leakage/test" {}} e2] \
         [string match {*state 1 printed no level at gmin 1e-17 S*} $e2]
} -result {1 1 1 1}

test leakage-3.9 {a garbled sweep or settle line, and a sweep point printed twice, fail} -body {
    set text [results_case leakage_results_ok.txt]
    list [catch {pils::leakage::read leakage [string map {"sweep_input_1 = 0.05" "sweep_input_x = 0.05"} $text] "deck leakage/test" {}} e1] \
         [string match {*sweep_input_x = 0.05' is not a line*} $e1] \
         [catch {pils::leakage::read leakage [string map {"settle_time_1 = 1e-05" "settle_time_0 = 1e-05"} $text] "deck leakage/test" {}} e2] \
         [string match {*settle_time_0 = 1e-05' is out of place*} $e2] \
         [catch {pils::leakage::read leakage [string map {"kick_peak = 0.45" "kick_peak = nan"} $text] "deck leakage/test" {}}]
} -result {1 1 1 1 1}

test leakage-3.2 {a NaN fails} -body {
    pils::leakage::read leakage [results_case leakage_results_nan.txt] "deck leakage/test" {}
} -returnCodes error -match glob -result {*current_VPWR = nan*finite number*}

test leakage-3.3 {a garbled line fails} -body {
    pils::leakage::read leakage [results_case leakage_results_garbled.txt] "deck leakage/test" {}
} -returnCodes error -match glob -result {*level X is 1.8*}

test leakage-3.4 {a result without pils_done fails} -body {
    pils::leakage::read leakage [results_case leakage_results_no_done.txt] "deck leakage/test" {}
} -returnCodes error -match glob -result {*without pils_done*}

test leakage-3.5 {a state out of order fails} -body {
    pils::leakage::read leakage [results_case leakage_results_state_order.txt] "deck leakage/test" {}
} -returnCodes error -match glob -result {*state = 2*where state 1 belongs*}

test leakage-3.6 {a state that printed no current fails} -body {
    pils::leakage::read leakage [results_case leakage_results_no_current.txt] "deck leakage/test" {}
} -returnCodes error -match glob -result {*state 1 printed no current*}

test leakage-3.7 {an empty result fails} -body {
    pils::leakage::read leakage "" "deck leakage/test" {}
} -returnCodes error -match glob -result {*nothing was printed*}

# ---- figures -------------------------------------------------------------------------------------

test leakage-4.1 {power is the delivered current times the rail's voltage in leakage_power_unit; a charged rail keeps its sign} -body {
    set c [pils::cell::load $ISO plain]
    set corner [pils::corner::get tt_025C_1v80]
    set states [lrange [pils::leakage::states $c $corner] 0 0]
    lassign [pils::leakage::deck $c $corner {25} $states loop] text plan
    set r [fake_result $c $states $plan]
    # VPWR delivers 0.591065 pA at 1.8 V: 1.063917 pW, 0.001063917 nW (leakage_power_unit 1nW);
    # VPB is charged: it takes 0.2 pA, -0.36 pW
    set_solves r 0 {current VPWR} -5.91065e-13
    set_solves r 0 {current VPB} 2e-13
    set_solves r 0 {current VGND} [expr {5.91065e-13 - 2e-13}]
    set row [lindex [pils::leakage::figures $c $corner $states $plan $r "deck t (key 0)"] 0]
    list [format %.7g [dict get $row power VPWR]] [format %.4g [dict get $row power VPB]] [format %.4g [dict get $row current VPB]] \
         [dict get $corner header units leakage_power_text]
} -result {0.001063917 -0.00036 -2e-13 1nW}

test leakage-4.2 {a held state whose latch node set high is just under settle_share x VPWR above the one set low fails, just over stands, for either side} -body {
    lassign [tap_loop] c corner states plan
    set out {}
    # 0.1 x 1.8 V = 0.18 V; state 2 holds X at 0 (a_620_911# set low), state 3 at 1 (a_714_47# set low)
    foreach k {2 3} lowNode {a_620_911# a_714_47#} highNode {a_714_47# a_620_911#} {
        foreach apart {0.181 0.179} {
            set r [fake_result $c $states $plan 1e-12 [list [node_index $c xheld $lowNode] 0.5 [node_index $c xheld $highNode] [expr {0.5 + $apart}]]]
            set row [lindex [pils::leakage::figures $c $corner $states $plan $r "deck t (key 0)"] $k]
            lappend out [dict get $row status] [dict size [dict get $row current]]
        }
    }
    lappend out [string match {*latch node a_620_911#, set high, is 0.679 V and a_714_47#, set low, is 0.5 V: 0.179 V apart, under 0.1 x 1.8 V*(deck t (key 0))} [dict get $row reason]]
} -result {ok 4 failed 0 ok 4 failed 0 1}

test leakage-4.3 {a held state whose latch sits on the other side from the one it was set to fails, though far apart} -body {
    lassign [tap_loop] c corner states plan
    set r [fake_result $c $states $plan 1e-12 [list [node_index $c xheld a_620_911#] 1.8 [node_index $c xheld a_714_47#] 0.0]]
    set held [lindex [pils::leakage::figures $c $corner $states $plan $r "deck leakage/t (key 0123)"] 2]
    list [dict get $held status] [dict get $held current] [dict get $held power] [string match {*-1.8 V apart*(deck leakage/t (key 0123))} [dict get $held reason]]
} -result {failed {} {} 1}

test leakage-4.4 {a state whose sources do not sum to zero did not converge: it fails and gives no value} -body {
    set c [pils::cell::load $ISO plain]
    set corner [pils::corner::get tt_025C_1v80]
    set states [lrange [pils::leakage::states $c $corner] 0 0]
    lassign [pils::leakage::deck $c $corner {25} $states loop] text plan
    set r [fake_result $c $states $plan]
    set_solves r 0 {current VGND} {2e-12 2e-12 -7.9e-12}
    set row [lindex [pils::leakage::figures $c $corner $states $plan $r "deck t (key 0)"] 0]
    list [dict get $row status] [dict get $row current] [string match {*at gmin 1e-17 S the sources' currents sum to 9.9 pA*did not converge*} [dict get $row reason]]
} -result {failed {} 1}

test leakage-4.5 {an output away from the level its state gives fails the state} -body {
    set c [pils::cell::load $ISO plain]
    set corner [pils::corner::get tt_025C_1v80]
    set states [lrange [pils::leakage::states $c $corner] 0 0]
    lassign [pils::leakage::deck $c $corner {25} $states loop] text plan
    set r [fake_result $c $states $plan]
    set_solves r 0 {level X} {0 0.9 0}
    set row [lindex [pils::leakage::figures $c $corner $states $plan $r "deck t (key 0)"] 0]
    list [dict get $row status] [dict get $row reason]
} -result {failed {at gmin 1e-16 S X is 0.9 V, not 0 (deck t (key 0))}}

test leakage-4.7 {a held state whose X ends mid-rail fails, though its latch stands} -body {
    lassign [tap_loop] c corner states plan
    set r [fake_result $c $states $plan]
    set_solves r 2 {level X} 0.9
    set row [lindex [pils::leakage::figures $c $corner $states $plan $r "deck t (key 0)"] 2]
    list [dict get $row status] [dict get $row current] [string match {at gmin 1e-15 S X is 0.9 V, not 0*} [dict get $row reason]]
} -result {failed {} 1}

test leakage-4.8 {the time-domain test: the low node must be lower at the end than at its peak (just past and just inside), and the kick must move it} -body {
    set out {}
    foreach end {0.1 0.0999999} {
        lappend out [pils::leakage::kick_test [dict create peak 0.1 end $end other_max 1.8 other_min 1.8] 0.05 1.8 1.8]
    }
    lappend out [pils::leakage::kick_test [dict create peak 0.05 end 0.05 other_max 1.8 other_min 1.8] 0.05 1.8 1.8]
    list [string match {*did not come back after the kick: 0.05 V at the .op, 0.1 V at its peak, 0.1 V at the end} [lindex $out 0]] \
         [lindex $out 1] [string match {the kick did not move the low latch node from 0.05 V} [lindex $out 2]]
} -result {1 {} 1}

test leakage-4.9 {the time-domain test: the high node may move settle_share x VPWR, not more, up or down} -body {
    # 0.1 x 1.8 V = 0.18 V
    lmap k {{1.8 1.621} {1.8 1.619} {1.981 1.8} {1.979 1.8}} {
        lassign $k hi lo
        expr {[pils::leakage::kick_test [dict create peak 0.1 end 0.05 other_max $hi other_min $lo] 0.05 1.8 1.8] eq ""}
    }
} -result {1 0 0 1}

test leakage-4.10 {a time-domain test with a value missing, or that kicked the node set high, fails the state} -body {
    lassign [tap_loop] c corner states plan
    set r [fake_result $c $states $plan]
    set_state r 2 {kick node} 1
    set_state r 3 kick {node 1 peak 0.1 end 0.05 other_max 1.8}
    set rows [pils::leakage::figures $c $corner $states $plan $r "deck t (key 0)"]
    list [dict get [lindex $rows 2] status] [string match {the time-domain test kicked latch node 1, not the one set low (0)*} [dict get [lindex $rows 2] reason]] \
         [dict get [lindex $rows 3] status] [string match {*printed no other_min*} [dict get [lindex $rows 3] reason]]
} -result {failed 1 failed 1}

test leakage-4.11 {a held state that stands gives the stage current and the low node at every gmin, from the tests of the loop} -body {
    lassign [tap_loop] c corner states plan
    set r [fake_result $c $states $plan 1e-12 [list [node_index $c xheld a_620_911#] 0.3688]]
    set row [lindex [pils::leakage::figures $c $corner $states $plan $r "deck t (key 0)"] 2]
    list [dict get $row status] [dict get $row low] [dict get $row lows] [format %.3g [dict get $row stage]] \
         [dict get $row sweep flip] [dict get $row settle settled] [dict get [lindex [pils::leakage::figures $c $corner $states $plan $r t] 3] stage]
} -result {ok 0 {0.3688 0.3688 0.3688} 1e-12 {} 1e-6 {}}

test leakage-4.6 {a result with a state missing fails} -body {
    set c [pils::cell::load $ISO plain]
    set corner [pils::corner::get tt_025C_1v80]
    set states [pils::leakage::states $c $corner]
    lassign [pils::leakage::deck $c $corner {25} $states loop] text plan
    set r [fake_result $c $states $plan]
    set b [lindex [dict get $r temperatures] 0]
    dict set b states [lrange [dict get $b states] 0 end-1]
    dict set r temperatures [list $b]
    pils::leakage::figures $c $corner $states $plan $r "deck t (key 0)"
} -returnCodes error -match glob -result {*printed 6 states; its deck runs 7*}

# ---- gmin ----------------------------------------------------------------------------------------

set GMINS {1e-15 1e-16 1e-17}

# The largest relative distance of the three currents from their least-squares line.
proc line_miss {currents} {
    set gs {1.0 0.1 0.01}
    set gm [expr {1.11 / 3}]
    set im [expr {[tcl::mathop::+ {*}$currents] / 3.0}]
    set sxx 0.0
    set sxy 0.0
    foreach g $gs i $currents { set sxx [expr {$sxx + ($g - $gm) ** 2}]; set sxy [expr {$sxy + ($g - $gm) * ($i - $im)}] }
    set b [expr {$sxy / $sxx}]
    set a [expr {$im - $b * $gm}]
    return [tcl::mathfunc::max {*}[lmap g $gs i $currents { expr {abs($i - ($a + $b * $g)) / abs($i)} }]]
}

test leakage-8.1 {three currents on a line are taken to gmin = 0, with the gmin share of the first} -body {
    # 1 pA plus 1000 x gmin: 2, 1.1 and 1.01 pA
    set p [pils::leakage::pick $GMINS {2e-12 1.1e-12 1.01e-12}]
    list [dict get $p method] [format %.6g [dict get $p value]] [format %.4g [dict get $p share]]
} -result {extrapolated 1e-12 0.5}

test leakage-8.2 {a middle current just inside 5% of the line is extrapolated, just past it is not, above and below the line} -body {
    set out {}
    foreach sign {1 -1} {
        # bisect the middle point's offset to where the line misses by exactly 5%
        set lo 0.0
        set hi 0.5
        for {set k 0} {$k < 60} {incr k} {
            set mid [expr {($lo + $hi) / 2}]
            if {[line_miss [list 2e-12 [expr {1.1e-12 * (1 + $sign * $mid)}] 1.01e-12]] > 0.05} { set hi $mid } else { set lo $mid }
        }
        foreach f {0.999 1.001} {
            lappend out [expr {[dict get [pils::leakage::pick $GMINS [list 2e-12 [expr {1.1e-12 * (1 + $sign * $lo * $f)}] 1.01e-12]] method] eq "extrapolated"}]
        }
    }
    set out
} -result {1 0 1 0}

test leakage-8.3 {off the line, the last two solves just inside 5% of the last converge, just past do not, in both orders} -body {
    lmap i2 {1.049e-12 1.051e-12 0.951e-12 0.949e-12} {
        set p [pils::leakage::pick $GMINS [list 1e-11 $i2 1e-12]]
        list [dict get $p method] [dict get $p value]
    }
} -result {{converged 1e-12} {limited {}} {converged 1e-12} {limited {}}}

test leakage-8.4 {a garbled, short or unordered gmin series fails} -body {
    list [catch {pils::leakage::pick $GMINS {1e-12 NaN 1e-12}} e1] [string match {*'NaN' is not a finite number*} $e1] \
         [catch {pils::leakage::pick $GMINS {1e-12 1e-12}} e2] [string match {*three solves, not 2*} $e2] \
         [catch {pils::leakage::pick {1e-17 1e-16 1e-15} {1e-12 1e-12 1e-12}} e3] [string match {*does not fall*} $e3]
} -result {1 1 1 1 1 1}

test leakage-8.5 {one gmin-limited rail makes the state gmin-limited; a rail at 0 V keeps its last solve and does not count} -body {
    set g [pils::leakage::gmin_figures $GMINS [dict create VPWR {2e-12 1.1e-12 1.01e-12} VPB {1e-11 2e-12 1e-12} VPWRIN {1e-20 3e-21 -2e-22}] {VPWR VPB}]
    list [dict get $g status] [dict get $g limited] [dict keys [dict get $g current]] [dict get $g method VPWRIN] [dict get $g current VPWRIN]
} -result {limited VPB {VPWR VPWRIN} off -2e-22}

test leakage-8.6 {a held state neither on a line nor converged gives no value and names the state and its rails} -body {
    lassign [tap_loop] c corner states plan
    set r [fake_result $c $states $plan]
    # the review's ss/-40 C state: VPWR 1.36 nA, 25.6 nA, 79.8 nA
    set_solves r 2 {current VPWR} {-1.353e-9 -2.556e-8 -7.982e-8}
    set_solves r 2 {current VGND} {1.354e-9 2.556e-8 7.982e-8}
    set row [lindex [pils::leakage::figures $c $corner $states $plan $r "deck leakage/t (key 0123)"] 2]
    list [dict get $row status] [dict get $row current] [dict get $row power] [dict get $row reason] \
         [lmap i [dict get $row series VPWR] { format %.4g $i }] [dict get $row method VPWR]
} -result {limited {} {} {gmin-limited on VGND, VPWR (deck leakage/t (key 0123))} {1.353e-09 2.556e-08 7.982e-08} limited}

test leakage-8.8 {a state solved at other gmin than the series, or at two only, fails} -body {
    lassign [tap_loop] c corner states plan
    set r [fake_result $c $states $plan]
    set_solves r 0 gmin {1e-15 1e-16 1e-18}
    set e1 [catch {pils::leakage::figures $c $corner $states $plan $r "deck t (key 0)"} m1]
    set r [fake_result $c $states $plan]
    set_state r 1 solves [lrange [dict get [lindex [dict get [lindex [dict get $r temperatures] 0] states] 1] solves] 0 1]
    set e2 [catch {pils::leakage::figures $c $corner $states $plan $r "deck t (key 0)"} m2]
    list $e1 [string match {*state 0 at 25 C was solved at gmin 1e-15 1e-16 1e-18 S, not 1e-15 1e-16 1e-17 S*} $m1] \
         $e2 [string match {*state 1 at 25 C was solved at gmin 1e-15 1e-16 S*} $m2]
} -result {1 1 1 1}

test leakage-8.9 {currents at the solves' resolution (steps of 2^-56 A) lie on a line within 1e-16 A; just past that they do not} -body {
    # VPWRIN of tap_2 at ss, -40 C, A at 0: 1.6 fA of gmin current and a rest near 0
    set a [pils::leakage::pick $GMINS {1.6098e-15 1.8041e-16 2.7756e-17}]
    # pure gmin current, 1.6 V x gmin, with the middle solve moved up: the line then misses it by
    # 0.545 of the move, 0.981e-16 A at 1.80e-16 A and 1.019e-16 A at 1.87e-16 A
    set b [pils::leakage::pick $GMINS [list 1.6e-15 [expr {1.6e-16 + 1.80e-16}] 1.6e-17]]
    set c [pils::leakage::pick $GMINS [list 1.6e-15 [expr {1.6e-16 + 1.87e-16}] 1.6e-17]]
    list [dict get $a method] [format %.2g [dict get $a value]] [dict get $b method] [dict get $c method]
} -result {extrapolated 1.6e-17 extrapolated limited}

test leakage-8.7 {the check of a written state that the check finds gmin-limited is a miss, not an error} -body {
    set c [pils::cell::load $ISO plain]
    set corner [pils::corner::get tt_025C_1v80]
    set states [lrange [pils::leakage::states $c $corner] 0 3]
    lassign [pils::leakage::deck $c $corner {25} $states check] text plan
    set r [fake_result $c $states $plan 1e-12]
    set_solves r 1 {current VPWR} {-1e-11 -2e-12 -1e-12}
    set rows [pils::leakage::figures $c $corner $states $plan $r "deck t (key 0)"]
    set lib [dict create header [dict merge [dict get $corner header] {voltage_map {VPWR 1.8 VPB 1.8}}] cell_leakage_power 0.0036 \
        leakage [list {when !A&!SLEEP pg_pin VPWR value 0.0018} {when !A&SLEEP pg_pin VPWR value 0.0018} \
                      {when A&!SLEEP pg_pin VPWR value 0.0018} {when A&SLEEP pg_pin VPB value 0.0018}]]
    lmap r [pils::leakage::check_rows $c $corner $lib $rows "deck t (key 0)"] {
        list [dict get $r state] [dict get $r pass] [expr {[dict exists $r note] && [string match "the check gives no value*" [dict get $r note]]}]
    }
} -result {{!A&!SLEEP 1 0} {!A&SLEEP 0 1} {A&!SLEEP 1 0} {A&SLEEP 1 0} {(all) 0 1}}

# ---- the held state's sweep and settling ---------------------------------------------------------

set RAILS {VGND 0 VPB 1.8 VPWRIN 0 VPWR 1.8}

# A sweep point: input A, VPWR delivering I (A), X at X.
proc point {a i x} { return [dict create input $a current [dict create VGND [expr {-$i}] VPB 0 VPWRIN 0 VPWR [expr {-$i}]] level [dict create X $x]] }

test leakage-9.1 {the sweep's peak per rail is the largest current wherever it lies, in either order} -body {
    set c [pils::cell::load $TAP plain]
    set a [dict create 0 [point 0 1e-9 0] 1 [point 0.05 2e-6 0] 2 [point 0.1 1e-6 0]]
    set b [dict create 0 [point 0 1e-9 0] 1 [point 0.05 1e-6 0] 2 [point 0.1 2e-6 0]]
    lmap sw [list $a $b] {
        set f [pils::leakage::sweep_figures $sw $c $RAILS {X 0}]
        list [dict get $f peaks VPWR] [dict get $f peaks VGND level] [dict get $f flip] [dict get $f held0]
    }
} -result {{{current 2e-6 level 0.05} 0.05 {} 1} {{current 2e-6 level 0.1} 0.1 {} 1}}

test leakage-9.2 {X leaves its held value at the first point beyond settle_share of its rail; a sweep that does not start held is marked} -body {
    set c [pils::cell::load $TAP plain]
    # 0.1 x 1.8 V: 0.179 V still holds 0, 0.181 V does not
    set f1 [pils::leakage::sweep_figures [dict create 0 [point 0 1e-9 0] 1 [point 0.05 1e-9 0.179] 2 [point 0.1 1e-9 0.181] 3 [point 0.15 1e-9 1.8]] $c $RAILS {X 0}]
    set f2 [pils::leakage::sweep_figures [dict create 0 [point 0 1e-9 1.8] 1 [point 0.05 1e-9 1.8]] $c $RAILS {X 0}]
    set f3 [pils::leakage::sweep_figures [dict create 0 [point 0 1e-9 1.621] 1 [point 0.05 1e-9 1.619]] $c $RAILS {X 1}]
    list [dict get $f1 flip] [dict get $f2 flip] [dict get $f2 held0] [dict get $f3 flip]
} -result {0.1 0 0 0.05}

test leakage-9.3 {a sweep point without its level, or with a gap in the points, fails} -body {
    set c [pils::cell::load $TAP plain]
    set bad [dict create 0 [point 0 1e-9 0] 1 [dict create input 0.05 current [dict get [point 0 1e-9 0] current] level {}]]
    list [catch {pils::leakage::sweep_figures $bad $c $RAILS {X 0}} e1] [string match {*point 1 of the input sweep printed no level of X*} $e1] \
         [catch {pils::leakage::sweep_figures [dict create 0 [point 0 1e-9 0] 2 [point 0.1 1e-9 0]] $c $RAILS {X 0}} e2] \
         [string match {*points are not 0 to 1*} $e2] [catch {pils::leakage::sweep_figures {} $c $RAILS {X 0}}]
} -result {1 1 1 1 1}

# A settling point at T: VPWR delivering I (A), X at 0, the latch nodes at 0.3 and 1.8 V.
proc settling {t i} { return [dict create time $t current [dict create VPWR [expr {-$i}]] level {X 0} latch {0 0.3 1 1.8}] }

test leakage-9.4 {the state has settled from the first read after which every read is within 5% of the .op (1.049 nA is just inside 5% of 1 nA, just past 5% of 0.999 nA)} -body {
    set st [dict create 0 [settling 1e-6 1e-12] 1 [settling 1e-5 1.2e-9] 2 [settling 1e-4 1.049e-9] 3 [settling 1e-3 1.0e-9]]
    set run {points 812 end 1e-3}
    set a [pils::leakage::settle_figures $st $run {VPWR 1e-9} {a b}]
    set b [pils::leakage::settle_figures $st $run {VPWR 0.999e-9} {a b}]
    set c [pils::leakage::settle_figures [dict create 0 [settling 1e-6 1e-12] 1 [settling 1e-5 1.2e-9]] {points 4000 end 2e-5} {VPWR 1e-9} {a b}]
    list [dict get $a settled] [dict get $b settled] [dict get $c settled] [pils::leakage::settled_text $c] [dict get $a latch] \
         [dict get [pils::leakage::settle_figures [dict create 0 [settling 1e-6 1e-12]] $run {VPWR 1.0000999e-12} {a b}] settled]
} -result {1e-4 1e-3 {} {not by 20 µs (4000 points)} {0 {0.3 0.3 0.3 0.3} 1 {1.8 1.8 1.8 1.8}} 1e-6}

test leakage-9.5 {a settling point without its time or a latch node, or a run without its points, fails} -body {
    set run {points 10 end 1e-6}
    list [catch {pils::leakage::settle_figures [dict create 0 [dict remove [settling 1e-6 1e-12] time]] $run {} {a b}} e1] [string match {*printed no time*} $e1] \
         [catch {pils::leakage::settle_figures [dict create 0 [dict create time 1e-6 current {VPWR 0} latch {0 0.3}]] $run {} {a b}} e2] [string match {*no latch node 1*} $e2] \
         [catch {pils::leakage::settle_figures [dict create 0 [settling 1e-6 1e-12]] {end 1e-6} {} {a b}} e3] [string match {*printed no points*} $e3]
} -result {1 1 1 1 1 1}

# ---- second method -------------------------------------------------------------------------------

test leakage-5.1 {terminal currents: an nfet and a pfet in both working directions, a junction, GIDL (hand cases)} -body {
    set zero {vds 0 id 0 ibd 0 ibs 0 isub 0 igidl 0 igisl 0 igs 0 igd 0 igb 0 igcs 0 igcd 0}
    set n {name X1 model sky130_fd_pr__nfet_01v8}
    set p {name X2 model sky130_fd_pr__pfet_01v8_hvt}
    # nfet, vds 1.8 V: 1 pA in at d, out at s; reversed: in at s. pfet, n-type vds 1.8 V (its source
    # high): in at s. pfet with its drain high: the channel's 1 pA in at d; its reverse junction takes
    # 2 fA from the n-well to d and GIDL 3 pA from the n-well to d, so d gives out 2.002 pA net
    set out {}
    foreach {dev v} [list $n {vds 1.8 id 1e-12} $n {vds -1.8 id 1e-12} $p {vds 1.8 id 1e-12} \
                          $p {vds -1.8 id 1e-12 ibd -2e-15 igidl 3e-12}] {
        lappend out [dict map {t i} [pils::leakage::terminal_currents $dev [dict merge $zero $v]] { format %.4g $i }]
    }
    set out
} -result {{d 1e-12 g 0 s -1e-12 b 0} {d -1e-12 g 0 s 1e-12 b 0} {d -1e-12 g 0 s 1e-12 b 0} {d -2.002e-12 g 0 s -1e-12 b 3.002e-12}}

test leakage-5.2 {a rail just past the second method's 5% misses, one just under does not, in either order} -body {
    set row [dict create name !A temperature 125 second [dict create \
        VPWR [dict create source 1e-10 devices 1.0501e-10] VPB [dict create source 2e-11 devices 1.9e-11]]]
    set a [pils::leakage::second_misses [list $row] "deck t"]
    dict set row second [dict create VPWR [dict create source 1e-10 devices 0.9499e-10] VPB [dict create source 2e-11 devices 2.11e-11]]
    set b [pils::leakage::second_misses [list $row] "deck t"]
    list [lmap m $a { lindex $m 1 }] [lmap m $b { list [lindex $m 1] [format %.4f [lindex $m 4]] }]
} -result {VPWR {{VPWR 0.0501} {VPB 0.0550}}}

# ---- the direct-run check ------------------------------------------------------------------------

test leakage-6.1 {just past 5% fails, just under passes (above the floor)} -body {
    list [dict get [pils::leakage::compare 1e-9 1.0501e-9 0.05 1e-11] pass] \
         [dict get [pils::leakage::compare 1e-9 1.0499e-9 0.05 1e-11] pass] \
         [dict get [pils::leakage::compare 1e-9 0.9499e-9 0.05 1e-11] pass]
} -result {0 1 0}

test leakage-6.2 {just past 10 pA fails, just under passes (below the share)} -body {
    list [dict get [pils::leakage::compare 2e-12 12.01e-12 0.05 1e-11] pass] \
         [dict get [pils::leakage::compare 2e-12 11.99e-12 0.05 1e-11] pass] \
         [dict get [pils::leakage::compare 2e-12 -8.01e-12 0.05 1e-11] pass]
} -result {0 1 0}

test leakage-6.3 {the floor is spec/limits.tcl's leakage_check_floor in the header's current_unit: 10 pA} -body {
    format %.3g [expr {[pils::corner::limit leakage_check_floor] * [dict get [pils::corner::get tt_025C_1v80] header units current]}]
} -result 1e-11

test leakage-6.4 {the worst of unequal misses is found in both orders} -body {
    set a [dict merge {state a} [pils::leakage::compare 1e-9 1.2e-9 0.05 1e-11]]
    set b [dict merge {state b} [pils::leakage::compare 1e-9 1.1e-9 0.05 1e-11]]
    list [dict get [pils::leakage::worst [list $a $b]] state] [dict get [pils::leakage::worst [list $b $a]] state]
} -result {a a}

test leakage-6.5 {a missing or NaN value fails the comparison} -body {
    list [catch {pils::leakage::compare 1e-9 NaN 0.05 1e-11} e1] [catch {pils::leakage::compare {} 1e-9 0.05 1e-11} e2] \
         [catch {pils::leakage::worst {}}]
} -result {1 1 1}

test leakage-6.6 {a Liberty file whose leakage value is garbled fails} -body {
    set path [file join [tcltest::temporaryDirectory] garbled.lib]
    set text [slurp [file join $::pils::root liberty c tt_025C_1v80 $ISO.lib]]
    regexp {value : ([0-9.e+-]+);} $text -> v
    spit $path [string map [list "value : $v;" "value : ${v}x;"] $text]
    list [catch {pils::leakage::liberty $path $ISO} e] [string match "*leakage_power value '${v}x'*" $e]
} -cleanup {
    file delete $path
} -result {1 1}

test leakage-6.7 {a missing Liberty file fails} -body {
    pils::leakage::liberty [file join [tcltest::temporaryDirectory] none.lib] $ISO
} -returnCodes error -match glob -result {*no Liberty file*}

test leakage-6.8 {a Liberty when that is no state of the cell fails the check} -body {
    set c [pils::cell::load $ISO plain]
    set corner [pils::corner::get tt_025C_1v80]
    set states [pils::leakage::states $c $corner]
    lassign [pils::leakage::deck $c $corner {25} $states check] text plan
    set rows [pils::leakage::figures $c $corner $states $plan [fake_result $c $states $plan] "deck t (key 0)"]
    set lib [pils::leakage::liberty [file join $::pils::root liberty plain tt_025C_1v80 $ISO.lib] $ISO]
    dict set lib leakage [lreplace [dict get $lib leakage] 0 0 {when A&B pg_pin VPWR value 1}]
    pils::leakage::check_rows $c $corner $lib $rows "deck t (key 0)"
} -returnCodes error -match glob -result {*when "A&B" is no state*}

test leakage-6.9 {a written value against the check: the Liberty's power back to a current on its rail} -body {
    set c [pils::cell::load $ISO plain]
    set corner [pils::corner::get tt_025C_1v80]
    set states [lrange [pils::leakage::states $c $corner] 0 3]
    lassign [pils::leakage::deck $c $corner {25} $states check] text plan
    set rows [pils::leakage::figures $c $corner $states $plan [fake_result $c $states $plan 1e-12] "deck t (key 0)"]
    set lib [dict create header [dict merge [dict get $corner header] {voltage_map {VPWR 1.8 VPB 1.8}}] cell_leakage_power 0.0036 \
        leakage [list {when !A&!SLEEP pg_pin VPWR value 0.0018} {when !A&SLEEP pg_pin VPWR value 0.0018} \
                      {when A&!SLEEP pg_pin VPWR value 0.0018} {when A&SLEEP pg_pin VPB value 0.0018}]]
    # 0.0018 nW at 1.8 V is 1 pA, as the fake rows give; cell_leakage_power 0.0036 nW is 1 pA on each of two rails
    lmap r [pils::leakage::check_rows $c $corner $lib $rows "deck t (key 0)"] { list [dict get $r pg_pin] [format %.4g [dict get $r written]] [dict get $r pass] }
} -result {{VPWR 1e-12 1} {VPWR 1e-12 1} {VPWR 1e-12 1} {VPB 1e-12 1} {cell_leakage_power 0.0036 1}}

# ---- kit -----------------------------------------------------------------------------------------

test leakage-7.1 {the kit's shipped leakage is read at run time; a kit that is not on the machine fails} -body {
    set k [pils::leakage::kit_leakage $ISO]
    list [format %.4g [expr {[dict get $k cell] / 1e-12}]] [llength [dict keys [dict get $k when]]] \
         [catch {pils::leakage::kit_leakage $ISO nokit} e] [string match {*unknown kit 'nokit'*} $e]
} -result {1.849 4 1 1}

cleanupTests
