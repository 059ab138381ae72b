# ==================================================================================================
# sta.test: the two-domain block's readers, plan and gate
# ==================================================================================================
source [file join [file dirname [info script]] .. common.tcl]

set CELLS {sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 sky130_fd_sc_hd__lpflow_inputiso1p_1
           sky130_fd_sc_hd__lpflow_isobufsrc_8 sky130_fd_sc_hd__lpflow_clkinvkapwr_2}
set LATCH sky130_fd_sc_hd__lpflow_inputisolatch_1

# The committed samples at tt_025C_1v80 (c), and the latch stand-in where asked for.
proc sample_libs {{latch 0}} {
    set libs {}
    foreach c $::CELLS { dict set libs $c [file join $::pils::root liberty c tt_025C_1v80 $c.lib] }
    if {$latch} { dict set libs $::LATCH [case sta_latch_standin.lib] }
    return $libs
}

proc lib_cells {libs} {
    set out {}
    dict for {c p} $libs { dict set out $c [pils::sta::lib_cell $p $c] }
    return $out
}

# The block at tt_025C_1v80 (c) with the cells of LIBS: {netlist cut timed untimed sdc}
proc block {libs} {
    set cells [lib_cells $libs]
    set nl0 [pils::sta::verilog [pils::sta::dir two_domain.v]]
    lassign [pils::sta::derive $nl0 [dict keys $libs] [dict map {c d} $cells { dict get $d pins }]] nl cut
    set sdc [pils::sta::sdc_values [lindex [pils::sta::constraints $nl0 $nl $cut] 0] $nl x]
    lassign [pils::sta::plan [pils::sta::spec] $nl $cut $cells [dict get $sdc clocks]] timed untimed
    return [dict create netlist $nl cut $cut timed $timed untimed $untimed sdc $sdc]
}

proc names {timed} { return [lmap t $timed { dict get $t name }] }

# The committed log's reports, parsed against the plan that made them (latch left out).
proc parsed_log {path} {
    set b [block [sample_libs]]
    set reports [pils::sta::sta_log $path [pils::sta::queries [dict get $b timed]] time]
    set chains {}
    foreach t [dict get $b timed] { dict set chains [dict get $t name] [pils::sta::chains $t $reports [file tail $path]] }
    return $chains
}

proc row {path error} { return [dict create path $path error $error] }

# ---- paths.tcl -----------------------------------------------------------------------------------

test sta-1.1 {the committed paths and gate read: three paths, 10% at four corners and flavours} -body {
    set s [pils::sta::spec]
    list [dict keys [dict get $s paths]] [dict get $s gate share] [llength [dict get $s gate at]]
} -result {{A_L SLEEP SLEEP_B} 0.10 4}

test sta-1.2 {an event that leaves its port where it was fails with the file's line} -body {
    pils::sta::spec [case sta_paths_event_no_move.tcl]
} -returnCodes error -match glob -result {*sta_paths_event_no_move.tcl:2: path A_L: event 2 leaves SLEEP at 0}

test sta-1.3 {a timed event on another port than the path's own fails} -body {
    pils::sta::spec [case sta_paths_timed_other_port.tcl]
} -returnCodes error -match glob -result {*event 2 is timed and moves SLEEP, not A_L}

test sta-1.4 {a file without a gate fails} -body {
    pils::sta::spec [case sta_paths_no_gate.tcl]
} -returnCodes error -match glob -result {*sta_paths_no_gate.tcl gives no gate}

# ---- netlist and its derivation ------------------------------------------------------------------

test sta-2.1 {the committed netlist reads: five instances in path order} -body {
    set nl [pils::sta::verilog [pils::sta::dir two_domain.v]]
    list [dict get $nl ports] [lmap i [dict get $nl instances] { dict get $i name }]
} -result {{A_L SLEEP SLEEP_B Y} {u_shift u_iso1p u_isosrc u_latch u_inv}}

test sta-2.2 {a connection without its pin name fails with the file's line} -body {
    pils::sta::verilog [case sta_netlist_garbled.v]
} -returnCodes error -match glob -result {*sta_netlist_garbled.v:7: '(Y)' is not .PIN(NET)}

