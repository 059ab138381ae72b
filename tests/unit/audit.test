# ==================================================================================================
# audit.test: corner names, the shipped file reader, the judges and rules on made-up runs
# ==================================================================================================
source [file join [file dirname [info script]] .. common.tcl]

set HEADER [pils::kit::header [fixture sky130_fd_sc_hd__tt_025C_1v80.header.lib]]
set TT_FILE [pils::kit::kit_file tt_025C_1v80]
set ISO sky130_fd_sc_hd__lpflow_inputiso1p_1

# ---- made-up cells and runs ----------------------------------------------------------------------

# A two-input cell X = A | S (or X = A & !S) on VPWR, with its netlist's rails, as plan gives it.
proc or_plan {{and 0}} {
    set pins {}
    foreach p {A S} { dict set pins $p [dict create power VPWR ground VGND pnodes n_$p nnodes n_$p] }
    dict set pins X [dict create power VPWR ground VGND pnodes x nnodes x]
    set p [dict create name cell_or nl {ports {A S VGND VPWR X} text {}} pg {VGND primary_ground VPWR primary_power} \
        inputs {A S} outputs X drives {A VPWR S VPWR} rails {VGND 0.0 VPWR 1.8} moved {VGND VPWR} \
        probes {n_A n_S x} pins $pins states [pils::cell::assignments {A S}] latch {} holds {} \
        declared_power {X VPWR}]
    dict set p clamp [dict create enables S enable S active 1 data A cases {{- mid} {- floating}} out_level [list X [expr {!$and}]]]
    return $p
}

proc or_declared {{function "(A) | (S)"} {enable S}} {
    set pins [dict create A [dict create direction input related_power_pin VPWR related_ground_pin VGND] \
        S [dict create direction input related_power_pin VPWR related_ground_pin VGND] \
        X [dict create direction output related_power_pin VPWR related_ground_pin VGND function $function]]
    if {$enable ne ""} { dict set pins $enable isolation_cell_enable_pin true }
    return [dict create attrs {is_isolation_cell true} input_voltage_range {} \
        pg {VGND {pg_type primary_ground voltage_name VGND} VPWR {pg_type primary_power voltage_name VPWR}} \
        pins $pins latch {} sequential 0]
}

# DC levels of X at the four states (!A!S, !AS, A!S, AS)
proc levels {a b c d} { return [lmap v [list $a $b $c $d] { dict create X $v }] }

proc record {args} {
    return [dict merge [dict create corner tt_025C_1v80 cell cell_or declared [or_declared] plan [or_plan] \
        dc [dict create run dc0 levels [levels 0 1.8 1.8 1.8] follows {} moves {} holds {}] clamp {} shifter {} \
        header $::HEADER audit {netlist_sha n0 shifter_skipped {}}] $args]
}

proc brief {fs} { return [lmap f $fs { list [dict get $f pin] [dict get $f attribute] [dict get $f declared] }] }

# ---- corner names --------------------------------------------------------------------------------

test audit-1.1 {every shipped file on this machine has a corner name of the kit's form; the two _ccsnoise files are among them} -body {
    set f [pils::audit::files]
    list [dict size $f] [llength [lsearch -all [dict keys $f] *_ccsnoise]]
} -result {18 2}

test audit-1.2 {nokit_025C_1v80, a missing temperature and a garbled suffix fail} -body {
    list [catch {pils::audit::corner_of /x/sky130_fd_sc_hd__nokit_025C_1v80.lib} e1] [string match *nokit_025C_1v80* $e1] \
         [catch {pils::audit::corner_of /x/sky130_fd_sc_hd__tt_1v80.lib} e2] [string match *tt_1v80* $e2] \
         [catch {pils::audit::corner_of /x/sky130_fd_sc_hd__tt_025C_1v80_ccsnoize.lib} e3] [string match *ccsnoize* $e3] \
         [catch {pils::audit::files nokit_025C_1v80}]
} -result {1 1 1 1 1 1 1}

test audit-1.3 {a _ccsnoise file is measured under its twin's name; the twin under its own} -body {
    set f [pils::audit::files {ss_n40C_1v60_ccsnoise ss_n40C_1v60}]
    set a [pils::audit::corner ss_n40C_1v60_ccsnoise [pils::kit::header [dict get $f ss_n40C_1v60_ccsnoise]] [dict get $f ss_n40C_1v60_ccsnoise]]
    set b [pils::audit::corner ss_n40C_1v60 [pils::kit::header [dict get $f ss_n40C_1v60]] [dict get $f ss_n40C_1v60]]
    list [dict get $a name] [dict get $a file_corner] [dict get $b name] [dict get $a process] [dict get $a temperature] [dict get $a rails VPWRIN]
} -result {ss_n40C_1v60 ss_n40C_1v60_ccsnoise ss_n40C_1v60 ss -40.0 1.6}

