# ==================================================================================================
# constraint.test: setup and hold by bisection, read and replayed
# ==================================================================================================
source [file join [file dirname [info script]] .. common.tcl]

set LATCH sky130_fd_sc_hd__lpflow_inputisolatch_1

# the one setup point of the committed case: D rising, both slews 10 ps, tt_025C_1v80, kit SPICE
proc case_point {} {
    set r [pils::measure::parse_constraint [slurp [case constraint_results_ok.txt]] case]
    return [lindex [dict get $r points] 0]
}

# a run of KIND with the output at END and EXTREME, and a delay where given
proc run_of {k end extreme {delay {}}} {
    set r [dict create run $k offset 0 q_end $end q_extreme $extreme pass 0]
    if {$delay ne ""} { dict set r delay $delay }
    return $r
}

# ---- the rule ------------------------------------------------------------------------------------

test constraint-1.1 {setup: a delay just inside 1.1 x the reference passes, one just past fails} -body {
    set ref 100e-12
    list [pils::table::constraint_pass setup 1 0 1.8 [run_of 2 1.8 1.8 109.9e-12] $ref] \
         [pils::table::constraint_pass setup 1 0 1.8 [run_of 2 1.8 1.8 110.1e-12] $ref]
} -result {1 0}

test constraint-1.2 {setup: Q must end within 10% of its new level (1.62 V rising, 0.18 V falling), in both senses} -body {
    list [pils::table::constraint_pass setup 1 0 1.8 [run_of 2 1.621 1.8 1e-10] 1e-10] \
         [pils::table::constraint_pass setup 1 0 1.8 [run_of 2 1.619 1.8] 1e-10] \
         [pils::table::constraint_pass setup 0 0 1.8 [run_of 2 0.179 0 1e-10] 1e-10] \
         [pils::table::constraint_pass setup 0 0 1.8 [run_of 2 0.181 0] 1e-10]
} -result {1 0 1 0}

test constraint-1.3 {hold: Q keeps its old level within 10% over the whole run, stored 0 and stored 1} -body {
    list [pils::table::constraint_pass hold 1 0 1.8 [run_of 2 0 0.179] 0] \
         [pils::table::constraint_pass hold 1 0 1.8 [run_of 2 0 0.181] 0] \
         [pils::table::constraint_pass hold 0 0 1.8 [run_of 2 1.8 1.621] 0] \
         [pils::table::constraint_pass hold 0 0 1.8 [run_of 2 1.8 1.619] 0]
} -result {1 0 1 0}

test constraint-1.4 {setup: a run that takes the new level and prints no delay fails} -body {
    pils::table::constraint_pass setup 1 0 1.8 [run_of 2 1.8 1.8] 1e-10
} -returnCodes error -match glob -result {*gives no delay*}

# ---- the bisection replayed ----------------------------------------------------------------------

test constraint-2.1 {the committed setup point replays to its printed value, 5.957 ps, one step of 1.986 ps from its failing end} -body {
    set p [case_point]
    lassign [pils::table::constraint_value $p 1 0 1.8 [dict get $p reach] case] v f
    list [format %.4g [expr {$v * 1e12}]] [format %.4g [expr {($v - $f) * 1e12}]]
} -result {5.957 1.986}

test constraint-2.2 {a bracket whose ends agree fails: both pass, and both fail} -body {
    set p [case_point]
    set runs [dict get $p runs]
    set both [lreplace $runs 1 1 [dict merge [lindex $runs 1] {q_end 1.8 delay 8.9e-11 pass 1}]]
    set none [lreplace $runs 0 0 [dict merge [lindex $runs 0] {q_end 0.5 pass 0}]]
    list [catch {pils::table::constraint_value [dict replace $p runs $both] 1 0 1.8 [dict get $p reach] case} e1] $e1 \
         [catch {pils::table::constraint_value [dict replace $p runs [lreplace $none 0 0 [dict remove [lindex $none 0] delay]]] 1 0 1.8 [dict get $p reach] case} e2] $e2
} -match glob -result {1 {*ends agree: both pass*} 1 {*passing end the output does not take the new level*}}

