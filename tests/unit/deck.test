# ==================================================================================================
# deck.test: filled decks and product corners
# ==================================================================================================
source [file join [file dirname [info script]] .. common.tcl]

set TAP sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2

test deck-1.1 {the shifter's input threshold is 50% of VPWRIN (0.55 V at 1.10 V), its output's 50% of VPWR} -body {
    set c [pils::cell::load $TAP plain]
    set deck [pils::deck::arc $c [pils::corner::get tt_025C_1v80_lv1v10]]
    list [regexp {trig v\(a\) val=0\.55 td=\$t1 rise=1 targ v\(x\) val=0\.9 td=\$t1 rise=1} $deck] \
         [regexp {trig v\(a\) val=0\.9 } $deck] [regexp {vvpwrin vpwrin 0 1\.1\n} $deck] [regexp {vvpwr vpwr 0 1\.8\n} $deck] \
         [regexp {alter @va\[pwl\] = \[ 0 0 \$&t1 0 \$&t1e 1\.1 } $deck]
} -result {1 0 1 1 1}

test deck-1.2 {slew thresholds are 20% and 80% of the output's rail} -body {
    set c [pils::cell::load $TAP plain]
    set deck [pils::deck::arc $c [pils::corner::get tt_025C_1v80_lv1v10]]
    regexp {trig v\(x\) val=0\.36 td=\$t1 rise=1 targ v\(x\) val=1\.44 td=\$t1 rise=1} $deck
} -result 1

test deck-1.3 {the window after each edge is the ramp plus 1.5 x delay_limit (5 ns at tt_025C_1v80_lv1v10)} -body {
    set c [pils::cell::load $TAP plain]
    set deck [pils::deck::arc $c [pils::corner::get tt_025C_1v80_lv1v10]]
    list [regexp {let t2 = t1e \+ 7\.5e-09} $deck] [regexp {let ramp = \$sl \* 1\.66666667} $deck]
} -result {1 1}

test deck-1.4 {loops change sources and loads with alter: no reset and no alterparam in any deck} -body {
    set c [pils::cell::load sky130_fd_sc_hd__lpflow_inputiso1p_1 plain]
    set deck [pils::deck::arc $c [pils::corner::get tt_025C_1v80]]
    list [regexp -nocase {\n\s*(reset|alterparam)\M} $deck] [regexp {alter cload_x = \$cl} $deck] [regexp {destroy all} $deck]
} -result {0 1 1}

test deck-1.5 {the side input of each arc is held by alter at the level its state gives} -body {
    set c [pils::cell::load sky130_fd_sc_hd__lpflow_inputiso1p_1 plain]
    set deck [pils::deck::arc $c [pils::corner::get tt_025C_1v80]]
    list [regexp {side state 0 \(!SLEEP\)\n[^@]*alter @vsleep\[pwl\] = \[ 0 0 1 0 \]} $deck] \
         [regexp {side state 0 \(!A\)\n[^@]*alter @va\[pwl\] = \[ 0 0 1 0 \]} $deck]
} -result {1 1}

test deck-1.6 {the latch's arc deck: its four held states are set through the open latch and reached by .nodeset and
               reset, which stand before the first loop and in no loop; the opening arc reads both closing edges} -body {
    set c [pils::cell::load sky130_fd_sc_hd__lpflow_inputisolatch_1 plain]
    set deck [pils::deck::arc $c [pils::corner::get tt_025C_1v80]]
    set loop [string first "\nforeach sl " $deck]
    list [regexp {\n\.nodeset [^\n]*v\(xdut\.a_476_47#\)=\{ns_\d+\}} $deck] [llength [regexp -all -inline {\nreset\n} $deck]] \
         [expr {[string last "\nreset\n" $deck] < $loop}] [llength [regexp -all -inline {echo "held = 1"} $deck]] \
         [regexp {DC state 3: D&!SLEEP_B&!Q\. A transient opens the latch with D at 0} $deck] \
         [llength [regexp -all -inline {echo "close_held = } $deck]] [regexp {save [^\n]*v\(xdut\.a_629_21#\)} $deck]
} -result {1 12 1 4 1 2 1}

test deck-1.7 {a cell without a latch has no .nodeset and no held state} -body {
    set c [pils::cell::load sky130_fd_sc_hd__lpflow_inputiso1p_1 plain]
    set deck [pils::deck::arc $c [pils::corner::get tt_025C_1v80]]
    list [regexp {\.nodeset} $deck] [regexp {held = } $deck]
} -result {0 0}

test deck-2.1 {a template with a placeholder left unfilled fails} -body {
    pils::deck::fill state_op.sp {STATE 0 WHEN 1 ALTERS {} PRINTS {}}
} -returnCodes error -match glob -result {*@RESULTS@ is not filled*}

test deck-2.2 {a value for a placeholder the template lacks fails} -body {
    pils::deck::fill state_op.sp {STATE 0 WHEN 1 ALTERS {} PRINTS {} RESULTS r.txt TEMPERATURE 25}
} -returnCodes error -match glob -result {*has no @TEMPERATURE@*}

test deck-3.1 {product corners: rails, process and temperature from spec/corners.tcl, checked against the name} -body {
    set c [pils::corner::get ss_125C_1v60_lv1v20]
    list [dict get $c process] [dict get $c temperature] [dict get $c rails VPWR] [dict get $c rails VPWRIN] \
         [format %.3g [dict get $c delay_limit]] [dict get $c header units time]
} -result {ss 125 1.60 1.20 1e-08 1e-9}

test deck-3.2 {the kit corner takes its rails from the voltage_map} -body {
    dict get [pils::corner::get tt_025C_1v80] rails VPWRIN
} -result 1.8

test deck-3.8 {with no corner named, every corner of spec/corners.tcl, in its order (what pils models and decks take)} -body {
    set pils::corner::specs {}
    pils::corner::names
} -result {tt_025C_1v80 ss_125C_1v60_lv1v20 tt_025C_1v80_lv1v10 tt_100C_1v80 ss_n40C_1v60}

test deck-3.3 {a corner that spec/corners.tcl lacks fails} -body {
    pils::corner::get ff_n40C_1v95
} -returnCodes error -match glob -result {*no corner ff_n40C_1v95*}

test deck-3.4 {a corner whose temperature is not its name's fails} -body {
    pils::corner::load_spec [case corners_wrong_temperature.tcl] [case limits_ok.tcl]
    pils::corner::get ss_125C_1v60_lv1v20
} -cleanup {
    pils::corner::load_spec
} -returnCodes error -match glob -result {*has temperature 25*}

test deck-3.5 {a corner whose VPB is not its name's VPWR fails} -body {
    pils::corner::load_spec [case corners_wrong_vpb.tcl] [case limits_ok.tcl]
    pils::corner::get ss_125C_1v60_lv1v20
} -cleanup {
    pils::corner::load_spec
} -returnCodes error -match glob -result {*VPB 1.80 V, and its name says 1.6 V*}

test deck-3.6 {a corner whose low rail is not its name's fails} -body {
    pils::corner::load_spec [case corners_wrong_low_rail.tcl] [case limits_ok.tcl]
    pils::corner::get tt_025C_1v80_lv1v10
} -cleanup {
    pils::corner::load_spec
} -returnCodes error -match glob -result {*VPWRIN 1.20 V, and its name says 1.1 V*}

test deck-3.7 {a delay limit that is not positive fails, and so does an unknown limit} -body {
    list [catch {pils::corner::load_spec [case corners_wrong_vpb.tcl] [case limits_negative_delay.tcl]} e1] \
         [string match {*positive number*} $e1] \
         [catch {pils::corner::load_spec [case corners_wrong_vpb.tcl] [case limits_unknown.tcl]} e2] \
         [string match {*slew_limit*} $e2]
} -cleanup {
    pils::corner::load_spec
} -result {1 1 1 1}

test deck-4.1 {an arc that is neither positive nor negative unate is refused by arc.sp} -body {
    set c [pils::cell::load sky130_fd_sc_hd__lpflow_inputiso1p_1 plain]
    dict set c arcs [list [dict merge [lindex [dict get $c arcs] 0] {sense non_unate}]]
    pils::deck::arc $c [pils::corner::get tt_025C_1v80]
} -returnCodes error -match glob -result {*non_unate*}

test deck-4.2 {rise and fall slew thresholds that span different shares are refused (one ramp serves both)} -body {
    set c [pils::cell::load sky130_fd_sc_hd__lpflow_inputiso1p_1 plain]
    set corner [pils::corner::get tt_025C_1v80]
    dict set corner header thresholds slew_lower_threshold_pct_fall 0.1
    pils::deck::arc $c $corner
} -returnCodes error -match glob -result {*span different shares*}

cleanupTests