# ---- the shipped file ----------------------------------------------------------------------------

# A copy of the tt file with one change, under the test's temporary folder.
proc kit_copy {name script} {
    set text [slurp $::TT_FILE]
    set text [eval $script]
    set path [file join [tcltest::temporaryDirectory] $name sky130_fd_sc_hd__tt_025C_1v80.lib]
    spit $path $text
    return $path
}

test audit-2.1 {the cell groups are read with the file's own line numbers} -body {
    set l [pils::audit::library $TT_FILE [list $ISO]]
    set line [dict get $l cells $ISO line]
    set want [lindex [split [exec grep -n "cell (\"$ISO\")" $TT_FILE] :] 0]
    list [expr {$line == $want}] [dict get [pils::audit::declared [dict get $l cells $ISO body]] pins X function]
} -result {1 {(A) | (SLEEP)}}

test audit-2.2 {a garbled line in an audited cell fails with that line of the file} -body {
    set ::at [string first "cell (\"$ISO\")" [slurp $TT_FILE]]
    set path [kit_copy garbled {
        set i [string first {related_power_pin : "VPWR";} $text $::at]
        set ::garbledLine [expr {[regexp -all {\n} [string range $text 0 $i]] + 1}]
        string replace $text $i [expr {$i + 27}] {related_power_pin "VPWR" ;}
    }]
    list [catch {pils::audit::library $path [list $ISO]} e] [string match "*sky130_fd_sc_hd__tt_025C_1v80.lib: line $::garbledLine:*" $e]
} -cleanup { file delete -force [file dirname $path] } -result {1 1}

test audit-2.3 {a truncated file fails naming its last line, even when every audited cell is whole} -body {
    set path [kit_copy truncated { string range $text 0 [expr {[string length $text] - 2000}] }]
    set last [llength [split [string trimright [slurp $path] \n] \n]]
    list [catch {pils::audit::library $path [list $ISO]} e] [string match "*line $last: the file ends with * groups open*" $e]
} -cleanup { file delete -force [file dirname $path] } -result {1 1}

test audit-2.4 {a file that closes a group it never opened fails with that line; a file without the cell fails} -body {
    list [catch {pils::audit::Balanced "a \{\n\}\n\}\n" t.lib} e1] $e1 \
         [catch {pils::audit::library [fixture sky130_fd_sc_hd__tt_025C_1v80.header.lib] [list $ISO]} e2] [string match "*has no cell $ISO" $e2]
} -result [list 1 "pils: t.lib: line 3: '\}' closes no group" 1 1]

test audit-2.5 {a subckt instance that the netlist reader does not take as a transistor stops the audit} -body {
    set fets ".subckt c A Y VPWR VGND\nX0 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\nX1 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n.ends\n"
    set more [string map {".ends" "X2 Y VGND sky130_fd_pr__res_generic_po w=1 l=1\n.ends"} $fets]
    list [llength [dict get [pils::audit::whole [pils::netlist::from_text c plain f $fets]] devices]] \
         [catch {pils::audit::whole [pils::netlist::from_text c plain f $more]} e] [string match "*3 instances*took 2*" $e]
} -result {2 1 1}

# ---- levels and the DC judge ---------------------------------------------------------------------

test audit-3.1 {a level is logic just inside settle_share of a rail (0.18 V of 1.8 V), x just outside} -body {
    lmap v {0.1799 0.1801 1.6201 1.6199 -0.1799} { pils::audit::logic $v 1.8 }
} -result {0 x 1 x 0}

