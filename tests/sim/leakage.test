# ==================================================================================================
# leakage.test: the leakage bench in ngspice
# ==================================================================================================
# Held states with and without their .nodeset (design review R2.1), the held-state rule and its
# time-domain test (R5.1, R6.1), the input sweep's flip level against a transient (R6.2), gmin taken
# to 0 (R5.5, R6.6), the second method and the swapped-reads patch (R1.5), a state that does not
# converge, one power against a hand calculation and against the arc deck's DC state, option temp
# against a fresh session, one check session, the data sweep's peak against an .op per step (R5.9),
# KAPWR with VPWR off against a second deck, the check's transient route at ss, -40 C, and the
# isolation latch's held states: one against a transient apart, without their .nodeset, through the
# check, and a floating node that leaves a state gmin-limited at ss, -40 C.
source [file join [file dirname [info script]] .. common.tcl]

set TAP sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2
set ISO sky130_fd_sc_hd__lpflow_inputiso1p_1

# Run the MODE deck of CELL at corner CN over TEMPS, its text passed through EDIT; returns
# {c corner states rows result}.
proc run_leakage {cell flavour cn temps mode name {edit {}}} {
    set c [pils::cell::load $cell $flavour]
    set corner [pils::corner::get $cn]
    set states [pils::leakage::states $c $corner]
    lassign [pils::leakage::deck $c $corner $temps $states $mode] text plan
    if {$edit ne ""} { set text [{*}$edit $text] }
    set bench [expr {$mode eq "loop" ? "leakage" : "leakage_check"}]
    set job [dict create name "test/$name" bench $bench deck $text netlist [dict get $c netlist text] process [dict get $corner process]]
    set r [lindex [pils::run::batch [list $job] 2] 0]
    set rows [pils::leakage::figures $c $corner $states $plan $r "deck test/$name"]
    return [list $c $corner $states $rows $r]
}

# As run_leakage, but the raw result only: the deck's text may leave the figures' expectations.
proc run_leakage_raw {cell flavour cn temps mode name edit} {
    set c [pils::cell::load $cell $flavour]
    set corner [pils::corner::get $cn]
    set states [pils::leakage::states $c $corner]
    lassign [pils::leakage::deck $c $corner $temps $states $mode] text plan
    set text [{*}$edit $text]
    set bench [expr {$mode eq "loop" ? "leakage" : "leakage_check"}]
    set job [dict create name "test/$name" bench $bench deck $text netlist [dict get $c netlist text] process [dict get $corner process]]
    return [list $c $corner $states [lindex [pils::run::batch [list $job] 2] 0]]
}

# The flip level's second simulation prints the start level of X and the crossing level of A.
proc read_flip {text where log} {
    set out [dict create bench leakage_flip]
    foreach l [pils::measure::lines $text $where leakage_flip] {
        lassign $l n name value
        if {$name ni {start crossing at70}} { pils::measure::Fail $where "line $n '$name = $value' is not a line this deck prints" }
        dict set out $name [pils::measure::Number $where "$name = $value" $value]
    }
    foreach k {start crossing at70} {
        if {![dict exists $out $k]} { pils::measure::Fail $where "no $k was printed" }
    }
    return $out
}
pils::run::bench leakage_flip read_flip {obj {start n crossing n at70 n}}

proc row_of {rows name {T {}}} {
    foreach r $rows {
        if {[dict get $r name] eq $name && ($T eq "" || [dict get $r temperature] == $T)} { return $r }
    }
    error "no row $name"
}

proc no_nodeset {text} {
    if {![regsub {\n\.nodeset [^\n]*} $text "\n* .nodeset taken out by the test" text]} { error "the deck has no .nodeset" }
    return $text
}

proc no_noopiter {text} {
    if {![regsub -all {\noption noopiter\n} $text "\n" text]} { error "the deck has no option noopiter" }
    return $text
}

# ---- held states (R2.1) --------------------------------------------------------------------------

