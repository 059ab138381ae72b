# ==================================================================================================
# sta_leakage.test: what OpenSTA counts of the written leakage
# ==================================================================================================
# OpenSTA's report_power counts only the leakage_power groups of primary_power pg_pins. For each
# committed Liberty sample (the same files as build/lib) and each `when` state, set by case analysis,
# OpenSTA's leakage must equal the sum of that state's primary_power groups within 1%, so that a change
# in either is seen. The n-well groups and clkinvkapwr_2's backup_power KAPWR groups are left out. The
# isolation latch's `when` states name Q, and OpenSTA weighs them by duty under any case analysis.
source [file join [file dirname [info script]] .. common.tcl]

proc samples {} {
    set out {}
    foreach path [lsort [glob -directory [file join $::pils::root liberty] */*/*.lib]] {
        lappend out [list [lindex [file split $path] end-2] [file rootname [file tail $path]] $path]
    }
    return $out
}

# {OpenSTA primary total} per `when` state of the file, in W.
proc sta_against_groups {flavour cell path} {
    set c [pils::cell::load $cell $flavour]
    set lib [pils::leakage::liberty $path $cell]
    set pu [dict get $lib header units leakage_power]
    set cases [dict get $c states]
    set sta [pils::leakage::sta_leakage $path $c $cases]
    set out {}
    foreach st $cases v $sta {
        set w [pils::cell::when_text $st]
        set primary 0.0
        set total 0.0
        foreach l [dict get $lib leakage] {
            if {[dict get $l when] ne $w} continue
            set total [expr {$total + [dict get $l value] * $pu}]
            if {[dict get $c pg [dict get $l pg_pin]] eq "primary_power"} { set primary [expr {$primary + [dict get $l value] * $pu}] }
        }
        lappend out [list $w $v $primary $total]
    }
    return $out
}

# A latch's `when` states name its output, which case analysis does not set through the latch:
# OpenSTA weighs each state by duty whatever the case, and fills what no `when` covers with
# cell_leakage_power (pils::leakage::duty_leakage).
set n 0
foreach s [samples] {
    lassign $s flavour cell path
    incr n
    if {[pils::cell::is_latch [pils::cell::load $cell $flavour]]} {
        test sta-leakage-1.$n "$flavour [file tail [file dirname $path]] [string map {sky130_fd_sc_hd__ {}} $cell]: under each state's case analysis OpenSTA's leakage is the duty-weighted sum within 1%" -body {
            set c [pils::cell::load $cell $flavour]
            set lib [pils::leakage::liberty $path $cell]
            set weighted [expr {[lindex [pils::leakage::duty_leakage $c $lib] 0] * [dict get $lib header units leakage_power]}]
            set bad {}
            foreach r [sta_against_groups $flavour $cell $path] {
                lassign $r w v primary total
                if {abs($v - $weighted) > 0.01 * $weighted} { lappend bad [list $w $v $weighted] }
            }
            set bad
        } -result {}
        continue
    }
    test sta-leakage-1.$n "$flavour [file tail [file dirname $path]] [string map {sky130_fd_sc_hd__ {}} $cell]: OpenSTA's leakage of each state is its primary_power groups' sum within 1%" -body {
        set bad {}
        foreach r [sta_against_groups $flavour $cell $path] {
            lassign $r w v primary total
            if {abs($v - $primary) > 0.01 * abs($primary)} { lappend bad [list $w $v $primary] }
        }
        set bad
    } -result {}
}

test sta-leakage-2.1 {the n-well's groups are what OpenSTA leaves out: inputiso1p_1, c, tt_025C_1v80, A&!SLEEP} -body {
    set path [file join $::pils::root liberty c tt_025C_1v80 sky130_fd_sc_hd__lpflow_inputiso1p_1.lib]
    foreach r [sta_against_groups c sky130_fd_sc_hd__lpflow_inputiso1p_1 $path] {
        if {[lindex $r 0] eq "A&!SLEEP"} { lassign $r w v primary total }
    }
    # VPWR 0.0002091248 nW is counted, VPB 0.004048448 nW is not
    list [expr {abs($v - 0.0002091248e-9) < 1e-3 * 0.0002091248e-9}] [expr {$v < 0.1 * $total}]
} -result {1 1}

test sta-leakage-2.2 {VPB declared primary_power instead of nwell changes OpenSTA's figure, so the test sees a change in either} -body {
    set src [file join $::pils::root liberty c tt_025C_1v80 sky130_fd_sc_hd__lpflow_inputiso1p_1.lib]
    set path [file join [tcltest::temporaryDirectory] sky130_fd_sc_hd__lpflow_inputiso1p_1.lib]
    set text [slurp $src]
    set from "pg_pin (VPB) \{\n      pg_type : nwell;"
    if {[string first $from $text] < 0} { error "the sample has no nwell pg_pin VPB" }
    spit $path [string map [list $from "pg_pin (VPB) \{\n      pg_type : primary_power;"] $text]
    set c [pils::cell::load sky130_fd_sc_hd__lpflow_inputiso1p_1 c]
    set before [pils::leakage::sta_leakage $src $c [list {A 1 SLEEP 0}]]
    set after [pils::leakage::sta_leakage $path $c [list {A 1 SLEEP 0}]]
    # 0.0002091248 nW of VPWR alone, then 0.0042575728 nW with VPB's 0.004048448 nW
    list [expr {abs($before - 0.2091248e-12) < 1e-3 * 0.2091248e-12}] [expr {abs($after - 4.2575728e-12) < 1e-3 * 4.2575728e-12}]
} -cleanup {
    file delete $path
} -result {1 1}

test sta-leakage-2.4 {clkinvkapwr_2, c, tt_025C_1v80: OpenSTA counts nothing of it, since KAPWR is backup_power and VPWR, its only primary_power pg_pin, reaches no device} -body {
    set path [file join $::pils::root liberty c tt_025C_1v80 sky130_fd_sc_hd__lpflow_clkinvkapwr_2.lib]
    set lib [pils::leakage::liberty $path sky130_fd_sc_hd__lpflow_clkinvkapwr_2]
    set out {}
    foreach r [sta_against_groups c sky130_fd_sc_hd__lpflow_clkinvkapwr_2 $path] {
        lassign $r w v primary total
        set kapwr 0.0
        foreach l [dict get $lib leakage] {
            if {[dict get $l when] eq $w && [dict get $l pg_pin] eq "KAPWR"} { set kapwr [dict get $l value] }
        }
        lappend out $w [expr {$v == 0}] [expr {$primary == 0}] [expr {$kapwr > 0 && $total > 0}]
    }
    set out
} -result {!A 1 1 1 A 1 1 1}

test sta-leakage-2.5 {KAPWR declared primary_power instead of backup_power: OpenSTA then counts its group (0.000109414 nW at !A), so the backup_power pg_type is what drops it} -body {
    set src [file join $::pils::root liberty c tt_025C_1v80 sky130_fd_sc_hd__lpflow_clkinvkapwr_2.lib]
    set path [file join [tcltest::temporaryDirectory] sky130_fd_sc_hd__lpflow_clkinvkapwr_2.lib]
    set text [slurp $src]
    set from "pg_pin (KAPWR) \{\n      pg_type : backup_power;"
    if {[string first $from $text] < 0} { error "the sample has no backup_power pg_pin KAPWR" }
    spit $path [string map [list $from "pg_pin (KAPWR) \{\n      pg_type : primary_power;"] $text]
    set c [pils::cell::load sky130_fd_sc_hd__lpflow_clkinvkapwr_2 c]
    set before [pils::leakage::sta_leakage $src $c [list {A 0}]]
    set after [pils::leakage::sta_leakage $path $c [list {A 0}]]
    list [expr {$before == 0}] [expr {abs($after - 0.109414e-12) < 1e-3 * 0.109414e-12}]
} -cleanup {
    file delete $path
} -result {1 1}

test sta-leakage-2.6 {at duty 0.5 OpenSTA fills each state whose primary_power groups are 0 with cell_leakage_power: clkinvkapwr_2 gets its whole 0.004115491 nW; with VPWR's groups at 1e-9 nW it gets 1e-9 nW} -body {
    set src [file join $::pils::root liberty c tt_025C_1v80 sky130_fd_sc_hd__lpflow_clkinvkapwr_2.lib]
    set path [file join [tcltest::temporaryDirectory] sky130_fd_sc_hd__lpflow_clkinvkapwr_2.lib]
    set text [slurp $src]
    set from "related_pg_pin : VPWR;\n      value : 0;"
    if {[regexp -all -- $from $text] != 2} { error "the sample has not two VPWR groups at 0" }
    spit $path [string map [list $from "related_pg_pin : VPWR;\n      value : 1e-09;"] $text]
    set c [pils::cell::load sky130_fd_sc_hd__lpflow_clkinvkapwr_2 c]
    set cell [dict get [pils::leakage::liberty $src sky130_fd_sc_hd__lpflow_clkinvkapwr_2] cell_leakage_power]
    set before [pils::leakage::sta_leakage $src $c [list {}]]
    set after [pils::leakage::sta_leakage $path $c [list {}]]
    list $cell [expr {abs($before - $cell * 1e-9) < 1e-3 * $cell * 1e-9}] [expr {abs($after - 1e-18) < 1e-3 * 1e-18}]
} -cleanup {
    file delete $path
} -result {0.004115491 1 1}

# OpenSTA's leakage (W) of one latch instance with the inputs at duty 0.5 but DUTY {PORT DUTY}.
proc latch_duty {path duties} {
    set dir [file join [tcltest::temporaryDirectory] latch_duty]
    file mkdir $dir
    spit [file join $dir top.v] "module top (D, SLEEP_B, Q);\n  input D, SLEEP_B;\n  output Q;\n  sky130_fd_sc_hd__lpflow_inputisolatch_1 u1 (.D(D), .SLEEP_B(SLEEP_B), .Q(Q));\nendmodule\n"
    set s [list "read_liberty [file normalize $path]" "read_verilog top.v" "link_design top" \
        "create_clock -name clk -period 10" "set_power_activity -input -activity 0.1 -duty 0.5"]
    dict for {port d} $duties { lappend s "set_power_activity -input_ports $port -activity 0.1 -duty $d" }
    lappend s "report_power -instances \[get_cells u1\] -digits 8"
    spit [file join $dir duty.tcl] "[join $s \n]\n"
    set text [exec env -C $dir sta -no_init -no_splash -exit duty.tcl 2>@1]
    file delete -force $dir
    if {![regexp -line {^\s*\S+\s+\S+\s+(\S+)\s+\S+\s+u1$} $text -> leak]} { error "sta gave no leakage: $text" }
    return $leak
}

test sta-leakage-3.1 {isolatch_1, c, tt_025C_1v80: Q takes the duty of D; at duty 1 on D OpenSTA gives half of D&!SLEEP_B&Q and half of D&SLEEP_B&Q (VPWR), where an independent Q at 0.5 would add cell_leakage_power} -body {
    set path [file join $::pils::root liberty c tt_025C_1v80 sky130_fd_sc_hd__lpflow_inputisolatch_1.lib]
    set lib [pils::leakage::liberty $path sky130_fd_sc_hd__lpflow_inputisolatch_1]
    set pu [dict get $lib header units leakage_power]
    set vpwr {}
    foreach e [dict get $lib leakage] {
        if {[dict get $e pg_pin] eq "VPWR"} { dict set vpwr [dict get $e when] [expr {[dict get $e value] * $pu}] }
    }
    set tied [expr {0.5 * [dict get $vpwr D&!SLEEP_B&Q] + 0.5 * [dict get $vpwr D&SLEEP_B&Q]}]
    set free [expr {0.25 * ([dict get $vpwr D&!SLEEP_B&!Q] + [dict get $vpwr D&!SLEEP_B&Q] + [dict get $vpwr D&SLEEP_B&Q]) + 0.25 * [dict get $lib cell_leakage_power] * $pu}]
    set v [latch_duty $path {D 1.0}]
    list [expr {abs($v - $tied) <= 0.01 * $tied}] [expr {abs($v - $free) > 0.5 * $free}]
} -result {1 1}

test sta-leakage-2.3 {sta on a Liberty file it cannot read fails} -body {
    set path [file join [tcltest::temporaryDirectory] broken.lib]
    spit $path "library (broken) \{\n  cell (\"x\") \{\n"
    pils::leakage::sta_leakage $path [pils::cell::load sky130_fd_sc_hd__lpflow_inputiso1p_1 plain] [list {}]
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*sta*}

cleanupTests