# A made-up DC run of a one-input cell whose node n sits at V0 with A=0 and drops by DROPS {RAIL volts}.
proc follow_run {v0 drops} {
    set p [dict create name c inputs A outputs X states {{A 0} {A 1}} moved {VGND VPWR VPWRIN} probes {n x} \
        rails {VGND 0.0 VPWR 1.8 VPWRIN 1.8} holds {} latch {} outputs X declared_power {X VPWR} \
        pins [dict create A {power {} ground {} pnodes n nnodes n} X {power VPWR ground VGND pnodes x nnodes x}]]
    set states {}
    foreach k {0 1} {
        set n [expr {$k ? 0.0 : $v0}]
        set ops [list [dict create moved none probes [dict create 0 $n 1 1.8]]]
        foreach r {VGND VPWR VPWRIN} {
            set d [expr {$k ? ($r eq "VGND" ? 0.3 : 0.0) : [dict get $drops $r]}]
            lappend ops [dict create moved $r probes [dict create 0 [expr {$n - $d}] 1 [expr {$r eq "VPWR" ? 1.5 : 1.8}]]]
        }
        lappend states [dict create state $k ops $ops]
    }
    return [list $p [dict create key k0 states $states holds {}]]
}

test audit-3.2 {a node follows the rail it drops with by half the step (0.15 V), whichever of two rails that is} -body {
    lassign [follow_run 1.8 {VGND 0 VPWR 0.16 VPWRIN 0.14}] p r
    set a [dict get [pils::audit::judge_dc $p $r] follows A]
    lassign [follow_run 1.8 {VGND 0 VPWR 0.14 VPWRIN 0.16}] p r
    set b [dict get [pils::audit::judge_dc $p $r] follows A]
    list $a $b
} -result {{power VPWR ground VGND} {power VPWRIN ground VGND}}

test audit-3.3 {a node 0.181 V below its rail does not sit at it, however far it drops} -body {
    lassign [follow_run 1.619 {VGND 0 VPWR 0.3 VPWRIN 0}] p r
    dict get [pils::audit::judge_dc $p $r] follows A power
} -result {}

test audit-3.5 {the change a lowered rail makes is the largest over every probe and state, in either order} -body {
    lassign [follow_run 1.8 {VGND 0 VPWR 0.2 VPWRIN 0.05}] p r
    set a [dict get [pils::audit::judge_dc $p $r] moves]
    lassign [follow_run 1.8 {VGND 0 VPWR 0.05 VPWRIN 0.2}] p r
    set b [dict get [pils::audit::judge_dc $p $r] moves]
    lmap m [list $a $b] { lmap {k v} $m { format %s=%.2f $k $v } }
} -result {{VGND=0.30 VPWR=0.30 VPWRIN=0.05} {VGND=0.30 VPWR=0.30 VPWRIN=0.20}}

test audit-3.4 {a run with a state missing, rails in another order or a probe missing fails} -body {
    lassign [follow_run 1.8 {VGND 0 VPWR 0.3 VPWRIN 0}] p r
    set short [dict replace $r states [lrange [dict get $r states] 0 0]]
    set swapped $r
    set s0 [lindex [dict get $r states] 0]
    dict set s0 ops [lreplace [dict get $s0 ops] 1 2 [lindex [dict get $s0 ops] 2] [lindex [dict get $s0 ops] 1]]
    dict set swapped states [lreplace [dict get $r states] 0 0 $s0]
    set s0 [lindex [dict get $r states] 0]
    set op [lindex [dict get $s0 ops] 0]
    dict unset op probes 1
    dict set s0 ops [lreplace [dict get $s0 ops] 0 0 $op]
    set lacking [dict replace $r states [lreplace [dict get $r states] 0 0 $s0]]
    lmap x [list $short $swapped $lacking] { catch {pils::audit::judge_dc $p $x} }
} -result {1 1 1}

# ---- isolation and the function ------------------------------------------------------------------

test audit-4.1 {forcing: in A | S both inputs at 1 force X to 1; in A & !S, A=0 and S=1 force 0; one stuck state spoils a level} -body {
    set or [pils::audit::forcing [or_plan] [dict create levels [levels 0 1.8 1.8 1.8]]]
    set and [pils::audit::forcing [or_plan 1] [dict create levels [levels 0 0 1.8 0]]]
    set stuck [pils::audit::forcing [or_plan] [dict create levels [levels 0 1.8 0.9 1.8]]]
    list $or $and $stuck
} -result {{{A 1 forces 1} {S 1 forces 1}} {{A 0 forces 0} {S 1 forces 0}} {{S 1 forces 1}}}