test leakage-sim-1.1 {ss, 125 C: with its .nodeset each held state stands, and the two give different VPWR currents} -body {
    lassign [run_leakage $TAP c ss_125C_1v60_lv1v20 {125} loop tap_ss125] c corner states rows
    set h0 [row_of $rows "VPWRIN off, X held at 0"]
    set h1 [row_of $rows "VPWRIN off, X held at 1"]
    list [dict get $h0 status] [dict get $h1 status] \
         [expr {abs([dict get $h0 current VPWR] - [dict get $h1 current VPWR]) > 0.05 * [dict get $h1 current VPWR]}]
} -result {ok ok 1}

test leakage-sim-1.2 {ss, 125 C: without the .nodeset the held states' .op lands on the latch's symmetric point and fails} -body {
    lassign [run_leakage $TAP c ss_125C_1v60_lv1v20 {125} loop tap_ss125_no_nodeset no_nodeset] c corner states rows
    lmap name {"VPWRIN off, X held at 0" "VPWRIN off, X held at 1"} {
        set r [row_of $rows $name]
        list [dict get $r status] [expr {abs([lindex [dict get $r latch] 0] - [lindex [dict get $r latch] 1]) < 0.01}] \
             [regexp {at gmin 1e-15 S latch node \S+, set high, is \S+ V and \S+, set low, is \S+ V: -?[0-9.e-]+ V apart, under 0.1 x 1.6 V} [dict get $r reason]]
    }
} -result {{failed 1 1} {failed 1 1}}

# ---- the held-state rule (R5.1, R6.1) -------------------------------------------------------------

test leakage-sim-1.3 {tt, 25 C, extracted: X held at 0 stands with X at 0, its low latch node near 0.37 V, and VPWR within 5% of 1611 pA} -body {
    lassign [run_leakage $TAP c tt_025C_1v80 {-40 25} loop tap_tt] c corner states rows
    set r [row_of $rows "VPWRIN off, X held at 0" 25]
    set k [dict get $r kick]
    list [dict get $r status] [expr {[dict get $r level X] < 1e-6}] [format %.2f [lindex [dict get $r latch] [dict get $r low]]] \
         [expr {abs([dict get $r current VPWR] - 1611e-12) <= 0.05 * 1611e-12}] [expr {[dict get $r stage] > 1e-9}] \
         [expr {[dict get $k peak] > [lindex [dict get $r latch] 0] && [dict get $k end] < [dict get $k peak]}] \
         [dict get [row_of $rows "VPWRIN off, X held at 1" 25] status]
} -result {ok 1 0.37 1 1 1 ok}

test leakage-sim-1.4 {tt, 25 C, kit SPICE: from the latch's symmetric point (no .nodeset) the time-domain test fails} -body {
    lassign [run_leakage $TAP plain tt_025C_1v80 {25} loop tap_tt25_plain_symmetric no_nodeset] c corner states rows
    set r [row_of $rows "VPWRIN off, X held at 0"]
    # a plain .op lands both latch nodes near 1.59 V with X at 1.8 V
    list [dict get $r status] [format %.2f [lindex [dict get $r latch] 0]] [format %.2f [lindex [dict get $r latch] 1]] \
         [regexp {did not come back after the kick|moved [0-9.e-]+ V from its .op value} [dict get $r reason]]
} -result {failed 1.59 1.59 1}

test leakage-sim-1.5 {tt, -40 C, extracted: X held at 0 ends mid-rail as gmin falls and the state fails} -body {
    lassign [run_leakage $TAP c tt_025C_1v80 {-40 25} loop tap_tt] c corner states rows
    set r [row_of $rows "VPWRIN off, X held at 0" -40]
    set x [lindex [dict get $r xs] end]
    list [dict get $r status] [dict get $r current] [expr {$x > 0.18 && $x < 1.62}] [string match {*at gmin 1e-17 S X is * V, not 0*} [dict get $r reason]]
} -result {failed {} 1 1}

# ---- the input sweep (R6.2) -----------------------------------------------------------------------

