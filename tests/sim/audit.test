# ==================================================================================================
# audit.test: the audit's rules on a library of its own, and the kit at tt_025C_1v80
# ==================================================================================================
source [file join [file dirname [info script]] .. common.tcl]

set TAP   sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2
set ISO   sky130_fd_sc_hd__lpflow_inputiso1p_1
set LATCH sky130_fd_sc_hd__lpflow_inputisolatch_1
set CASE_CORNER tt_025C_1v80_lv1v10

# tests/cases/audit_cells.lib with its floor filled and each PATTERN REPLACEMENT pair applied where
# it matches exactly once, audited with 2 workers
proc audit_case {name floor args} {
    set text [string map [list @FLOOR@ $floor] [slurp [case audit_cells.lib]]]
    foreach {from to} $args {
        if {[regsub -all $from $text $to text] != 1} { error "audit_cells.lib does not match '$from' exactly once" }
    }
    set path [file join [tcltest::temporaryDirectory] audit_$name sky130_fd_sc_hd__$::CASE_CORNER.lib]
    spit $path $text
    return [pils::audit::audit [list $::CASE_CORNER $path] [list $::TAP $::ISO $::LATCH] 2]
}

proc brief {f} { return [list [string map {sky130_fd_sc_hd__ ""} [dict get $f cell]] [dict get $f pin] [dict get $f attribute] [dict get $f declared]] }

# The case audited once with the kit's declared floor, and the floor that pils::shifter measures
# at the case's corner; the tests that need them fail, one by one, if that audit does.
proc first {} {
    if {![info exists ::FIRST]} { set ::FIRST [audit_case first 1.2] }
    return $::FIRST
}
proc floor {} {
    foreach a [dict get [first] audits] { if {[dict size [dict get $a shifter]]} { return [format %.6f [dict get $a shifter floor]] } }
    error "the case's shifter was not measured"
}

test audit-sim-1.1 {the case with every value as measured gives no finding} -body {
    dict get [audit_case right [floor]] findings
} -result {}

test audit-sim-1.2 {a wrong related_power_pin gives one finding: A of the shifter is on VPWRIN, not VPWR} -body {
    set f [dict get [audit_case power [floor] {related_power_pin : "VPWRIN";} {related_power_pin : "VPWR";}] findings]
    list [llength $f] [brief [lindex $f 0]] [dict get [lindex $f 0] measured]
} -result {1 {lpflow_lsbuf_lh_hl_isowell_tap_2 A related_power_pin VPWR} VPWRIN}

test audit-sim-1.3 {a level_shifter_type of LH only gives one finding: the shifter also works with its input above VPWR} -body {
    set f [dict get [audit_case type [floor] {level_shifter_type : "HL_LH";} {level_shifter_type : "LH";}] findings]
    list [llength $f] [brief [lindex $f 0]] [string match HL_LH:* [dict get [lindex $f 0] measured]]
} -result {1 {lpflow_lsbuf_lh_hl_isowell_tap_2 X level_shifter_type LH} 1}

test audit-sim-1.4 {an input_voltage_range floor 0.2 V below the measured one gives one finding} -body {
    set low [format %.6f [expr {[floor] - 0.2}]]
    set f [dict get [audit_case floor $low] findings]
    list [llength $f] [lrange [brief [lindex $f 0]] 0 2] [expr {[dict get [lindex $f 0] declared] eq "[format %.3f $low] to 2.100"}] \
         [string match "floor [format %.3f [floor]] *" [dict get [lindex $f 0] measured]]
} -result {1 {lpflow_lsbuf_lh_hl_isowell_tap_2 A input_voltage_range} 1 1}