test sta-2.3 {without the latch, the net into it becomes an output and the net it drove an input} -body {
    set b [block [sample_libs]]
    set nl [dict get $b netlist]
    list [dict get $b cut removed] [dict get $b cut out] [dict get $b cut in] [dict get $nl dir x_isosrc] [dict get $nl dir q_latch] \
        [dict get $nl wires]
} -result {u_latch x_isosrc q_latch output input {x_shift x_iso1p}}

test sta-2.4 {without u_isosrc and the latch, x_isosrc is gone and the constraint on it is dropped with its line} -body {
    set libs [sample_libs]
    dict unset libs sky130_fd_sc_hd__lpflow_isobufsrc_8
    set b [block $libs]
    set nl [dict get $b netlist]
    set nl0 [pils::sta::verilog [pils::sta::dir two_domain.v]]
    lassign [pils::sta::constraints $nl0 $nl [dict get $b cut]] text dropped
    list [dict get $b cut out] [expr {"x_isosrc" in [concat [dict get $nl ports] [dict get $nl wires]]}] \
        [lmap d $dropped { lindex $d 1 }]
} -result {x_iso1p 0 {{set_load 0.005 [get_nets x_isosrc]}}}

test sta-2.5 {the inverter left out: Y is dropped, since nothing drives it} -body {
    set libs [sample_libs 1]
    dict unset libs sky130_fd_sc_hd__lpflow_clkinvkapwr_2
    set cells [lib_cells $libs]
    set nl0 [pils::sta::verilog [pils::sta::dir two_domain.v]]
    lassign [pils::sta::derive $nl0 [dict keys $libs] [dict map {c d} $cells { dict get $d pins }]] nl cut
    list [dict get $cut dropped] [dict get $cut out] [expr {"Y" in [dict get $nl ports]}]
} -result {Y q_latch 0}

# ---- the plan ------------------------------------------------------------------------------------

test sta-3.1 {with the latch, every path is timed whole, split at the latch's D where OpenSTA ends and restarts it} -body {
    set b [block [sample_libs 1]]
    list [names [dict get $b timed]] [llength [dict get $b untimed]] \
        [lmap s [dict get [lindex [dict get $b timed] 0] segments] { list [dict get $s from] [dict get $s to] }] \
        [dict get [lindex [dict get [lindex [dict get $b timed] 2] segments] 0] from]
} -result {{{A_L to Y} {SLEEP to Y} {SLEEP_B to Y}} 0 {{A_L u_latch/D} {u_latch/D Y}} u_latch/SLEEP_B}

test sta-3.2 {without the latch, no path is timed whole; their parts are, each once with every path it comes from} -body {
    set b [block [sample_libs]]
    list [lmap u [dict get $b untimed] { dict get $u name }] [names [dict get $b timed]] \
        [lmap t [dict get $b timed] { dict get $t origins }]
} -result {{{A_L to Y} {SLEEP to Y} {SLEEP_B to Y}} {{A_L to x_isosrc} {q_latch to Y} {SLEEP to x_isosrc}} {A_L {A_L SLEEP SLEEP_B} SLEEP}}

test sta-3.3 {a part from a cut input is driven low, then up and down; the other inputs keep the path's levels} -body {
    set b [block [sample_libs]]
    set t [lindex [dict get $b timed] 1]
    list [dict get $t initial] [dict get $t events]
} -result {{A_L 0 SLEEP 0 SLEEP_B 1 q_latch 0} {{q_latch 1 timed} {q_latch 0 timed}}}

# ---- constraints ---------------------------------------------------------------------------------

test sta-4.1 {the committed constraints give path.sp every input's transition and every load} -body {
    set b [block [sample_libs 1]]
    list [dict get $b sdc transition] [dict get $b sdc load] [dict get $b sdc clocks]
} -result {{A_L 0.1 SLEEP 0.1 SLEEP_B 0.1} {x_shift 0.005 x_iso1p 0.005 x_isosrc 0.005 q_latch 0.005 Y 0.010} SLEEP_B}