test leakage-sim-1.6 {tt, 25 C, kit SPICE: the level of A at which X leaves 0, and the sweep's peak VPWR, against a transient with A ramped from the held state} -body {
    lassign [run_leakage $TAP plain tt_025C_1v80 {25} loop tap_tt25_plain] c corner states rows result
    set r [row_of $rows "VPWRIN off, X held at 0"]
    set flip [dict get $r sweep flip]

    # second simulation: the held state's own .nodeset, A ramped 0 to 1.8 V over 36 ms
    set m [lindex [dict get [lindex [dict get $result temperatures] 0] states] 2]
    set deck [slurp [case leakage_flip_tran.sp]]
    set values {}
    set k 0
    foreach n [pils::leakage::Held $c xheld] {
        lappend values "v($n)=[dict get $m nodeset $k]"
        incr k
    }
    set deck [string map [list @MODELS@ [pils::corner::model_lib] @NODESET@ [join $values " "] @RESULTS@ results.txt] $deck]
    set job [dict create name test/flip_tran bench leakage_flip deck $deck netlist [dict get $c netlist text] process tt]
    set second [lindex [pils::run::batch [list $job] 1] 0]
    set crossing [dict get $second crossing]
    set peak [dict get $r sweep peaks VPWR]
    list [format %.2f $flip] [expr {[dict get $second start] < 0.18}] [expr {abs($crossing - $flip) <= 0.05}] \
         [format %.2f [dict get $peak level]] [expr {abs([dict get $peak current] + [dict get $second at70]) <= 0.05 * [dict get $peak current]}]
} -result {0.75 1 1 0.70 1}

test leakage-sim-1.9 {tt, 25 C, kit SPICE: the kick moves the low latch node up 131 mV and 5 ms later it is 30 mV above its .op, as a deck apart from the project's measured (design review R6.1)} -body {
    lassign [run_leakage $TAP plain tt_025C_1v80 {25} loop tap_tt25_plain] c corner states rows
    set r [row_of $rows "VPWRIN off, X held at 0"]
    set op [lindex [dict get $r latch] [dict get $r low]]
    set up [expr {[dict get $r kick peak] - $op}]
    set left [expr {[dict get $r kick end] - $op}]
    list [expr {abs($up - 0.131) <= 0.1 * 0.131}] [expr {abs($left - 0.030) <= 0.1 * 0.030}] \
         [expr {abs([dict get $r stage] - [dict get $r current VPWR]) <= 0.05 * [dict get $r current VPWR]}]
} -result {1 1 1}

# ---- gmin (R5.5, R6.6) ----------------------------------------------------------------------------

test leakage-sim-1.7 {tt, -40 C: VPWR of inputiso1p_1 at A&SLEEP, mostly gmin at 1e-15 S, extrapolated to gmin = 0 against a solve at 1e-18 S within 5%} -body {
    lassign [run_leakage $ISO c tt_025C_1v80 {-40 25} loop iso_tt] c corner states rows
    set r [row_of $rows A&SLEEP -40]
    lassign [run_leakage_raw $ISO c tt_025C_1v80 {-40} loop iso_ttm40_gmin18 {apply {{t} { string map {.option\ gmin=1e-15 .option\ gmin=1e-18} $t }}}] c corner states raw
    set solve [lindex [dict get [lindex [dict get [lindex [dict get $raw temperatures] 0] states] 3] solves] 0]
    set at18 [expr {-[dict get $solve current VPWR]}]
    list [dict get $r method VPWR] [expr {[dict get $r share VPWR] > 0.5}] [dict get $solve gmin] \
         [expr {abs([dict get $r current VPWR] - $at18) <= 0.05 * abs($at18)}]
} -result {extrapolated 1 1e-18 1}