test audit-4.2 {forcing in a latch: a pin that keeps each preset holds, one that gives one level forces it, else nothing} -body {
    set p [dict create inputs {D E} outputs Q rails {VPWR 1.8} pins {Q {power VPWR}} holds x]
    set h {}
    foreach {pin level q samples} {
        E 0 0 {0 0 0 0 0}   E 0 1 {1.8 1.8 1.8 1.8 1.8}
        D 1 0 {0 0 0 1.8 1.8}   D 1 1 {1.8 1.8 1.8 1.8 1.8}
        E 1 0 {0 0 0 1.8 0}   E 1 1 {1.8 1.8 1.8 1.8 0}
        D 0 0 {0 0 0 0 0}   D 0 1 {1.8 1.8 1.8 0 0}
    } { lappend h [dict create pin $pin level $level preset $q levels $samples] }
    pils::audit::forcing $p [dict create holds $h]
} -result {{E 0 holds {}}}

test audit-4.3 {the isolation rule: a declared enable that forces X passes; one that does not, or none, is one finding} -body {
    set dc [dict create run dc0 levels [levels 0 1.8 0 1.8]]
    set ok [pils::audit::rule_isolation [record dc [dict create run dc0 levels [levels 0 1.8 1.8 1.8]]]]
    set bad [pils::audit::rule_isolation [record dc $dc declared [or_declared "(A) | (S)" A]]]
    set none [pils::audit::rule_isolation [record declared [or_declared "(A) | (S)" ""]]]
    list $ok [brief $bad] [dict get [lindex $bad 0] measured] [brief $none]
} -result {{} {{A isolation_cell_enable_pin {A true}}} {S=0 forces X to 0; S=1 forces X to 1} {{none isolation_cell_enable_pin (none)}}}

test audit-4.4 {the function rule leaves the enabled states to the clamp rule and names each state that disagrees} -body {
    set right [pils::audit::rule_function [record dc [dict create run dc0 levels [levels 0 0.2 1.8 0.1]]]]
    set wrong [pils::audit::rule_function [record dc [dict create run dc0 levels [levels 0.4 1.8 0.1 1.8]]]]
    list $right [dict get [lindex $wrong 0] declared] [dict get [lindex $wrong 0] measured]
} -result {{} {(A) | (S): 0 at !A&!S, 1 at A&!S} {0.400 at !A&!S, 0.100 at A&!S}}

# ---- related pins and pg pins --------------------------------------------------------------------

test audit-5.1 {related pins: a declared rail that the netlist and the DC run both give passes; else one finding each} -body {
    set follows [dict create A {power VPWR ground VGND} S {power VPWR ground VGND} X {power VPWR ground VGND}]
    set dc [dict create run dc0 levels [levels 0 1.8 1.8 1.8] follows $follows]
    set ok [pils::audit::rule_related [record dc $dc]]
    set d [or_declared]
    dict set d pins A related_power_pin VPB
    set wrong [pils::audit::rule_related [record dc $dc declared $d]]
    dict set follows X power {}
    set unconfirmed [pils::audit::rule_related [record dc [dict replace $dc follows $follows]]]
    list $ok [brief $wrong] [dict get [lindex $unconfirmed 0] measured]
} -result {{} {{A related_power_pin VPB}} {none by the DC run, VPWR by the netlist}}

test audit-5.2 {pg pins: one that reaches no device, one the subckt lacks, a voltage_name off the map, an undeclared port} -body {
    set p [or_plan]
    dict set p nl ports {A S VGND VPWR X KAPWR}
    dict set p pg {VGND primary_ground VPWR none KAPWR primary_power}
    set d [or_declared]
    dict set d pg VPB {pg_type nwell voltage_name VPB}
    dict set d pg VGND voltage_name VGNDX
    set f [pils::audit::rule_pg [record plan $p declared $d dc [dict create run dc0 moves {VPWR 0.0}]]]
    lmap x $f { list [dict get $x pin] [dict get $x attribute] [dict get $x run] }
} -result {{VGND voltage_name header:sky130_fd_sc_hd__tt_025C_1v80.header.lib} {VPWR pg_pin audit_dc:dc0} {VPB pg_pin netlist:n0} {KAPWR pg_pin netlist:n0}}

# ---- level shifter -------------------------------------------------------------------------------

proc shifter_record {floorDeclared type} {
    set pins [dict create A {power VPWRIN ground VGND pnodes n nnodes n} X {power VPWR ground VGND pnodes x nnodes x}]
    set p [dict create name tap inputs A outputs X pins $pins rails {VPWR 1.8 VPWRIN 1.8 VGND 0.0} declared_power {X VPWR}]
    set d [dict create attrs [list is_level_shifter true level_shifter_type $type] input_voltage_range [list $floorDeclared 2.1] \
        pins {A {direction input} X {direction output function A}} pg {} latch {} sequential 0]
    set s [dict create level_shifter_type HL_LH reason "" floor 0.925 bracket {0.920 0.925} lh 1 hl 1 \
        lh_rail 1.36 hl_rail 2.1 run s0 points {}]
    return [record cell tap plan $p declared $d shifter $s]
}

