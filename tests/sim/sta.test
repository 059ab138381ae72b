# ==================================================================================================
# sta.test: the two-domain block in OpenSTA, ngspice and Yosys
# ==================================================================================================
source [file join [file dirname [info script]] .. common.tcl]

set CELLS {sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 sky130_fd_sc_hd__lpflow_inputiso1p_1
           sky130_fd_sc_hd__lpflow_isobufsrc_8 sky130_fd_sc_hd__lpflow_clkinvkapwr_2}
set LATCH sky130_fd_sc_hd__lpflow_inputisolatch_1

# The committed samples of CORNER (c), with LATCH's file for the latch where given.
proc sample_libs {corner {latch {}}} {
    set libs {}
    foreach c $::CELLS { dict set libs $c [file join $::pils::root liberty c $corner $c.lib] }
    if {$latch ne ""} { dict set libs $::LATCH $latch }
    return $libs
}

proc timed_at {corner {latch {}}} { return [pils::sta::time_corner $corner c [sample_libs $corner $latch] [pils::sta::spec]] }

proc chain {t name fe} {
    foreach c [dict get $t chains $name] { if {[dict get $c from_edge] eq $fe} { return $c } }
    error "no chain $name $fe"
}

# the table of CELL's timing group from RELATED to PIN, named KIND (cell_rise, cell_fall)
proc table_of {path cell related pin kind} {
    set g [pils::kit::cell_group $path $cell]
    set p [pils::kit::find_one [lindex $g 3] group pin $pin]
    foreach t [pils::kit::find_all [lindex $p 3] group timing] {
        if {[string trim [pils::kit::attr [lindex $t 3] related_pin {}] "\""] ne $related} continue
        set tab [pils::kit::find_one [lindex $t 3] group $kind]
        set template [lindex $tab 2 0]
        set lib [pils::kit::parse [lindex [pils::kit::header_text $path] 1]]
        set tt [pils::kit::find_one $lib group lu_table_template $template]
        set out {}
        foreach k {index_1 index_2} {
            set v [lindex [pils::kit::find_one [lindex $tt 3] complex $k] 2 0]
            dict set out $k [split [string map {{ } {}} [string trim $v \"]] ,]
        }
        set rows [lindex [pils::kit::find_one [lindex $tab 3] complex values] 2]
        dict set out values [lmap r $rows { split [string map {{ } {}} [string trim $r \"]] , }]
        return $out
    }
    error "$cell has no timing from $related to $pin"
}

# ---- OpenSTA -------------------------------------------------------------------------------------

test sta-sim-1.1 {tt_025C_1v80, c samples, latch not written: three parts timed, every arc equal to its IOPATH, the SDF read back unchanged} -body {
    set t [timed_at tt_025C_1v80]
    list [lmap i [dict get $t timed] { dict get $i name }] [dict get $t sdf_arcs] [dict get $t sdf_worst] \
        [expr {[dict get $t readback_worst] <= 4e-6}]
} -result {{{A_L to x_isosrc} {q_latch to Y} {SLEEP to x_isosrc}} 10 0.0 1}

test sta-sim-1.2 {one path against a hand sum of the Liberty tables at the slew and load report_checks printed for each arc} -body {
    set t [timed_at tt_025C_1v80]
    set c [chain $t {A_L to x_isosrc} fall]
    set libs [sample_libs tt_025C_1v80]
    set sum 0.0
    set wrong 0.0
    set worst 0.0
    foreach a [dict get $c arcs] {
        set cell [dict get $a cell]
        set kind [expr {[dict get $a edge] eq "rise" ? "cell_rise" : "cell_fall"}]
        set other [expr {$kind eq "cell_rise" ? "cell_fall" : "cell_rise"}]
        set v [pils::table::bilinear [table_of [dict get $libs $cell] $cell [dict get $a from] [dict get $a to] $kind] [dict get $a slew] [dict get $a cap]]
        set w [pils::table::bilinear [table_of [dict get $libs $cell] $cell [dict get $a from] [dict get $a to] $other] [dict get $a slew] [dict get $a cap]]
        set worst [expr {max($worst, abs($v - [dict get $a delay]))}]
        set sum [expr {$sum + $v}]
        set wrong [expr {$wrong + $w}]
    }
    # the arcs within rounding of the printed slews and loads; the other edge's tables miss by far more
    list [llength [dict get $c arcs]] [expr {$worst < 1e-5}] [expr {abs($sum - [dict get $c delay]) < 3e-5}] \
        [expr {abs($wrong - [dict get $c delay]) > 0.05 * [dict get $c delay]}]
} -result {3 1 1 1}

test sta-sim-1.3 {a Liberty whose pg_pin names a voltage with no voltage_map entry fails before OpenSTA reads it} -body {
    timed_at tt_025C_1v80 [case sta_latch_no_voltage_map.lib]
} -returnCodes error -match glob -result {*sta_latch_no_voltage_map.lib: pg_pin VPB of * names voltage VPB, which has no voltage_map entry}

test sta-sim-1.4 {OpenSTA 3.1 itself reads that Liberty with no warning at all (the reason for the check above)} -body {
    set dir [file join [tcltest::temporaryDirectory] novm]
    file mkdir $dir
    spit [file join $dir read.tcl] "read_liberty [list [case sta_latch_no_voltage_map.lib]]\n"
    exec env -C $dir sta -no_init -no_splash -exit read.tcl 2>@1
} -cleanup {
    file delete -force $dir
} -result {}

test sta-sim-1.5 {a warning from OpenSTA on a read fails the run with the log's line} -body {
    timed_at tt_025C_1v80 [case sta_latch_related_pin_unknown.lib]
} -returnCodes error -match glob -result {*build/sta/c/tt_025C_1v80/time.log:1: OpenSTA: Warning 1294:*port DX not found.}

test sta-sim-1.6 {with a latch in the block (a stand-in Liberty), the A_L path is timed whole: D to Q by time borrowing, and the enable path gives both edges of Y} -body {
    set t [timed_at tt_025C_1v80 [case sta_latch_standin.lib]]
    set c [chain $t {A_L to Y} rise]
    set arcs [lmap a [dict get $c arcs] { format %s/%s [dict get $a inst] [dict get $a from] }]
    set sum 0.0
    foreach a [dict get $c arcs] { set sum [expr {$sum + [dict get $a delay]}] }
    list [llength [dict get $t untimed]] $arcs [expr {abs($sum - [dict get $c delay]) < 1e-5}] \
        [lsort [lmap e [dict get $t chains {SLEEP_B to Y}] { dict get $e to_edge }]] [dict get $t sdf_arcs]
} -result {0 {u_shift/A u_iso1p/A u_isosrc/A u_latch/D u_inv/A} 1 {fall rise} 20}

# ---- path.sp -------------------------------------------------------------------------------------

proc path_part {corner name} {
    set t [timed_at $corner]
    set item {}
    foreach i [dict get $t timed] { if {[dict get $i name] eq $name} { set item $i } }
    dict set t timed [list $item]
    dict set t chains [dict create $name [dict get $t chains $name]]
    set job [pils::sta::path_job $t]
    dict set job name "test/sta/$corner"
    return [list $t [lindex [pils::run::batch [list $job] 1] 0]]
}

test sta-sim-2.1 {tt_025C_1v80_lv1v10, c: path.sp's A_L to x_isosrc rise within 1% of a hand-written converged deck (VPWRIN 1.1 V, VPWR 1.8 V)} -body {
    lassign [path_part tt_025C_1v80_lv1v10 {A_L to x_isosrc}] t r
    set own [dict get [lindex [dict get $r paths A_L_to_x_isosrc events] 0] delay]
    set text [string map [list @MODELS@ [pils::corner::model_lib] @NETLIST@ netlist.spice] [slurp [case sta_path_second.sp]]]
    set netlist {}
    foreach c [lrange $::CELLS 0 2] { append netlist [dict get [pils::cell::load $c c] netlist text] \n }
    set job [dict create name test/sta/second bench path deck $text netlist $netlist process tt]
    set second [dict get [lindex [dict get [lindex [pils::run::batch [list $job] 1] 0] paths second events] 0] delay]
    list [expr {abs($own / $second - 1) < 0.01}] [format %.3f [expr {$second * 1e9}]]
} -result {1 0.598}

test sta-sim-2.2 {tt_025C_1v80_lv1v10, c: the part's both edges pass the gate, each paired with OpenSTA's path of the same edges} -body {
    lassign [path_part tt_025C_1v80_lv1v10 {A_L to x_isosrc}] t r
    set rows [pils::sta::compare [dict get $t timed] [dict get $t chains] $r [pils::corner::get tt_025C_1v80_lv1v10] test]
    lassign [pils::sta::gate $rows 0.10] worst misses
    list [lmap x $rows { list [dict get $x from_edge] [dict get $x to_edge] }] [llength $misses]
} -result {{{rise rise} {fall fall}} 0}

# ---- Yosys ---------------------------------------------------------------------------------------

test sta-sim-3.1 {tt_025C_1v80, c samples: the merged library maps sta/map_design.v, proven equal to the source} -body {
    set y [pils::sta::map_corner tt_025C_1v80 c [sample_libs tt_025C_1v80]]
    list [dict size [dict get $y classes]] [dict get $y removed] [expr {[dict get $y proven] > 0}] \
        [dict exists $y used sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2]
} -result {4 u_latch 1 1}

proc equiv_case {mapped} {
    set dir [file join [tcltest::temporaryDirectory] equiv]
    file mkdir $dir
    set libs [sample_libs tt_025C_1v80]
    spit [file join $dir merged.lib] [pils::sta::merge $libs merged_test]
    set cells {}
    dict for {c p} $libs { dict set cells $c [dict get [pils::sta::lib_cell $p $c] pins] }
    lassign [pils::sta::derive [pils::sta::verilog [pils::sta::dir map_design.v]] [dict keys $libs] $cells] nl cut
    spit [file join $dir source.v] [pils::sta::verilog_text $nl]
    return [lindex [pils::sta::equivalent $dir [file join $dir merged.lib] [file join $dir source.v] $mapped] 1]
}

test sta-sim-3.2 {the committed mapping of the source (sta_mapped.v) is proven equal to it} -body {
    equiv_case [case sta_mapped.v]
} -cleanup {
    file delete -force [file join [tcltest::temporaryDirectory] equiv]
} -result 7

test sta-sim-3.3 {a mapped netlist whose two inverters' inputs a test patch swaps (sta_mapped_inputs_swapped.patch) fails the equivalence} -body {
    set f [file join [tcltest::temporaryDirectory] sta_mapped.v]
    file copy -force [case sta_mapped.v] $f
    exec patch -s $f [case sta_mapped_inputs_swapped.patch]
    equiv_case $f
} -cleanup {
    file delete -force [file join [tcltest::temporaryDirectory] equiv] $f
} -returnCodes error -match glob -result {*equiv.log:*: Yosys: ERROR: Found 2 unproven $equiv cells in 'equiv_status -assert'.}

test sta-sim-3.5 {with a latch in the merged library (a stand-in Liberty), the latch is placed by name and proven with the rest} -body {
    set y [pils::sta::map_corner tt_025C_1v80 c [sample_libs tt_025C_1v80 [case sta_latch_standin.lib]]]
    list [dict size [dict get $y classes]] [dict get $y removed] [dict get $y used sky130_fd_sc_hd__lpflow_inputisolatch_1] [dict get $y proven]
} -result {4 {} 1 12}

test sta-sim-3.4 {the shifter and the inverter alone are two classes: the stage fails before abc does} -body {
    set libs [dict filter [sample_libs tt_025C_1v80] key *tap_2 *clkinvkapwr_2]
    pils::sta::map_corner tt_025C_1v80 c $libs
} -returnCodes error -match glob -result {*merged.lib holds 2 cell classes; abc needs three or more}

cleanupTests