test leakage-sim-1.8 {ss, -40 C, extracted, VPWR 1.6 V: X held at 0 is gmin-limited or within 10% of 83 nA, never its 1e-15 S figure; the state is named} -body {
    lassign [run_leakage $TAP c ss_125C_1v60_lv1v20 {-40 125} loop tap_ss] c corner states rows
    set r [row_of $rows "VPWRIN off, X held at 0" -40]
    set first [lindex [dict get $r series VPWR] 0]
    set ok [expr {[dict get $r status] eq "limited" || ([dict get $r status] eq "ok" && abs([dict get $r current VPWR] - 83e-9) <= 0.1 * 83e-9)}]
    list $ok [expr {[dict exists $r current VPWR] && abs([dict get $r current VPWR] - $first) < 0.05 * $first}] \
         [string match {*gmin-limited on *VPWR*} [dict get $r reason]] [format %.2g $first]
} -result {1 0 1 1.4e-09}

# ---- the second method (R1.5) --------------------------------------------------------------------

test leakage-sim-2.1 {ss, 125 C: each rail's source current equals the sum of its devices' terminal currents within 5%} -body {
    lassign [run_leakage $TAP c ss_125C_1v60_lv1v20 {125} loop tap_ss125] c corner states rows
    set n 0
    foreach r $rows { incr n [dict size [dict get $r second]] }
    list $n [pils::leakage::second_misses $rows "deck test/tap_ss125"]
} -result {14 {}}

test leakage-sim-2.2 {with the VPWR and VPWRIN reads exchanged (tests/faults/leakage_swapped_reads.patch) the second method misses} -body {
    set copy [file join [tcltest::temporaryDirectory] swapped]
    file delete -force $copy
    file mkdir $copy
    file copy [file dirname $::pils::here] [file join $copy lib]
    exec patch -p1 -d $copy -i [file join $::pils_tests faults leakage_swapped_reads.patch]
    set hadRoot [info exists ::env(PILS_ROOT)]
    set i [interp create]
    $i eval [list set ::env(PILS_ROOT) $::pils::root]
    $i eval [list lappend ::auto_path [file join $copy lib]]
    $i eval {package require pils}
    set misses [$i eval [list apply {{cell} {
        set c [pils::cell::load $cell c]
        set corner [pils::corner::get ss_125C_1v60_lv1v20]
        set states [pils::leakage::states $c $corner]
        lassign [pils::leakage::deck $c $corner {125} $states loop] text plan
        set job [dict create name test/tap_ss125 bench leakage deck $text netlist [dict get $c netlist text] process ss]
        set r [lindex [pils::run::batch [list $job] 1] 0]
        pils::leakage::second_misses [pils::leakage::figures $c $corner $states $plan $r x] x
    }} $TAP]]
    interp delete $i
    lsort -unique [lmap m $misses { lindex $m 1 }]
} -cleanup {
    if {!$hadRoot} { unset -nocomplain ::env(PILS_ROOT) }
    file delete -force $copy
} -result {VPWR VPWRIN}

# ---- convergence ---------------------------------------------------------------------------------

test leakage-sim-3.1 {tt, 25 C: a plain .op by the direct Newton solve leaves 8 pA on VGND; the state fails and gives no value} -body {
    lassign [run_leakage $ISO c tt_025C_1v80 {25} loop iso_tt25_direct no_noopiter] c corner states rows
    set r [row_of $rows !A&SLEEP]
    list [dict get $r status] [dict get $r current] [string match {*did not converge*} [dict get $r reason]]
} -result {failed {} 1}

test leakage-sim-3.2 {tt, 25 C: from gmin stepping the same state converges at every gmin} -body {
    lassign [run_leakage $ISO c tt_025C_1v80 {-40 25} loop iso_tt] c corner states rows
    set r [row_of $rows !A&SLEEP 25]
    list [dict get $r status] [llength [dict get $r residuals]] [expr {[tcl::mathfunc::max {*}[lmap v [dict get $r residuals] { expr {abs($v)} }]] < 1e-15}]
} -result {ok 3 1}

# ---- one figure against a hand calculation and a second deck -------------------------------------