test audit-6.1 {the declared floor must lie in the last bracket (0.920, 0.925] or within floor_resolution above it;
                below, the finding is unsafe, above conservative} -body {
    lmap d {0.920 0.9205 0.9349 0.9351} { lmap f [pils::audit::rule_shifter [shifter_record $d HL_LH]] { dict get $f sense } }
} -result {unsafe {} {} conservative}

test audit-6.2 {level_shifter_type: LH only against a shifter that works both ways is one finding; a run that was not made names why} -body {
    set f [pils::audit::rule_shifter [shifter_record 0.925 LH]]
    set r [shifter_record 0.925 LH]
    dict set r shifter {}
    dict set r audit shifter_skipped "X does not reach both levels"
    list [brief $f] [dict get [lindex $f 0] measured] [lmap x [pils::audit::rule_shifter $r] { dict get $x measured }]
} -result {{{X level_shifter_type LH}} {HL_LH: LH switches with VPWRIN at 1.360 V, HL switches with VPWRIN at 2.100 V} {{none: X does not reach both levels} {none: X does not reach both levels}}}

test audit-6.3 {level_shifter_type: fewer directions than measured is conservative, more or other ones unsafe, either way round} -body {
    list [pils::audit::type_sense LH HL_LH] [pils::audit::type_sense HL HL_LH] [pils::audit::type_sense HL_LH HL] \
         [pils::audit::type_sense HL_LH LH] [pils::audit::type_sense HL LH] [pils::audit::type_sense LH HL] \
         [pils::audit::type_sense HL_LH ""] [pils::audit::type_sense HL_LH HL_LH] [catch {pils::audit::type_sense LH_HL HL}]
} -result {conservative conservative unsafe unsafe unsafe unsafe unsafe {} 1}

test audit-6.4 {a shifter that fails with its input rail at VPWR gives its reason for the type and the range, both unsafe} -body {
    set r [shifter_record 1.2 HL_LH]
    dict set r shifter [dict create level_shifter_type "" reason "with VPWRIN at VPWR (1.050 V) X does not rise" floor "" \
        bracket {} input_voltage_range {} lh "" hl "" lh_rail "" hl_rail "" run s1 points {}]
    lmap f [pils::audit::rule_shifter $r] { list [dict get $f attribute] [dict get $f measured] [dict get $f sense] [dict get $f run] }
} -result {{level_shifter_type {none: with VPWRIN at VPWR (1.050 V) X does not rise} unsafe shifter:s1} {input_voltage_range {none: with VPWRIN at VPWR (1.050 V) X does not rise} unsafe shifter:s1}}

# ---- clamp ---------------------------------------------------------------------------------------

proc clamp_case {k final held} { return [dict create case $k pin X start $final final $final low $final high $final held $held] }

test audit-7.1 {the clamp rule: at the clamp level for all clamp_window passes; a case held 1 ps short, or at the other level, is one finding} -body {
    set ok [pils::audit::rule_clamp [record clamp [dict create run c0 cases [list [clamp_case 0 1.8 1e-7] [clamp_case 1 1.79 1e-7]]]]]
    set short [pils::audit::rule_clamp [record clamp [dict create run c0 cases [list [clamp_case 0 1.8 1e-7] [clamp_case 1 1.79 [expr {1e-7 - 1e-12}]]]]]]
    set low [pils::audit::rule_clamp [record clamp [dict create run c0 cases [list [clamp_case 0 0.01 1e-7] [clamp_case 1 1.8 1e-7]]]]]
    list $ok [llength $short] [brief $low] [dict get [lindex $low 0] measured]
} -result {{} 1 {{X {clamp (S=1)} {1 (function (A) | (S))}}} {0.010 V held 100 ns with A at mid-rail; 1.800 V held 100 ns with A floating}}

test audit-7.2 {the clamp cases start where the output is the other level of the clamp, and end with the data input at mid} -body {
    lmap c [pils::audit::clamp_cases [or_plan] [or_declared]] { list [dict get $c how] [dict get $c expect] [dict get $c steps] }
} -result {{mid 1 {{A 0 S 0} {A 0 S 1} {A mid S 1}}} {floating 1 {{A 0 S 0} {A 0 S 1} {A mid S 1}}}}