test constraint-2.3 {a deck's pass flag that the rule does not give fails} -body {
    set p [case_point]
    set runs [dict get $p runs]
    set bad [lreplace $runs 3 3 [dict merge [lindex $runs 3] {delay 1e-10}]]
    pils::table::constraint_value [dict replace $p runs $bad] 1 0 1.8 [dict get $p reach] case
} -returnCodes error -match glob -result {*run 3: the deck's pass flag 1 disagrees with the rule (0)*}

test constraint-2.4 {a run away from the bracket's midpoint fails, and a bracket other than the corner's} -body {
    set p [case_point]
    set runs [dict get $p runs]
    set moved [lreplace $runs 4 4 [dict merge [lindex $runs 4] {offset 3e-10}]]
    list [catch {pils::table::constraint_value [dict replace $p runs $moved] 1 0 1.8 [dict get $p reach] case} e1] $e1 \
         [catch {pils::table::constraint_value $p 1 0 1.8 [expr {2 * [dict get $p reach]}] case} e2] $e2
} -match glob -result {1 {*run 4 is at 3e-10 s, and the bisection asks for*} 1 {*half width*}}

test constraint-2.5 {a printed value that is not the last passing end fails, and too few runs} -body {
    set p [case_point]
    list [catch {pils::table::constraint_value [dict replace $p value 3.97137e-12] 1 0 1.8 [dict get $p reach] case} e1] $e1 \
         [catch {pils::table::constraint_value [dict replace $p runs [lrange [dict get $p runs] 0 end-1]] 1 0 1.8 [dict get $p reach] case} e2] $e2
} -match glob -result {1 {*value 3.97137e-12 s is not the bisection's*} 1 {*11 runs, and the bisection takes 12*}}

test constraint-2.6 {the push-out limit moves the value: with the last passing run's delay 11% over the reference it fails} -body {
    set p [case_point]
    set runs [dict get $p runs]
    set ref [dict get [lindex $runs 0] delay]
    # run 11 is the last step and passed; push its delay just past the limit
    set slow [lreplace $runs 11 11 [dict merge [lindex $runs 11] [dict create delay [expr {1.11 * $ref}]]]]
    pils::table::constraint_value [dict replace $p runs $slow] 1 0 1.8 [dict get $p reach] case
} -returnCodes error -match glob -result {*run 11: the deck's pass flag 1 disagrees with the rule (0)*}

# ---- reading the deck's results ------------------------------------------------------------------

test constraint-3.1 {the committed results read: one setup point of 12 runs} -body {
    set r [pils::measure::parse_constraint [slurp [case constraint_results_ok.txt]] case]
    set p [lindex [dict get $r points] 0]
    list [llength [dict get $r points]] [dict get $p kind] [dict get $p edge] [llength [dict get $p runs]] [dict get $p value]
} -result {1 setup rise 12 5.95706e-12}

test constraint-3.2 {a garbled number, a missing pass, a missing value and a missing pils_done each fail} -body {
    set out {}
    foreach f {garbled no_pass no_value no_done} {
        lappend out [catch {pils::measure::parse_constraint [slurp [case constraint_results_$f.txt]] $f} e] [string range $e 0 40]
    }
    set out
} -match glob -result {1 {pils: garbled: 'q_end = 1.8V' does not gi} 1 {pils: no_pass: run 4 lacks pass} 1 {pils: no_value: setup point lacks value} 1 {pils: no_done: the deck ended without pil}}

test constraint-3.3 {a table with a point missing fails, and one printed twice} -body {
    set c [pils::cell::load $LATCH plain]
    set corner [pils::corner::get tt_025C_1v80]
    set r [pils::measure::parse_constraint [slurp [case constraint_results_ok.txt]] case]
    set p [lindex [dict get $r points] 0]
    list [catch {pils::table::constraint_tables $c $corner $r} e1] $e1 \
         [catch {pils::table::constraint_tables $c $corner [dict create points [list $p $p]]} e2] $e2
} -match glob -result {1 {*no setup of the rise data edge at related_pin_transition 0.01, constrained_pin_transition 0.5*} 1 {*setup rise at (0, 0) was printed twice*}}

test constraint-3.4 {a constraint result keeps every run through the result cache's JSON} -body {
    set r [pils::measure::parse_constraint [slurp [case constraint_results_ok.txt]] case]
    dict set r key k
    dict set r deck d
    dict set r transients 12
    dict set r peak_rss_kb 1
    set back [json::json2dict [pils::run::to_json $r [pils::run::schema constraint]]]
    set p [lindex [dict get $back points] 0]
    list [llength [dict get $p runs]] [dict get [lindex [dict get $p runs] 0] delay] [dict get $p fail_offset]
} -result {12 8.93682e-11 3.97137e-12}

# ---- the deck ------------------------------------------------------------------------------------

test constraint-4.1 {the deck: D at 50% of VPWR, SLEEP_B falling, Q loaded with the delay grid's lightest load, 12 runs a point} -body {
    set c [pils::cell::load $LATCH plain]
    set deck [pils::deck::constraint $c [pils::corner::get tt_025C_1v80]]
    list [regexp {trig v\(d\) val=0\.9 td=\$ds_s rise=1 targ v\(q\) val=0\.9 td=\$ds_s rise=1} $deck] \
         [regexp {let c_ok = c_d le 1\.1 \* \$c_ref} $deck] \
         [regexp {cload_q q 0 5e-16} $deck] [regexp {foreach c_k 0 1 2 3 4 5 6 7 8 9 10 11\n} $deck] \
         [regexp {alter @vsleep_b\[pwl\] = \[ 0 1\.8 \$&ce 1\.8 \$&cee 0 \]} $deck] \
         [llength [regexp -all -inline {\nforeach sr } $deck]]
} -result {1 1 1 1 1 4}

test constraint-4.2 {setup places D before the closing edge, hold after it; the bracket reaches a quarter of delay_limit past the ramps} -body {
    set c [pils::cell::load $LATCH plain]
    set deck [pils::deck::constraint $c [pils::corner::get tt_025C_1v80]]
    list [regexp {setup_falling rise_constraint[^\n]*\n(?:[^\n]*\n)*?      let td = \$tc_s - c_x} $deck] \
         [regexp {hold_falling fall_constraint[^\n]*\n(?:[^\n]*\n)*?      let td = \$tc_s \+ c_x} $deck] \
         [regexp {let reach = \(ramp_e \+ ramp_d\) / 2 \+ 1e-09} $deck]
} -result {1 1 1}

test constraint-4.3 {a cell with no latch_group has no constraint deck} -body {
    pils::deck::constraint [pils::cell::load sky130_fd_sc_hd__lpflow_inputiso1p_1 plain] [pils::corner::get tt_025C_1v80]
} -returnCodes error -match glob -result {*has no latch_group*}

cleanupTests