test leakage-sim-4.1 {ss, 125 C, !A: VPWR's power against a hand calculation and against the arc deck's DC state} -body {
    lassign [run_leakage $TAP c ss_125C_1v60_lv1v20 {125} loop tap_ss125] c corner states rows r
    set m [lindex [dict get [lindex [dict get $r temperatures] 0] states] 0]
    set row [row_of $rows !A]
    # printed current_VPWR at 1e-15 S is about -73.77 pA: VPWR delivers 73.77 pA at 1.60 V, 118.0 pW,
    # 0.1180 nW. By hand, gmin = 0 is the mean current less the slope times the mean gmin (in units
    # of 1e-15 S: 1, 0.1, 0.01, mean 0.37, sum of squares about the mean 0.5994).
    set printed [dict get [lindex [dict get $m solves] 0] current VPWR]
    set is [lmap v [dict get $m solves] { expr {-[dict get $v current VPWR]} }]
    set mean [expr {([lindex $is 0] + [lindex $is 1] + [lindex $is 2]) / 3}]
    set slope [expr {(0.63 * ([lindex $is 0] - $mean) - 0.27 * ([lindex $is 1] - $mean) - 0.36 * ([lindex $is 2] - $mean)) / 0.5994}]
    set hand [expr {1.60 * ($mean - 0.37 * $slope) / 1e-9}]
    set lib [pils::leakage::liberty [file join $::pils::root liberty c ss_125C_1v60_lv1v20 $TAP.lib] $TAP]
    foreach l [dict get $lib leakage] {
        if {[dict get $l when] eq "!A" && [dict get $l pg_pin] eq "VPWR"} { set arc [dict get $l value] }
    }
    list [expr {abs($printed + 73.77e-12) < 0.05e-12}] [expr {abs([dict get $row power VPWR] - $hand) < 1e-6 * $hand}] \
         [expr {abs([dict get $row power VPWR] - 0.1180) < 0.0001}] [expr {abs([dict get $row power VPWR] - $arc) < 0.05 * $arc}]
} -result {1 1 1 1}

test leakage-sim-4.2 {option temp inside a session equals a fresh session at that temperature} -body {
    lassign [run_leakage $TAP c ss_125C_1v60_lv1v20 {125} loop tap_ss125] c corner states fresh
    lassign [run_leakage $TAP c ss_125C_1v60_lv1v20 {-40 125} loop tap_ss] c corner states both
    set out {}
    foreach a $fresh {
        if {[dict get $a status] ne "ok"} continue
        foreach b $both {
            if {[dict get $b temperature] != 125 || [dict get $b name] ne [dict get $a name]} continue
            dict for {port i} [dict get $a current] {
                lappend out [expr {abs([dict get $b current $port] - $i) <= 1e-3 * abs($i) + 1e-15}]
            }
        }
    }
    lsort -unique $out
} -result 1

# ---- the direct-run check ------------------------------------------------------------------------

test leakage-sim-5.1 {one check session by the other route against the committed plain Liberty of inputiso1p_1} -body {
    lassign [run_leakage $ISO plain tt_025C_1v80 {25} check iso_check] c corner states rows
    set lib [pils::leakage::liberty [file join $::pils::root liberty plain tt_025C_1v80 $ISO.lib] $ISO]
    set check [pils::leakage::check_rows $c $corner $lib $rows "deck test/iso_check"]
    list [llength $check] [lsort -unique [lmap r $check { dict get $r pass }]]
} -result {9 1}

# ---- new domain-off states: the data sweep (R5.9) and KAPWR with VPWR off ---------------------------

set BUF sky130_fd_sc_hd__lpflow_isobufsrc_8
set KAP sky130_fd_sc_hd__lpflow_clkinvkapwr_2

