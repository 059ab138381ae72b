# ==================================================================================================
# leakage.test: leakage states, reader, figures, second method and check, without a simulator
# ==================================================================================================
source [file join [file dirname [info script]] .. common.tcl]

set TAP sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2
set ISO sky130_fd_sc_hd__lpflow_inputiso1p_1

proc results_case {name} { return [join [lrange [split [slurp [case $name]] \n] 1 end] \n] }

# A result for every state of PLAN: each supply delivers CURRENT (A) into the cell and VGND takes it
# back; outputs at the level each state expects; every node at 0 V but those in NODES {K V}.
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
        set node [dict merge $node $nodes]
        dict lappend temps [dict get $p temperature] [dict create state [dict get $p state] current $cur level $level node $node nodeset {} device {}]
    }
    set out {}
    dict for {T sts} $temps { lappend out [dict create temperature $T states $sts] }
    return [dict create bench leakage temperatures $out transients [dict get $plan transients]]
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
         [lmap p [dict get $plan states] { dict get $p devices }] [regexp -nocase {\n\s*alterparam ns_\d+ = \$s_\d+\n} $text]
} -result {1 1 1 {xdut xheld} 4 {0 0 0 0 1 1 1 1} 1}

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
    list [llength [dict get $r temperatures]] [dict get $b temperature] [dict get [lindex [dict get $b states] 0] current VPWR] \
         [dict get [lindex [dict get $b states] 0] device 0_id] [dict get [lindex [dict get $b states] 0] nodeset 0]
} -result {2 125.0 -4e-11 1e-11 0.01}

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
    set m [lindex [dict get [lindex [dict get $r temperatures] 0] states] 0]
    dict set m current VPWR -5.91065e-13
    dict set m current VPB 2e-13
    dict set m current VGND [expr {5.91065e-13 - 2e-13}]
    dict set r temperatures [list [dict create temperature 25 states [list $m]]]
    set row [lindex [pils::leakage::figures $c $corner $states $plan $r "deck t (key 0)"] 0]
    list [format %.7g [dict get $row power VPWR]] [format %.4g [dict get $row power VPB]] [format %.4g [dict get $row current VPB]] \
         [dict get $corner header units leakage_power_text]
} -result {0.001063917 -0.00036 -2e-13 1nW}

test leakage-4.2 {a held state whose latch nodes are just under 0.9 x VPWR apart fails, just over stands} -body {
    set c [pils::cell::load $TAP plain]
    set corner [pils::corner::get tt_025C_1v80]
    set states [pils::leakage::states $c $corner]
    lassign [pils::leakage::deck $c $corner {25} $states loop] text plan
    set a [node_index $c xheld a_620_911#]
    set b [node_index $c xheld a_714_47#]
    set out {}
    # 0.9 x 1.8 V = 1.62 V
    foreach low {0.181 0.179} {
        set r [fake_result $c $states $plan 1e-12 [list $a $low $b 1.8]]
        set rows [pils::leakage::figures $c $corner $states $plan $r "deck t (key 0)"]
        set held [lindex $rows 2]
        lappend out [dict get $held status] [dict size [dict get $held current]]
    }
    lappend out [string match {*1.619 V apart, under 0.9 x 1.8 V (deck t (key 0))*} [dict get [lindex $rows 2] reason]]
    set out
} -cleanup {
    unset -nocomplain rows
} -result {failed 0 ok 4 0}

test leakage-4.3 {the failed held state names its deck and key, and gives no value} -body {
    set c [pils::cell::load $TAP plain]
    set corner [pils::corner::get tt_025C_1v80]
    set states [pils::leakage::states $c $corner]
    lassign [pils::leakage::deck $c $corner {25} $states loop] text plan
    set r [fake_result $c $states $plan 1e-12 [list [node_index $c xheld a_620_911#] 0.9 [node_index $c xheld a_714_47#] 0.9]]
    set held [lindex [pils::leakage::figures $c $corner $states $plan $r "deck leakage/t (key 0123)"] 2]
    list [dict get $held status] [dict get $held current] [dict get $held power] [string match {*0 V apart*(deck leakage/t (key 0123))} [dict get $held reason]]
} -result {failed {} {} 1}

test leakage-4.4 {a state whose sources do not sum to zero did not converge: it fails and gives no value} -body {
    set c [pils::cell::load $ISO plain]
    set corner [pils::corner::get tt_025C_1v80]
    set states [lrange [pils::leakage::states $c $corner] 0 0]
    lassign [pils::leakage::deck $c $corner {25} $states loop] text plan
    set r [fake_result $c $states $plan]
    set m [lindex [dict get [lindex [dict get $r temperatures] 0] states] 0]
    dict set m current VGND -7.9e-12
    dict set r temperatures [list [dict create temperature 25 states [list $m]]]
    set row [lindex [pils::leakage::figures $c $corner $states $plan $r "deck t (key 0)"] 0]
    list [dict get $row status] [dict get $row current] [string match {*sum to 9.9 pA*did not converge*} [dict get $row reason]]
} -result {failed {} 1}

test leakage-4.5 {an output away from the level its state gives fails the state} -body {
    set c [pils::cell::load $ISO plain]
    set corner [pils::corner::get tt_025C_1v80]
    set states [lrange [pils::leakage::states $c $corner] 0 0]
    lassign [pils::leakage::deck $c $corner {25} $states loop] text plan
    set r [fake_result $c $states $plan]
    set m [lindex [dict get [lindex [dict get $r temperatures] 0] states] 0]
    dict set m level X 0.9
    dict set r temperatures [list [dict create temperature 25 states [list $m]]]
    set row [lindex [pils::leakage::figures $c $corner $states $plan $r "deck t (key 0)"] 0]
    list [dict get $row status] [dict get $row reason]
} -result {failed {X is 0.9 V, not 0 (deck t (key 0))}}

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
    spit $path [string map {{value : 0.0001240866;} {value : 0.000124x;}} [slurp [file join $::pils::root liberty c tt_025C_1v80 $ISO.lib]]]
    pils::leakage::liberty $path $ISO
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*leakage_power value '0.000124x'*}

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