test sta-4.2 {a constraint path.sp cannot repeat fails with its line} -body {
    set nl [pils::sta::verilog [pils::sta::dir two_domain.v]]
    pils::sta::sdc_values [slurp [case sta_constraints_unknown.sdc]] $nl sta_constraints_unknown.sdc
} -returnCodes error -match glob -result {pils: sta_constraints_unknown.sdc:4: invalid command name "set_driving_cell"}

# ---- Liberty -------------------------------------------------------------------------------------

test sta-5.1 {a pg_pin whose voltage_name has no voltage_map entry fails, naming the pg_pin} -body {
    pils::sta::lib_check [case sta_latch_no_voltage_map.lib] $LATCH
} -returnCodes error -match glob -result {*sta_latch_no_voltage_map.lib: pg_pin VPB of * names voltage VPB, which has no voltage_map entry}

test sta-5.2 {the latch stand-in passes the same check, and its latch group is read} -body {
    dict get [pils::sta::lib_check [case sta_latch_standin.lib] $LATCH] latch
} -result {data_in D enable SLEEP_B}

test sta-5.3 {abc's cell classes: the four written cells are four; the shifter and the inverter alone are two} -body {
    set all [lib_cells [sample_libs 1]]
    set two [dict filter $all key *tap_2 *clkinvkapwr_2]
    list [dict size [pils::sta::classes $all]] [dict size [pils::sta::classes $two]]
} -result {4 2}