# The second simulations print NAME_K = VALUE lines; read into {NAME {K V}}.
proc read_indexed {bench text where log} {
    set out [dict create bench $bench values {}]
    foreach l [pils::measure::lines $text $where $bench] {
        lassign $l n name value
        if {![regexp {^([a-z]+)_([0-9]+)$} $name -> what k]} { pils::measure::Fail $where "line $n '$name = $value' is not a line this deck prints" }
        dict set out values $what $k [pils::measure::Number $where "$name = $value" $value]
    }
    if {![dict size [dict get $out values]]} { pils::measure::Fail $where "no value was printed" }
    return $out
}
pils::run::bench isolation_sweep_second {read_indexed isolation_sweep_second} {obj {values {map {map n}}}}
pils::run::bench kapwr_off_second {read_indexed kapwr_off_second} {obj {values {map {map n}}}}

proc second_run {name bench deck c process} {
    set text [string map [list @MODELS@ [pils::corner::model_lib] @RESULTS@ results.txt] [slurp [case $deck]]]
    set job [dict create name test/$name bench $bench deck $text netlist [dict get $c netlist text] process $process]
    return [dict get [lindex [pils::run::batch [list $job] 1] 0] values]
}

test leakage-sim-6.1 {tt, 25 C, kit SPICE: isobufsrc_8's data sweep peaks on VPWR where an .op per step peaks, within 5% of it, above the mid-rail figure, with X clamped at 0 (design review R5.9)} -body {
    lassign [run_leakage $BUF plain tt_025C_1v80 {25} loop buf_tt25_plain] c corner states rows
    set r [row_of $rows "SLEEP=1, A at mid-rail"]
    set peak [dict get $r data_sweep peaks VPWR]

    # second simulation: A set by alter and solved by its own .op at each 50 mV step
    set v [second_run buf_sweep_second isolation_sweep_second isolation_sweep_second.sp $c tt]
    set best 0
    dict for {k i} [dict get $v vpwr] {
        if {$i > [dict get $v vpwr $best]} { set best $k }
    }
    set level [dict get $v level $best]
    set at [dict get $v vpwr $best]
    set xmax [tcl::mathfunc::max {*}[dict values [dict get $v x]]]
    # measured in review: 13.8 uA at A = 0.80 V, 7.1 uA at 0.90 V
    list [dict get $r status] [format %.2f [dict get $peak level]] [format %.2f $level] \
         [expr {abs([dict get $peak current] - $at) <= 0.05 * $at}] \
         [expr {[dict get $peak current] >= [dict get $r current VPWR]}] \
         [expr {abs([dict get $peak current] - 13.8e-6) <= 0.05 * 13.8e-6}] [expr {abs([dict get $r current VPWR] - 7.1e-6) <= 0.05 * 7.1e-6}] \
         [dict get $r data_sweep flip] [expr {$xmax < 0.18}]
} -result {ok 0.80 0.80 1 1 1 1 {} 1}

test leakage-sim-6.2 {tt, 125 C, kit SPICE: clkinvkapwr_2's KAPWR current with VPWR off, A at 0 and at 1, against a second deck within 5%; the two differ by more than 2x, so a swapped edge is seen} -body {
    lassign [run_leakage $KAP plain tt_025C_1v80 {125} loop kap_tt125_plain] c corner states rows
    set a0 [row_of $rows "VPWR off, A at 0"]
    set a1 [row_of $rows "VPWR off, A at 1"]
    set v [second_run kap_off_second kapwr_off_second kapwr_off_second.sp $c tt]
    set k0 [dict get $v kapwr 0]
    set k1 [dict get $v kapwr 1]
    list [dict get $a0 status] [dict get $a1 status] [dict get $a0 method VPWR] [format %.3g [dict get $a0 level Y]] [expr {[dict get $a1 level Y] < 1e-3}] \
         [expr {abs([dict get $a0 current KAPWR] - $k0) <= 0.05 * $k0}] [expr {abs([dict get $a1 current KAPWR] - $k1) <= 0.05 * $k1}] \
         [expr {$k1 > 2 * $k0}] [format %.3g [dict get $v y 0]] [expr {[dict get $v y 1] < 1e-3}]
} -result {ok ok off 1.8 1 1 1 1 1.8 1}

