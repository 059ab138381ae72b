# ==================================================================================================
# constraint.test: the latch's setup and hold in ngspice
# ==================================================================================================
source [file join [file dirname [info script]] .. common.tcl]

set LATCH sky130_fd_sc_hd__lpflow_inputisolatch_1

# The constraint deck of the latch at one grid point: both slews 10 ps, kit SPICE, tt_025C_1v80.
# Returns {c corner tables}, tables as pils::table::constraint_tables gives them (ns).
proc one_point {} {
    global LATCH
    set keep [pils::table::grid $LATCH]
    pils::table::set_grid $LATCH [dict merge $keep {related_pin_transition {0.01 0.5} constrained_pin_transition {0.01 0.5}}]
    set corner [pils::corner::get tt_025C_1v80]
    set c [pils::cell::load $LATCH plain]
    set deck [pils::deck::constraint $c $corner]
    # the first entry of each table: a deck cut to one point of each kind and edge
    regsub -all {foreach sr 1e-11 5e-10\n  foreach sc 1e-11 5e-10\n} $deck "foreach sr 1e-11\n  foreach sc 1e-11\n" deck
    set job [dict create name test/constraint bench constraint deck $deck netlist [dict get $c netlist text] process tt]
    set r [lindex [pils::run::batch [list $job] 1] 0]
    pils::table::set_grid $LATCH [dict merge $keep {related_pin_transition {0.01} constrained_pin_transition {0.01}}]
    catch {pils::table::constraint_tables $c $corner $r} tables
    pils::table::set_grid $LATCH $keep
    return [list $c $corner $tables]
}

# The second simulation (tests/cases/isolatch_constraint_second.sp) of one kind and data edge: D's
# 50% point at the found value and one bisection step outside it. Returns {{q_end q_hi q_lo ?delay?}
# ...} for the reference (D 1 ns ahead of the closing edge), inside and outside.
proc second {kind edge value fail} {
    set rise [expr {$edge eq "rise"}]
    set close 4e-9
    set sign [expr {$kind eq "setup" ? -1 : 1}]
    set times [list [expr {$close - 1e-9}] [expr {$close + $sign * $value}] [expr {$close + $sign * $fail}]]
    set deck [string map [list @MODELS@ [pils::corner::model_lib] @FROM@ [expr {$rise ? 0 : 1.8}] @TO@ [expr {$rise ? 1.8 : 0}] \
        @TIMES@ [join [lmap t $times { format %.9g $t }]] @NEW_TEST@ [expr {$rise ? "q_end gt 1.62" : "q_end lt 0.18"}] \
        @EDGE@ $edge] [slurp [case isolatch_constraint_second.sp]]]
    set dir [file join [tcltest::temporaryDirectory] second_${kind}_$edge]
    file mkdir $dir
    spit [file join $dir probe.sp] $deck
    spit [file join $dir netlist.spice] [pils::netlist::subckt_text [pils::netlist::kit_spice] $::LATCH]
    set log [exec env -C $dir SPICE_USERINIT_DIR=[file dirname [pils::run::spiceinit]] ngspice -b probe.sp 2>@1]
    set out {}
    foreach k {0 1 2} {
        if {![regexp "case = $k q_end = (\\S+) q_hi = (\\S+) q_lo = (\\S+)" $log -> e h l]} { error "the second simulation printed no case $k:\n$log" }
        set row [dict create q_end $e q_hi $h q_lo $l]
        if {[regexp "case = $k delay = (\\S+)" $log -> d]} { dict set row delay $d }
        lappend out $row
    }
    file delete -force $dir
    return $out
}

# the rule, written apart from pils::table::constraint_pass: setup takes the new level within 10%
# with at most 10% push-out over the reference, hold keeps the old level within 10% throughout
proc meets {kind edge row ref} {
    set rise [expr {$edge eq "rise"}]
    if {$kind eq "setup"} {
        set there [expr {$rise ? [dict get $row q_end] > 1.62 : [dict get $row q_end] < 0.18}]
        return [expr {$there && [dict get $row delay] <= 1.1 * [dict get $ref delay]}]
    }
    return [expr {$rise ? [dict get $row q_hi] < 0.18 : [dict get $row q_lo] > 1.62}]
}

set point [one_point]

test constraint-sim-1.1 {tt/25 C, 10 ps slews, 0.5 fF, kit SPICE: the four tables' first entries are measured} -body {
    lassign $point c corner tables
    lsort [dict keys $tables]
} -result {{hold fall} {hold rise} {setup fall} {setup rise}}

foreach {n kind edge} {2 setup rise 3 setup fall 4 hold rise 5 hold fall} {
    test constraint-sim-1.$n "$kind of the $edge D edge: a second simulation meets the rule with D at the value, and not one bisection step outside" -body {
        lassign $point c corner tables
        set t [dict get $tables [list $kind $edge]]
        set v [expr {[lindex [dict get $t values] 0 0] * 1e-9}]
        set f [expr {[lindex [dict get $t fail] 0 0] * 1e-9}]
        lassign [second $kind $edge $v $f] ref inside outside
        list [meets $kind $edge $inside $ref] [meets $kind $edge $outside $ref] [expr {abs($v - $f) < 5e-12}]
    } -result {1 0 1}
}

test constraint-sim-2.1 {reported, not gated: the sign of each first entry against the kit's shipped tt_025C_1v80 table} -body {
    lassign $point c corner tables
    set g [pils::kit::cell_group [pils::kit::kit_file tt_025C_1v80] $LATCH]
    set kit {}
    foreach pin [pils::kit::find_all [lindex $g 3] group pin] {
        foreach t [pils::kit::find_all [lindex $pin 3] group timing] {
            set type [string trim [pils::kit::attr [lindex $t 3] timing_type {}] \"]
            if {$type ni {setup_falling hold_falling}} continue
            foreach edge {rise fall} {
                set tab [pils::kit::find_one [lindex $t 3] group ${edge}_constraint]
                set values [pils::kit::find_one [lindex $tab 3] complex values]
                dict set kit [list [string map {_falling ""} $type] $edge] [string trim [lindex [split [lindex $values 2 0] ,] 0]]
            }
        }
    }
    set out {}
    foreach k {{setup rise} {setup fall} {hold rise} {hold fall}} {
        set mine [lindex [dict get $tables $k values] 0 0]
        set theirs [dict get $kit $k]
        puts [format "    %s %s at (0.01, 0.01) ns: PILS %.4f ns, kit %.4f ns, %s sign" {*}$k $mine $theirs \
            [expr {($mine < 0) == ($theirs < 0) ? "same" : "other"}]]
        lappend out [expr {$mine < 0 ? "-" : "+"}]
    }
    set out
} -match glob -result *

cleanupTests