test sta-5.4 {the merged library holds every cell once, with each cell's templates under its own name} -body {
    set text [pils::sta::merge [sample_libs] merged_test]
    set f [file join [tcltest::temporaryDirectory] merged_test.lib]
    spit $f $text
    set names [lmap {- c} [regexp -all -inline -line {^  cell \("([^"]+)"\) \{$} $text] { set c }]
    list [llength $names] [llength [lsort -unique $names]] [regexp -all -line {^  lu_table_template \(pils_delay_11x12__lpflow_} $text] \
        [dict keys [dict get [pils::kit::header $f] voltage_map]]
} -cleanup {
    file delete $f
} -result {4 4 2 {VGND VPB VPWRIN VPWR VNB KAPWR}}

test sta-5.5 {a merged library that lacks a written cell fails, naming the cell} -body {
    set text [pils::sta::merge [dict remove [sample_libs] sky130_fd_sc_hd__lpflow_isobufsrc_8] merged_test]
    set f [file join [tcltest::temporaryDirectory] merged_test.lib]
    spit $f $text
    pils::sta::merged_cells $f [dict keys [sample_libs]]
} -cleanup {
    file delete $f
} -returnCodes error -match glob -result {*merged_test.lib lacks the written cell sky130_fd_sc_hd__lpflow_isobufsrc_8}

# ---- OpenSTA's log -------------------------------------------------------------------------------

test sta-6.1 {the committed log parses: each part's edges and delays, arcs as printed} -body {
    set c [parsed_log [case sta_time_ok.log]]
    set a [lindex [dict get $c {A_L to x_isosrc}] 0]
    list [dict keys $c] [llength [dict get $c {q_latch to Y}]] [dict get $a from_edge] [dict get $a to_edge] [dict get $a delay] \
        [lmap x [dict get $a arcs] { dict get $x inst }]
} -result {{{A_L to x_isosrc} {q_latch to Y} {SLEEP to x_isosrc}} 2 rise rise 0.551959 {u_shift u_iso1p u_isosrc}}

test sta-6.2 {a warning anywhere in the log fails with its line} -body {
    set f [file join [tcltest::temporaryDirectory] warn.log]
    set lines [split [slurp [case sta_time_ok.log]] \n]
    spit $f [join [linsert $lines 3 "Warning 1294: x.lib line 193, port SLEEPY not found."] \n]
    parsed_log $f
} -cleanup {
    file delete $f
} -returnCodes error -match glob -result {*warn.log:4: OpenSTA: Warning 1294*}

test sta-6.3 {a garbled pin line fails with its line} -body {
    set f [file join [tcltest::temporaryDirectory] garbled.log]
    spit $f [string map {{^ u_iso1p/X (sky130_fd_sc_hd__lpflow_inputiso1p_1)} {^ u_iso1p/X sky130_fd_sc_hd__lpflow_inputiso1p_1}} [slurp [case sta_time_ok.log]]]
    parsed_log $f
} -cleanup {
    file delete $f
} -returnCodes error -match glob -result {*garbled.log:15: '0.009929 * ^ u_iso1p/X sky130_fd_sc_hd__lpflow_inputiso1p_1' cannot be read}

test sta-6.4 {a log cut before the reports end fails with its last line} -body {
    set f [file join [tcltest::temporaryDirectory] cut.log]
    spit $f [join [lrange [split [slurp [case sta_time_ok.log]] \n] 0 60] \n]
    parsed_log $f
} -cleanup {
    file delete $f
} -returnCodes error -match glob -result {*cut.log:61: the log ends before the reports do}

test sta-6.5 {a missing log fails, naming it} -body {
    parsed_log [file join [tcltest::temporaryDirectory] no_such.log]
} -returnCodes error -match glob -result {pils: no OpenSTA log *no_such.log}

test sta-6.6 {a report that ends at another pin than asked fails with its line} -body {
    set f [file join [tcltest::temporaryDirectory] other_end.log]
    spit $f [string map {{^ x_isosrc (out)} {^ x_other (out)}} [slurp [case sta_time_ok.log]]]
    parsed_log $f
} -cleanup {
    file delete $f
} -returnCodes error -match glob -result {*other_end.log:*: the path ends at x_other, not x_isosrc}

# ---- SDF -----------------------------------------------------------------------------------------

test sta-7.1 {every arc the committed log printed equals its IOPATH in the SDF of the same run} -body {
    set chains [concat {*}[dict values [parsed_log [case sta_time_ok.log]]]]
    pils::sta::sdf_check $chains [pils::sta::sdf [case sta_time_ok.sdf]] sta_time_ok.log sta_time_ok.sdf
} -result {10 0.0}

test sta-7.2 {an IOPATH value edited by a test patch (sta_sdf_iopath_edited.patch) fails the equality, naming the line} -body {
    set f [file join [tcltest::temporaryDirectory] sta_time_ok.sdf]
    file copy -force [case sta_time_ok.sdf] $f
    exec patch -s $f [case sta_sdf_iopath_edited.patch]
    set chains [concat {*}[dict values [parsed_log [case sta_time_ok.log]]]]
    pils::sta::sdf_check $chains [pils::sta::sdf $f] sta_time_ok.log edited.sdf
} -cleanup {
    file delete $f
} -returnCodes error -match glob -result {*edited.sdf:53: IOPATH A X of u_isosrc gives 0.158913 for its rise edge, and report_checks printed 0.157913*}

test sta-7.3 {an SDF cut before it closes fails} -body {
    set f [file join [tcltest::temporaryDirectory] cut.sdf]
    spit $f [join [lrange [split [slurp [case sta_time_ok.sdf]] \n] 0 40] \n]
    pils::sta::sdf $f
} -cleanup {
    file delete $f
} -returnCodes error -match glob -result {*cut.sdf:41: the file ends before the DELAYFILE closes}

# ---- path.sp's results ---------------------------------------------------------------------------

proc path_case {name} { return [join [lrange [split [slurp [case $name]] \n] 1 end] \n] }

test sta-8.1 {a complete result reads: three paths, the enable path's two timed events} -body {
    set r [pils::sta::read_path [path_case sta_path_ok.txt] sta_path_ok.txt]
    list [dict keys [dict get $r paths]] [lmap e [dict get $r paths SLEEP_B_to_Y events] { dict get $e event }] \
        [dict get [lindex [dict get $r paths A_L_to_Y events] 0] delay]
} -result {{A_L_to_Y SLEEP_to_Y SLEEP_B_to_Y} {2 5} 8.76323e-10}

test sta-8.2 {a garbled line fails with the file and line} -body {
    pils::sta::read_path [path_case sta_path_garbled.txt] sta_path_garbled.txt
} -returnCodes error -match glob -result {pils: sta_path_garbled.txt: line 21 'delay = 4.88566E-10 ps'*}

test sta-8.3 {a truncated result fails: no pils_done} -body {
    pils::sta::read_path [path_case sta_path_truncated.txt] sta_path_truncated.txt
} -returnCodes error -match glob -result {pils: sta_path_truncated.txt: the deck ended without pils_done = 1}

test sta-8.4 {a path missing from the result fails against the plan, naming the result} -body {
    set r [pils::sta::read_path [path_case sta_path_ok.txt] sta_path_ok.txt]
    dict unset r paths SLEEP_to_Y
    set b [block [sample_libs 1]]
    pils::sta::compare [dict get $b timed] {} $r [pils::corner::get tt_025C_1v80] sta_path_ok.txt
} -returnCodes error -match glob -result {pils: sta_path_ok.txt has no result for path SLEEP_to_Y}

test sta-8.5 {an event whose output did not switch fails with its line} -body {
    set text [string map {"switched = 1\ndelay = 8.76323E-10" "switched = 0"} [path_case sta_path_ok.txt]]
    set r [pils::sta::read_path $text sta_path_ok.txt]
    set b [block [sample_libs 1]]
    pils::sta::compare [dict get $b timed] {} $r [pils::corner::get tt_025C_1v80] sta_path_ok.txt
} -returnCodes error -match glob -result {pils: sta_path_ok.txt line 3: path A_L to Y, event 0 (A_L rise): Y did not switch}

test sta-8.6 {an edge that OpenSTA does not time fails: the sense of path.sp and of the Liberty must agree} -body {
    set r [pils::sta::read_path [path_case sta_path_ok.txt] sta_path_ok.txt]
    set b [block [sample_libs 1]]
    set t [lindex [dict get $b timed] 0]
    # OpenSTA timing A_L rise to Y rise, as a swapped sense would give
    set chains [dict create {A_L to Y} [list [dict create from_edge rise to_edge rise delay 0.9] [dict create from_edge fall to_edge rise delay 1.1]]]
    pils::sta::compare [list $t] $chains $r [pils::corner::get tt_025C_1v80] sta_path_ok.txt
} -returnCodes error -match glob -result {*line 3: path.sp sees A_L rise move Y fall, and OpenSTA times no such path}

# ---- the gate ------------------------------------------------------------------------------------

test sta-9.1 {an error just past 10% fails, one just under passes} -body {
    lassign [pils::sta::gate [list [row a 0.1001] [row b 0.0999]] 0.10] worst misses
    list [dict get $worst path] [lmap m $misses { dict get $m path }]
} -result {a a}

test sta-9.2 {just past 10% on the fast side fails as well} -body {
    lassign [pils::sta::gate [list [row a -0.1001] [row b 0.0999]] 0.10] worst misses
    lmap m $misses { dict get $m path }
} -result {a}

test sta-9.3 {the worst path is found with unequal errors in both orders} -body {
    lassign [pils::sta::gate [list [row a 0.03] [row b -0.05]] 0.10] w1
    lassign [pils::sta::gate [list [row b -0.05] [row a 0.03]] 0.10] w2
    list [dict get $w1 path] [dict get $w2 path]
} -result {b b}

test sta-9.4 {a gate with no path to judge fails} -body {
    pils::sta::gate {} 0.10
} -returnCodes error -match glob -result {*no path to judge}

test sta-9.5 {the error is OpenSTA's delay less path.sp's over path.sp's, in the library's time unit} -body {
    set r [pils::sta::read_path [path_case sta_path_ok.txt] sta_path_ok.txt]
    set b [block [sample_libs 1]]
    set t [lindex [dict get $b timed] 0]
    # path.sp: A_L rise to Y fall 0.876323 ns, fall to rise 1.1183 ns
    set chains [dict create {A_L to Y} [list [dict create from_edge rise to_edge fall delay 0.9] [dict create from_edge fall to_edge rise delay 1.0]]]
    set rows [pils::sta::compare [list $t] $chains $r [pils::corner::get tt_025C_1v80] sta_path_ok.txt]
    lmap x $rows { format %.4f [dict get $x error] }
} -result {0.0270 -0.1058}

cleanupTests
