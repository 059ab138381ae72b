# Filled decks, without a simulator: thresholds as shares of each pin's own rail, the stop time from
# the specification's delay limit, and loops changed by alter only (design review R3.4).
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

test deck-3.3 {a corner that spec/corners.tcl lacks fails} -body {
    pils::corner::get ff_n40C_1v95
} -returnCodes error -match glob -result {*no corner ff_n40C_1v95*}

cleanupTests