# ---- voltage_map ---------------------------------------------------------------------------------

proc vm_record {vpwrin floor} {
    set r [shifter_record $floor HL_LH]
    dict set r shifter bracket [list [expr {$floor - 0.005}] $floor]
    return $r
}

test audit-8.1 {voltage_map against the name: a rail 10 mV off, a ground above 0 V and a rail the name cannot give} -body {
    set h $HEADER
    dict set h voltage_map KAPWR 1.79
    dict set h voltage_map VSS 0.01
    dict set h voltage_map VDDX 1.8
    lmap f [pils::audit::rule_voltage_map tt_025C_1v80 $h {}] { list [dict get $f pin] [dict get $f measured] }
} -result {{VSS {0.000 by the name}} {KAPWR {1.800 by the name}} {VDDX {a rail the name cannot give}}}

test audit-8.2 {a shifter's input rail at VPWR, or below the floor, is a finding; between the floor and VPWR it is none,
                unless the shifter failed with its input rail at VPWR} -body {
    set out {}
    foreach v {1.8 0.90 1.2} {
        set h $HEADER
        dict set h voltage_map VPWRIN $v
        dict set h voltage_map LOWLVPWR $v
        set name tt_025C_1v80_lv[string map {. v} [format %.2f $v]]
        lappend out [lmap f [pils::audit::rule_voltage_map $name $h [list [vm_record $v 0.925]]] { dict get $f value }]
    }
    set r [vm_record 1.2 0.925]
    dict set r shifter reason "with VPWRIN at VPWR (1.800 V) X does not rise"
    set f [pils::audit::rule_voltage_map tt_025C_1v80_lv1v20 $h [list $r]]
    lappend out [llength $f] [dict get [lindex $f 0] measured]
} -result {{{VPWRIN = VPWR}} {{VPWRIN below the floor}} {} 1 {none: with VPWRIN at VPWR (1.800 V) X does not rise}}

# ---- distinct findings ---------------------------------------------------------------------------

# A finding of tap's input_voltage_range at CORNER, declared 1.200 to 2.100, floor FLOOR
proc range_finding {corner floor} {
    set sense [pils::audit::floor_sense 1.2 [expr {$floor - 0.005}] $floor]
    return [pils::audit::Finding level_shifter $corner tap A input_voltage_range "1.200 to 2.100" \
        "floor [format %.3f $floor] (fails at [format %.3f [expr {$floor - 0.005}]])" V shifter:$corner $sense]
}

test audit-11.1 {one group per cell, pin, attribute and declared value: the counts sum to the rows, the floors give their range
                 in either order, a floor above the declared one is unsafe and one below conservative} -body {
    set rows [list [range_finding c1 0.781] [range_finding c2 1.039] [range_finding c3 0.925] [range_finding c4 1.25] \
        [pils::audit::Finding function c1 iso X function "(A): 0 at !A" "1.650 at !A" V r1 unsafe (A)] \
        [pils::audit::Finding function c2 iso X function "(A): 0 at !A, 1 at A" "0.264 at !A, 1.234 at A" V r2 unsafe (A)] \
        [pils::audit::Finding function c3 iso X function "(A): 0 at !A" "1.950 at !A" V r3 unsafe (A)]]
    set out {}
    foreach order [list $rows [lreverse $rows]] {
        set g [pils::audit::grouped $order]
        lappend out [tcl::mathop::+ {*}[lmap x $g { dict get $x rows }]] \
            [lmap x $g { list [dict get $x sense] [dict get $x attribute] [dict get $x corners] [dict get $x measured] }]
    }
    set out
} -result [lrepeat 2 7 {{unsafe function {c1 c2 c3} {1.650 to 1.950 at !A (2 rows); 0.264 at !A, 1.234 at A (1 row)}} {unsafe input_voltage_range c4 {floor 1.250 (fails at 1.245)}} {conservative input_voltage_range {c1 c2 c3} {floor 0.781 to 1.039 (fails at 0.776 to 1.034)}}}]