test audit-sim-1.5 {a latch whose isolation_cell_enable_pin is D gives one finding: SLEEP_B=0 holds Q, D holds nothing} -body {
    set r [audit_case enable [floor] \
        {(pin \("D"\) \{\s*direction : "input";\s*)isolation_cell_data_pin} {\1isolation_cell_enable_pin} \
        {(pin \("SLEEP_B"\) \{\s*direction : "input";\s*)isolation_cell_enable_pin} {\1isolation_cell_data_pin}]
    set f [dict get $r findings]
    list [llength $f] [brief [lindex $f 0]] [dict get [lindex $f 0] measured]
} -result {1 {lpflow_inputisolatch_1 D isolation_cell_enable_pin {D true}} {SLEEP_B=0 holds Q}}

test audit-sim-1.6 {a clamp of the wrong level gives one finding: X is 1 with SLEEP=1, the function says 0} -body {
    set f [dict get [audit_case clamp [floor] {function : "\(A\) \| \(SLEEP\)";} {function : "(A\&!SLEEP)";}] findings]
    list [llength $f] [brief [lindex $f 0]] [dict get [lindex $f 0] measured]
} -result {1 {lpflow_inputiso1p_1 X {clamp (SLEEP=1)} {0 (function (A&!SLEEP))}} {1.800 V held 0 ns with A at mid-rail; 1.800 V held 0 ns with A floating}}

test audit-sim-1.7 {tests/cases/audit_below_floor.lib (every supply at 1.05 V, ss/-40 C): the shifter fails with VPWRIN at
                    VPWR, so its level_shifter_type and input_voltage_range findings give that reason, unsafe, and no direction} -body {
    set path [file join [tcltest::temporaryDirectory] audit_below sky130_fd_sc_hd__ss_n40C_1v28.lib]
    spit $path [slurp [case audit_below_floor.lib]]
    set r [pils::audit::audit [list ss_n40C_1v28 $path] [list $TAP] 2]
    set out {}
    foreach f [dict get $r findings] {
        if {[dict get $f rule] ne "level_shifter"} continue
        lappend out [list [dict get $f attribute] [dict get $f declared] [dict get $f sense] \
            [string match {none: with VPWRIN at VPWR (1.050 V) X * so VPWR lies at or below the floor of VPWRIN} [dict get $f measured]]]
    }
    set out
} -result {{input_voltage_range {1.200 to 2.100} unsafe 1} {level_shifter_type HL_LH unsafe 1}}

# ---- the clamp against a second route --------------------------------------------------------------

proc read_op {text where log} {
    set out [dict create bench audit_clamp_op]
    foreach l [pils::measure::lines $text $where audit_clamp_op] {
        lassign $l n name value
        if {$name ne "level"} { pils::measure::Fail $where "line $n is not a level" }
        dict set out level [pils::measure::Number $where $name $value]
    }
    return $out
}
pils::run::bench audit_clamp_op read_op {obj {level n}}

test audit-sim-2.1 {inputiso1p_1, SLEEP=1: X with A floating (clamp.sp) and with A held at mid-rail by a one-.op deck of the test's own
                    both sit at VPWR, the clamp of A | SLEEP} -body {
    set corner [pils::corner::get $CASE_CORNER]
    set nl [pils::netlist::load $ISO plain]
    set vpwr [dict get $corner rails VPWR]
    set deck [string map [list @CORNER@ $CASE_CORNER @MODELS@ [pils::corner::model_lib] @PROCESS@ [dict get $corner process] \
        @TEMPERATURE@ [dict get $corner temperature] @VPWR@ $vpwr @MID@ [expr {$vpwr / 2}] \
        @NODES@ [join [lmap p [dict get $nl ports] { string tolower $p }]]] [slurp [case audit_clamp_midrail.sp]]]
    set op [lindex [pils::run::batch [list [dict create name test/audit/clamp_op bench audit_clamp_op deck $deck \
        netlist [dict get $nl text] process [dict get $corner process]]] 2] 0]
    foreach a [dict get [first] audits] { if {[dict get $a cell] eq $ISO} { set cases [dict get $a clamp cases] } }
    set floating [dict get [lindex $cases 1] final]
    list [expr {abs($floating - $vpwr) < 0.01}] [expr {abs([dict get $op level] - $vpwr) < 0.01}] \
         [pils::audit::logic $floating $vpwr] [pils::audit::logic [dict get $op level] $vpwr]
} -result {1 1 1 1}

test audit-sim-2.2 {the latch: its hold runs (audit_dc.sp) and its clamp cases (clamp.sp) hold the same levels, 0 and 1} -body {
    foreach a [dict get [first] audits] { if {[dict get $a cell] eq $LATCH} { set l $a } }
    set rail [dict get $l plan rails VPWR]
    set holds {}
    foreach h [dict get $l dc holds] {
        if {[dict get $h pin] eq "SLEEP_B" && [dict get $h level] == 0} {
            lappend holds [lsort -unique [lmap v [dict get $h levels] { pils::audit::logic $v $rail }]]
        }
    }
    set clamps [lmap c [dict get $l clamp cases] { pils::audit::logic [dict get $c final] $rail }]
    list $holds $clamps
} -result {{0 1} {0 0 1 1}}

# ---- the kit -------------------------------------------------------------------------------------

test audit-sim-3.1 {tt_025C_1v80: isowell_4's X never falls, clkinvkapwr_2's VPWR reaches no device, LOWLVPWR sits at VPWR;
                    KAPWR lowered by 0.3 V takes Y of the inverter (A=0) to 1.5 V (an unloaded pfet passes its rail), and
                    VPWR lowered moves no node at all (it reaches nothing)} -body {
    set cells {sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 sky130_fd_sc_hd__lpflow_clkinvkapwr_2}
    set r [pils::audit::audit [pils::audit::files tt_025C_1v80] $cells 2]
    set got {}
    foreach f [dict get $r findings] {
        set k [list [dict get $f rule] [string map {sky130_fd_sc_hd__lpflow_ ""} [dict get $f cell]] [dict get $f pin] [dict get $f attribute]]
        if {$k in {{function lsbuf_lh_isowell_4 X function} {pg_pin clkinvkapwr_2 VPWR pg_pin}
                   {voltage_map lsbuf_lh_isowell_4 LOWLVPWR {voltage_map (LOWLVPWR)}}}} { lappend got $k }
    }
    foreach a [dict get $r audits] { if {[string match *clkinv* [dict get $a cell]]} { set inv $a } }
    set dcr [pils::run::load_result [dict get $inv dc run]]
    set op [lindex [dict get [lindex [dict get $dcr states] 0] ops] [expr {1 + [lsearch [dict get $inv plan moved] KAPWR]}]]
    list [lsort $got] [expr {abs([dict get $op probes 0] - 1.5) < 1e-4}] [expr {[dict get $inv dc moves VPWR] < 1e-6}]
} -result {{{function lsbuf_lh_isowell_4 X function} {pg_pin clkinvkapwr_2 VPWR pg_pin} {voltage_map lsbuf_lh_isowell_4 LOWLVPWR {voltage_map (LOWLVPWR)}}} 1 1}

foreach d [glob -nocomplain -directory [tcltest::temporaryDirectory] audit_*] { file delete -force $d }
cleanupTests