test leakage-sim-6.3 {tt, 25 C, kit SPICE: the check reaches clkinvkapwr_2's VPWR-off states by switching A with VPWR at 0 V, and Y follows (the cell still switches)} -body {
    lassign [run_leakage $KAP plain tt_025C_1v80 {25} check kap_check_plain] c corner states rows r
    set out {}
    set k 0
    foreach m [dict get [lindex [dict get $r temperatures] 0] states] {
        set s [lindex $states [dict get $m state]]
        if {[string match "VPWR off*" [dict get $s name]]} {
            set row [row_of $rows [dict get $s name]]
            # the transient's end value of Y is the last .nodeset the check prints
            set y [dict get $m nodeset [expr {[dict size [dict get $m nodeset]] - 1}]]
            lappend out [dict get $s name] [dict get $row status] [expr {$y > 1.62 ? 1 : ($y < 0.18 ? 0 : "x")}] [dict get $row rails VPWR]
        }
    }
    set out
} -result {{VPWR off, A at 0} ok 1 0.0 {VPWR off, A at 1} ok 0 0.0}

test leakage-sim-6.4 {ss, -40 C, extracted: the check's transient takes isobufsrc_8 to A&!SLEEP (A rising, SLEEP falling) at abstol 1e-15 A, and X ends at VPWR} -body {
    lassign [run_leakage $BUF c ss_n40C_1v60 {-40} check buf_check_ssm40] c corner states rows r
    set m [lindex [dict get [lindex [dict get $r temperatures] 0] states] 2]
    set x [dict get $m nodeset [expr {[dict size [dict get $m nodeset]] - 1}]]
    list [dict get [lindex $states 2] name] [expr {abs($x - 1.6) < 0.16}] \
         [lmap name {"SLEEP=1, A at 0" "SLEEP=1, A at 1" "SLEEP=1, A at mid-rail"} { dict get [row_of $rows $name] status }]
} -result {A&!SLEEP 1 {ok ok ok}}

# ---- the isolation latch's held states -------------------------------------------------------------

set LAT sky130_fd_sc_hd__lpflow_inputisolatch_1
pils::run::bench latch_held_second {read_indexed latch_held_second} {obj {values {map {map n}}}}

test leakage-sim-7.1 {ss, 125 C, kit SPICE: every latch state stands; D&!SLEEP_B&!Q's rail currents at gmin 1e-15 S equal a transient apart from the product's within 1%, and so does VPWR taken to gmin = 0; Q held at 1, or D at 0, moves VPWR by more than 5%, so a swapped sense or data level is seen} -body {
    lassign [run_leakage $LAT plain ss_125C_1v60_lv1v20 {125} loop lat_ss125_plain] c corner states rows
    set r [row_of $rows D&!SLEEP_B&!Q]
    set v [second_run lat_held_second latch_held_second latch_held_second.sp $c ss]
    set out [lsort -unique [lmap x $rows { dict get $x status }]]
    foreach port {VPWR VPB VNB VGND} k {0 1 2 3} {
        set second [dict get $v current $k]
        lappend out [expr {abs([lindex [dict get $r series $port] 0] - $second) <= 0.01 * abs($second)}]
    }
    set second [dict get $v current 0]
    lappend out [expr {abs([dict get $r current VPWR] - $second) <= 0.01 * $second}] [expr {[dict get $v level 0] < 0.16 && [dict get $r level Q] < 0.16}]
    foreach name {!D&!SLEEP_B&!Q D&!SLEEP_B&Q} {
        lappend out [expr {abs([dict get [row_of $rows $name] current VPWR] - $second) > 0.05 * $second}]
    }
    # measured: VPWR delivers 10.26 pA at 1.6 V; 9.24 pA with D at 0, 20.8 pA with Q held at 1
    lappend out [format %.3g [expr {$second * 1e12}]]
} -result {ok 1 1 1 1 1 1 1 1 10.3}