test audit-11.2 {the measured range: the least and greatest of unequal numbers in either order, names with digits untouched} -body {
    list [pils::audit::measured_range {{a_424_82 at 0.30 V, ss_n40C_1v28} {a_424_82 at -0.10 V, ss_n40C_1v28} {a_424_82 at 1.2 V, ss_n40C_1v28}}] \
         [pils::audit::measured_range {{a_424_82 at 1.2 V, ss_n40C_1v28} {a_424_82 at -0.10 V, ss_n40C_1v28} {a_424_82 at 0.30 V, ss_n40C_1v28}}] \
         [pils::audit::measured_range {{none: no path} {none: no path}}]
} -result {{a_424_82 at -0.10 to 1.2 V, ss_n40C_1v28} {a_424_82 at -0.10 to 1.2 V, ss_n40C_1v28} {none: no path}}

test audit-11.3 {the written report: table 1.1's rows column sums to the rows of the per-corner tables, which keep their columns} -body {
    set rows [list [range_finding tt_025C_1v80 0.925] [range_finding tt_100C_1v80 0.870] [range_finding tt_100C_1v80 1.25] \
        [pils::audit::Finding function tt_025C_1v80 iso X function "(A): 0 at !A" "1.650 at !A" V audit_dc:r1 unsafe (A)]]
    set r [dict create findings [pils::audit::Sorted $rows] files [dict create tt_025C_1v80 a.lib tt_100C_1v80 b.lib] \
        cells {tap iso} audits [list [record] [record corner tt_100C_1v80]] runs {}]
    set text [pils::audit::report $r "pils audit (test)" 1]
    set part [string range $text [string first "### 1.1" $text] [string first "### 1.2" $text]]
    set grouped [lmap l [split $part \n] { expr {[regexp {^\| (unsafe|conservative) \|} $l] ? [string trim [lindex [split $l |] end-1]] : [continue]} }]
    set perCorner [regexp -all -line {^\| (tap|iso) \| tt_(025|100)C_1v80 (\| [^|]+ ){6}\|$} $text]
    list $grouped [tcl::mathop::+ {*}$grouped] $perCorner [regexp {The 3 rows stand for the 4 rows of the per-corner\ntables 1.2 to 1.3} $text]
} -result {{1 1 2} 4 4 1}

# ---- decks and readers ---------------------------------------------------------------------------

test audit-9.1 {a piecewise-constant wave: 0 V, then 1.8 V from 100 ns with a 0.1 ns ramp} -body {
    pils::audit::Wave {0 1.8} 1e-7 1e-10
} -result {[ 0 0 1e-07 0 1.001e-07 1.8 ]}

test audit-9.2 {a latch's hold run: open with D at the preset, close, then the pin to its level, then the other input both ways} -body {
    set l [dict create enable_pin E enable_on 1 data_in_pin D]
    pils::audit::hold_steps [dict create inputs {D E}] $l D 1 0
} -result {{D 0 E 1} {D 0 E 0} {D 1 E 0} {D 1 E 1} {D 1 E 0}}

set DC_TEXT "bench = audit_dc\nstate = 0\nmoved = none\nprobe_0 = 1.8\nstate = 0\nmoved = VPWR\nprobe_0 = 1.5\nhold = 0\nlevel_0 = 0.0\nlevel_1 = 1.8\npils_done = 1\n"
set DC_LOG "No. of Data Rows : 1\nNo. of Data Rows : 1\nNo. of Data Rows : 240\n"

test audit-9.3 {the DC reader takes states, rails and hold runs} -body {
    pils::audit::read_dc $DC_TEXT t $DC_LOG
} -result {bench audit_dc states {{state 0 ops {{moved none probes {0 1.8}} {moved VPWR probes {0 1.5}}}}} holds {{hold 0 levels {0.0 1.8}}}}

test audit-9.4 {the DC reader fails on a garbled line, a NaN, a missing pils_done, a state out of order and a hold the log lacks} -body {
    lmap t [list [string map {"probe_0 = 1.5" "probe_0 1.5"} $DC_TEXT] [string map {"probe_0 = 1.5" "probe_0 = nan"} $DC_TEXT] \
                 [string map {"pils_done = 1\n" ""} $DC_TEXT] [string map {"state = 0\nmoved = none" "state = 1\nmoved = none"} $DC_TEXT]] {
        catch {pils::audit::read_dc $t t $DC_LOG}
    } 
} -result {1 1 1 1}

test audit-9.5 {the clamp reader takes a case, and fails on a case that lacks held or a transient the log lacks} -body {
    set t "bench = clamp\ncase = 0\npin = X\nstart = 1.8\nfinal = 1.8\nlow = 1.79\nhigh = 1.8\nheld = 1e-07\npils_done = 1\n"
    set log "No. of Data Rows : 300\n"
    list [expr {[dict get [lindex [dict get [pils::audit::read_clamp $t t $log] cases] 0] held] == 1e-7}] \
         [catch {pils::audit::read_clamp [string map {"held = 1e-07\n" ""} $t] t $log}] [catch {pils::audit::read_clamp $t t ""}] \
         [catch {pils::audit::read_dc $DC_TEXT t "No. of Data Rows : 1\n"}]
} -result {1 1 1 1}

# ---- findings file -------------------------------------------------------------------------------

test audit-10.1 {the findings file keeps commas and quotes, and every column is checked filled} -body {
    set f [pils::audit::Finding pg_pin c cell X attribute {a, "b"} m V r]
    set path [file join [tcltest::temporaryDirectory] findings.csv]
    pils::audit::write_csv $path [list $f $f]
    set rows [pils::audit::Csv_rows [slurp $path] $path]
    list [pils::audit::check_csv $path] [lindex $rows 1 1 4]
} -cleanup { file delete $path } -result {2 {a, "b"}}

test audit-10.2 {an empty column, a short row, a missing file and a finding made without its unit fail} -body {
    set path [file join [tcltest::temporaryDirectory] findings.csv]
    spit $path "corner,cell,pin,attribute,declared,measured,unit,run\nc,cell,X,a,d,m,,r\n"
    set e1 [catch {pils::audit::check_csv $path} m1]
    spit $path "corner,cell,pin,attribute,declared,measured,unit,run\nc,cell,X,a,d,m,V\n"
    set e2 [catch {pils::audit::check_csv $path} m2]
    file delete $path
    list $e1 $m1 $e2 [catch {pils::audit::check_csv $path}] [catch {pils::audit::Finding pg_pin c cell X a d m "" r}]
} -result [list 1 "pils: [file join [tcltest::temporaryDirectory] findings.csv]: line 2 has no unit" 1 1 1]

# ---- the latch's constraints against the written model ---------------------------------------------

# a measured 2 x 2 table, each entry 0.002 ns from its failing end
set MEASURED [dict create index_1 {0.01 0.5} index_2 {0.01 0.5} values {{0.10 0.20} {0.30 0.40}} fail {{0.098 0.198} {0.298 0.398}}]

# {BELOW {AT} ABOVE} to 0.1 ps of a shipped table; SHIPPED alone is the values on the measured index
proc gap {shipped {index_1 {0.01 0.5}} {index_2 {0.01 0.5}}} {
    lassign [pils::audit::constraint_gap [dict create index_1 $index_1 index_2 $index_2 values $shipped] $::MEASURED] below at above
    return [list [format %.4f $below] $at [format %.4f $above]]
}

test audit-12.1 {a shipped constraint just past the bisection's last step below the measured one is found, with its
                 place; one just inside is not, and the largest gap is taken wherever it lies} -body {
    list [gap {0.0979 0.20 0.30 0.40}] [gap {0.0981 0.20 0.30 0.40}] [gap {0.10 0.20 0.25 0.40}] [gap {0.10 0.10 0.30 0.40}]
} -result {{0.0021 {0.01 0.01} 0.0000} {0.0000 {} 0.0000} {0.0500 {0.5 0.01} 0.0000} {0.1000 {0.01 0.5} 0.0000}}

test audit-12.2 {a shipped constraint above the measured one gives the largest excess, in either place} -body {
    list [gap {0.15 0.20 0.30 0.40}] [gap {0.10 0.20 0.30 0.50}]
} -result {{0.0000 {} 0.0500} {0.0000 {} 0.1000}}

test audit-12.3 {a shipped table on other index values is interpolated at the measured points inside its range (a
                 value of y - 0.01 ns from 0.01 to 2.5 ns), and a point past its range is left out} -body {
    list [gap {0.0 2.49 0.0 2.49} {0.01 5.0} {0.01 2.5}] [gap {0.0 0.0 0.0 0.0} {0.01 0.2} {0.01 0.2}]
} -result {{0.3000 {0.5 0.01} 0.2900} {0.1000 {0.01 0.01} 0.0000}}

test audit-12.4 {a shipped table whose values do not fill its index fails} -body {
    gap {0.1 0.2 0.3}
} -returnCodes error -match glob -result {*shipped table of 3 entries for 2 x 2 index values*}

cleanupTests