test leakage-sim-7.2 {ss, 125 C, kit SPICE: without the .nodeset the closed latch's .op lands at its metastable point, which the time-domain test refuses, or on the other side, which the side rule refuses} -body {
    lassign [run_leakage $LAT plain ss_125C_1v60_lv1v20 {125} loop lat_ss125_plain_no_nodeset no_nodeset] c corner states rows
    set meta [row_of $rows !D&!SLEEP_B&!Q]
    set other [row_of $rows D&!SLEEP_B&!Q]
    list [dict get $meta status] [expr {abs([lindex [dict get $meta latch] 0] - [lindex [dict get $meta latch] 1]) < 0.05}] \
         [regexp {the high latch node moved [0-9.]+ V from its .op value} [dict get $meta reason]] \
         [dict get $other status] [regexp {set high, is \S+ V and \S+, set low, is \S+ V: -1\.6 V apart} [dict get $other reason]] \
         [dict get [row_of $rows !D&SLEEP_B&!Q] status]
} -result {failed 1 1 failed 1 ok}

test leakage-sim-7.3 {tt, 25 C, extracted: one check session reaches every held state of the latch by the open latch's .op and passes against the committed Liberty} -body {
    lassign [run_leakage $LAT c tt_025C_1v80 {25} check lat_check] c corner states rows
    set lib [pils::leakage::liberty [file join $::pils::root liberty c tt_025C_1v80 $LAT.lib] $LAT]
    set check [pils::leakage::check_rows $c $corner $lib $rows "deck test/lat_check"]
    list [lsort -unique [lmap r $rows { dict get $r status }]] [llength $check] [lsort -unique [lmap r $check { dict get $r pass }]]
} -result {ok 13 1}

# The check deck with xdut's .nodeset taken from the open latch's every node, as a shifter's is: the
# lines that copy xset's closed solution into it are cut.
proc open_nodeset {text} {
    set n [regsub -all {\nlet nsc_\d+ = v\((xset\.[^)]*|q_s)\)\nset nsv_\d+ = "\$&nsc_\d+"\nalterparam ns_\d+ = \$nsv_\d+} $text "" text]
    if {!$n} { error "the deck copies no node of xset" }
    return $text
}

test leakage-sim-7.5 {tt, 25 C, extracted: from the open latch's every node, D&!SLEEP_B&!Q lands on the other side in the check and fails; closed on xset from its storage nodes alone it stands (leakage-sim-7.3)} -body {
    lassign [run_leakage $LAT c tt_025C_1v80 {25} check lat_check_open open_nodeset] c corner states rows
    set r [row_of $rows D&!SLEEP_B&!Q]
    list [dict get $r status] [regexp {at gmin 1e-15 S Q is 1\.8 V, not 0; at gmin 1e-15 S latch node a_476_47, set high, is \S+ V and a_629_21, set low, is 1\.8 V} [dict get $r reason]] \
         [dict get [row_of $rows !D&SLEEP_B&!Q] status]
} -result {failed 1 ok}

test leakage-sim-7.4 {ss, -40 C, extracted: with Q held at 1 and D at 1, a_381_369 floats above VPWR and rises as gmin falls, and the check finds VPWR gmin-limited: it never takes the 1e-15 S figure (a listed miss against the written 0.11 fA)} -body {
    lassign [run_leakage $LAT c ss_n40C_1v60 {-40} check lat_check_ssm40] c corner states rows r
    set row [row_of $rows D&!SLEEP_B&Q]
    set k [lsearch -exact [pils::leakage::Nodes $c xdut] xdut.a_381_369]
    set m [lindex [dict get [lindex [dict get $r temperatures] 0] states] 4]
    set floating [lmap s [dict get $m solves] { dict get $s node $k }]
    list [dict get $row status] [string match {gmin-limited on VPWR*} [dict get $row reason]] \
         [expr {[lindex $floating 0] > 1.6 && [lindex $floating 1] > [lindex $floating 0] && [lindex $floating 2] > [lindex $floating 1]}] \
         [format %.2g [lindex [dict get $row series VPWR] 0]]
} -result {limited 1 1 4.9e-15}

cleanupTests
