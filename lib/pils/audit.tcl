# ==================================================================================================
# audit.tcl: the kit's shipped Liberty attributes against measurement
# ==================================================================================================

package require cmdline

namespace eval pils::audit {
    variable kit sky130_fd_sc_hd
    variable cells {
        sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4
        sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2
        sky130_fd_sc_hd__lpflow_inputiso1p_1
        sky130_fd_sc_hd__lpflow_isobufsrc_8
        sky130_fd_sc_hd__lpflow_inputisolatch_1
        sky130_fd_sc_hd__lpflow_clkinvkapwr_2
    }
    variable columns {corner cell pin attribute declared measured unit run}
    # rule and report heading
    variable rules {
        pg_pin        "pg_pin and voltage_name"
        related       "related_power_pin, related_ground_pin and input_signal_level"
        function      "function at the DC states"
        level_shifter "is_level_shifter, level_shifter_type and input_voltage_range"
        isolation     "is_isolation_cell and isolation_cell_enable_pin"
        clamp         "clamp with the source domain off"
        constraint    "setup_falling and hold_falling of the isolation latch"
        voltage_map   "voltage_map and operating_conditions"
    }
    variable powerTypes {primary_power backup_power}
}

# ---- corners and files ---------------------------------------------------------------------------

# corner of KIT__CORNER.lib (design review R2.6)
proc pils::audit::corner_of {path} {
    variable kit
    set tail [file tail $path]
    if {![regexp "^${kit}__(.+)\\.lib\$" $tail -> name]} { error "pils: $tail is not named ${kit}__CORNER.lib" }
    pils::kit::parse_corner_name $name
    return $name
}

# files ?NAMES? -> dict CORNER path
proc pils::audit::files {{names {}}} {
    set all {}
    foreach f [pils::kit::kit_files] { dict set all [corner_of $f] $f }
    if {![llength $names]} { return $all }
    set out {}
    foreach n $names {
        pils::kit::parse_corner_name $n
        if {![dict exists $all $n]} { error "pils: the kit ships no Liberty file for corner $n" }
        dict set out $n [dict get $all $n]
    }
    return $out
}

# corner NAME HEADER ?PATH? -> the corner a file is measured at, from its own name and header.
# A _ccsnoise file takes its twin's name, so that both share their runs, but only where the twin's
# header gives the same temperature, rails, thresholds and units.
proc pils::audit::corner {name header {path {}}} {
    set parsed [pils::kit::parse_corner_name $name]
    set base $name
    if {[dict get $parsed ccsnoise]} {
        set base [string range $name 0 end-[string length _ccsnoise]]
        set twin [file join [file dirname $path] [string map [list $name $base] [file tail $path]]]
        if {$path eq "" || ![file exists $twin] || [Measured_part [pils::kit::header $twin]] ne [Measured_part $header]} {
            set base $name
        }
    }
    set c [dict create name $base file_corner $name process [dict get $parsed process] \
        temperature [dict get $header operating_conditions temperature] rails [dict get $header voltage_map] \
        header $header role audit flavours plain]
    set limits [pils::corner::limit delay_limit]
    if {[dict exists $limits $base]} {
        dict set c delay_limit [expr {[dict get $limits $base] * [dict get $header units time]}]
    }
    return $c
}

proc pils::audit::Measured_part {h} {
    return [list [pils::kit::shared_part $h] [dict get $h voltage_map] [dict get $h operating_conditions temperature]]
}

# ---- the shipped Liberty -------------------------------------------------------------------------

# library PATH CELLS -> dict file header cells {CELL {line body}}
proc pils::audit::library {path cells} {
    set header [pils::kit::header $path]
    set text [pils::run::read_file $path]
    set tail [file tail $path]
    Balanced $text $tail
    set found {}
    foreach cell $cells {
        set at [string first "cell (\"$cell\")" $text]
        if {$at < 0} { set at [string first "cell(\"$cell\")" $text] }
        if {$at < 0} { error "pils: $tail (lines 1 to [Line $text end]) has no cell $cell" }
        set open [string first "\{" $text $at]
        set close [Closing $text $open]
        set line [Line $text $open]
        if {$close < 0} { error "pils: $tail: line $line: cell $cell is not closed" }
        # padded with line breaks, so parse errors name the file's own line
        set body [pils::kit::parse "[string repeat \n [expr {$line - 1}]][string range $text [expr {$open + 1}] [expr {$close - 1}]]" $tail]
        dict set found $cell [dict create line $line body $body]
    }
    return [dict create file $path header $header cells $found]
}

proc pils::audit::Line {text pos} {
    if {$pos eq "end"} { set pos [string length $text] }
    return [expr {[regexp -all {\n} [string range $text 0 [expr {$pos - 1}]]] + 1}]
}

# index of the brace closing the one at OPEN, or -1
proc pils::audit::Closing {text open} {
    set depth 0
    set pos $open
    while {[regexp -indices -start $pos {[{}]} $text m]} {
        set pos [lindex $m 0]
        if {[string index $text $pos] eq "\{"} { incr depth } else { incr depth -1 }
        if {$depth == 0} { return $pos }
        incr pos
    }
    return -1
}

# whole-file brace balance
proc pils::audit::Balanced {text tail} {
    set opens [regexp -all {\{} $text]
    set closes [regexp -all {\}} $text]
    if {$opens == $closes} return
    if {$opens > $closes} {
        error "pils: $tail: line [Line $text end]: the file ends with [expr {$opens - $closes}] groups open (truncated)"
    }
    set depth 0
    foreach m [regexp -all -indices -inline {[{}]} $text] {
        set pos [lindex $m 0]
        if {[string index $text $pos] eq "\{"} { incr depth } elseif {[incr depth -1] < 0} {
            error "pils: $tail: line [Line $text $pos]: '\}' closes no group"
        }
    }
}

# declared BODY -> dict attrs input_voltage_range pg {PORT {pg_type voltage_name}} pins {PIN {ATTR value}}
# latch {variables data_in enable} sequential
proc pils::audit::declared {body} {
    set d [dict create attrs {} input_voltage_range {} pg {} pins {} latch {} sequential 0]
    foreach s $body {
        lassign $s kind name args sub
        switch -- $kind {
            attr { dict set d attrs $name [Unquote $args] }
            complex {
                if {$name eq "input_voltage_range"} {
                    set r [lmap a $args { Unquote $a }]
                    if {[llength $r] != 2 || ![string is double -strict [lindex $r 0]] || ![string is double -strict [lindex $r 1]]} {
                        error "pils: input_voltage_range ([join $args ,]) is not two numbers"
                    }
                    dict set d input_voltage_range $r
                }
            }
            group {
                set n [Unquote [lindex $args 0]]
                switch -- $name {
                    pg_pin {
                        dict set d pg $n [dict create pg_type [Unquote [pils::kit::attr $sub pg_type {}]] \
                            voltage_name [Unquote [pils::kit::attr $sub voltage_name {}]]]
                    }
                    pin {
                        set p {}
                        foreach a {direction related_power_pin related_ground_pin input_signal_level function
                                   isolation_cell_enable_pin isolation_cell_data_pin level_shifter_data_pin} {
                            set v [pils::kit::attr $sub $a {}]
                            if {$v ne ""} { dict set p $a [Unquote $v] }
                        }
                        if {![dict exists $p direction]} { error "pils: pin $n declares no direction" }
                        dict set d pins $n $p
                    }
                    latch {
                        dict set d latch [dict create variables [lmap a $args { Unquote $a }] \
                            data_in [Unquote [pils::kit::attr $sub data_in {}]] enable [Unquote [pils::kit::attr $sub enable {}]]]
                        dict set d sequential 1
                    }
                    ff - ff_bank - latch_bank - statetable { dict set d sequential 1 }
                }
            }
        }
    }
    return $d
}

proc pils::audit::Unquote {v} { return [string trim [string trim $v] "\""] }

proc pils::audit::attr {declared name} {
    return [expr {[dict exists $declared attrs $name] ? [dict get $declared attrs $name] : ""}]
}

proc pils::audit::pins_of {declared direction} {
    set out {}
    dict for {p a} [dict get $declared pins] {
        if {[dict get $a direction] eq $direction} { lappend out $p }
    }
    return $out
}

proc pils::audit::Declared {declared pin attr} {
    return [expr {[dict exists $declared pins $pin $attr] ? [dict get $declared pins $pin $attr] : ""}]
}

proc pils::audit::is_true {v} { return [expr {[string tolower $v] eq "true"}] }

# ---- the netlist ---------------------------------------------------------------------------------

# The netlist reader skips instances it does not take for transistors; an audit on such a reading
# would judge fewer devices than ngspice simulates, so it stops.
proc pils::audit::netlist {cell} {
    return [whole [pils::netlist::load $cell plain]]
}

proc pils::audit::whole {nl} {
    set lines 0
    foreach line [split [regsub -all {\n\+} [dict get $nl text] " "] \n] {
        if {[regexp -nocase {^\s*x} $line]} { incr lines }
    }
    if {$lines != [llength [dict get $nl devices]]} {
        error "pils: [dict get $nl file]: .subckt [dict get $nl cell] has $lines instances and the netlist reader took\
            [llength [dict get $nl devices]] of them as transistors"
    }
    return $nl
}

# deck node of a net: a port, or xdut.NET inside the cell
proc pils::audit::node {nl net} {
    if {$net in [dict get $nl ports]} { return [pils::deck::node $net] }
    return "xdut.[string tolower $net]"
}

# pin_rails NL PIN DIRECTION SIGNALS PG -> dict power ground pnodes nnodes
# Rails are walked from the channels of the devices an input drives (or an output's pull-ups and
# pull-downs) through series devices of the same type; pnodes and nnodes are the nets that the DC
# run watches for each.
proc pils::audit::pin_rails {nl pin direction signals pg} {
    variable powerTypes
    set ports [dict get $nl ports]
    set up {}
    set down {}
    set pnodes {}
    set nnodes {}
    foreach dev [dict get $nl devices] {
        set pf [pils::netlist::is_pfet $dev]
        set type [expr {$pf ? "p" : "n"}]
        if {$direction eq "input"} {
            if {[dict get $dev g] ne $pin} continue
            foreach end [list [dict get $dev d] [dict get $dev s]] {
                if {$end in $ports && $end ni $signals} {
                    set found [list $end]
                } else {
                    set found [pils::netlist::rails_of $nl $end $type]
                    if {$pf} { lappend pnodes [node $nl $end] } else { lappend nnodes [node $nl $end] }
                }
                if {$pf} { lappend up {*}$found } else { lappend down {*}$found }
            }
        } else {
            if {[dict get $dev d] ne $pin && [dict get $dev s] ne $pin} continue
            set found [pils::netlist::rails_of $nl $pin $type]
            if {$pf} {
                lappend up {*}$found
                lappend pnodes [node $nl $pin]
            } else {
                lappend down {*}$found
                lappend nnodes [node $nl $pin]
            }
        }
    }
    set power [lsort -unique [lmap r $up { expr {$r ni $signals && [dict get $pg $r] eq "primary_power" ? $r : [continue]} }]]
    set ground [lsort -unique [lmap r $down { expr {$r ni $signals && [dict get $pg $r] eq "primary_ground" ? $r : [continue]} }]]
    return [dict create power $power ground $ground pnodes [lsort -unique $pnodes] nnodes [lsort -unique $nnodes]]
}

# plan CELL DECLARED CORNER -> dict name nl pg inputs outputs drives rails moved probes pins states
# latch holds clamp declared_power
proc pils::audit::plan {cell declared corner} {
    variable powerTypes
    set nl [netlist $cell]
    set ports [dict get $nl ports]
    set inputs [pins_of $declared input]
    set outputs [pins_of $declared output]
    foreach p [concat $inputs $outputs] {
        if {$p ni $ports} { error "pils: $cell: the Liberty pin $p is no port of [file tail [dict get $nl file]]" }
    }
    set signals [concat $inputs $outputs]
    set pg [pils::netlist::pg_types $nl $signals]
    set rails [pils::cell::rails [dict create name $cell pg $pg] $corner]
    set pins {}
    set probes {}
    foreach p $signals {
        set r [pin_rails $nl $p [expr {$p in $inputs ? "input" : "output"}] $signals $pg]
        dict set pins $p $r
        foreach n [concat [dict get $r pnodes] [dict get $r nnodes]] { if {$n ni $probes} { lappend probes $n } }
    }
    foreach p $outputs { if {[pils::deck::node $p] ni $probes} { lappend probes [pils::deck::node $p] } }
    # output-stage gates, so the report can say what drives an output
    foreach p $outputs {
        foreach dev [dict get $nl devices] {
            if {$p ni [list [dict get $dev d] [dict get $dev s]] || [dict get $dev g] in $ports} continue
            set n [node $nl [dict get $dev g]]
            if {$n ni $probes} { lappend probes $n }
        }
    }
    # input high levels: the netlist's rail, else the declared one
    set drives {}
    foreach p $inputs {
        set r [dict get $pins $p power]
        if {[llength $r] != 1} {
            set r [expr {[dict exists $declared pins $p related_power_pin] ? [dict get $declared pins $p related_power_pin] : ""}]
        }
        if {$r eq "" || ![dict exists $rails $r]} { error "pils: $cell: input $p has no rail to be driven from" }
        dict set drives $p [lindex $r 0]
    }
    set moved {}
    dict for {port type} $pg {
        set dtype [expr {[dict exists $declared pg $port] ? [dict get $declared pg $port pg_type] : ""}]
        if {$type in {primary_power primary_ground} || $dtype in [concat $powerTypes primary_ground]} { lappend moved $port }
    }
    set p [dict create name $cell nl $nl pg $pg inputs $inputs outputs $outputs drives $drives rails $rails \
        moved $moved probes $probes pins $pins states [pils::cell::assignments $inputs] latch {} holds {} clamp {} \
        declared_power [concat {*}[lmap o $outputs { list $o [Declared $declared $o related_power_pin] }]]]
    if {[dict get $declared sequential]} {
        dict set p latch [Latch $cell $declared]
        dict set p holds [Hold_runs $cell $declared $inputs]
    }
    dict set p clamp [Clamp_plan $cell $declared $inputs $outputs]
    return $p
}

# latch enable and data_in, each one pin or its complement
proc pils::audit::Latch {cell declared} {
    set l [dict get $declared latch]
    if {![dict size $l]} { error "pils: $cell is sequential with no latch group; the audit reads latches only" }
    foreach k {enable data_in} {
        if {![regexp {^\s*\(?\s*(!?)\s*([A-Za-z_][A-Za-z0-9_]*)\s*\)?\s*$} [dict get $l $k] -> neg pin]} {
            error "pils: $cell: the latch's $k '[dict get $l $k]' is not one pin"
        }
        dict set l ${k}_pin $pin
        dict set l ${k}_on [expr {$neg eq "" ? 1 : 0}]
    }
    return $l
}

# hold runs {pin level preset}
proc pils::audit::Hold_runs {cell declared inputs} {
    Latch $cell $declared
    set out {}
    foreach p $inputs { foreach level {0 1} { foreach q {0 1} { lappend out [list $p $level $q] } } }
    return $out
}

# clamp of the declared function: the enable level that makes every output constant
proc pils::audit::Clamp_plan {cell declared inputs outputs} {
    if {![is_true [attr $declared is_isolation_cell]]} { return {} }
    set enables {}
    foreach p $inputs {
        if {[dict exists $declared pins $p isolation_cell_enable_pin] && [is_true [dict get $declared pins $p isolation_cell_enable_pin]]} {
            lappend enables $p
        }
    }
    # A latch isolates by closing, whichever pin the file calls its enable.
    if {[dict get $declared sequential]} {
        set l [Latch $cell $declared]
        set en [dict get $l enable_pin]
        set cases {}
        foreach q {0 1} { foreach how {mid floating} { lappend cases [list $q $how] } }
        return [dict create enables $enables enable $en active [expr {1 - [dict get $l enable_on]}] \
            data [lsearch -all -inline -not -exact $inputs $en] cases $cases out_level [concat {*}[lmap o $outputs { list $o hold }]]]
    }
    if {[llength $enables] != 1} { return [dict create enables $enables] }
    set en [lindex $enables 0]
    set data [lsearch -all -inline -not -exact $inputs $en]
    foreach level {0 1} {
        set levels {}
        foreach o $outputs {
            set seen {}
            foreach a [pils::cell::assignments $data] {
                lappend seen [pils::cell::evaluate [dict get $declared pins $o function] [dict merge $a [dict create $en $level]]]
            }
            if {[llength [lsort -unique $seen]] != 1} break
            lappend levels $o [lindex $seen 0]
        }
        if {[llength $levels] == 2 * [llength $outputs]} {
            return [dict create enables $enables enable $en active $level data $data \
                cases {{- mid} {- floating}} out_level $levels]
        }
    }
    return [dict create enables $enables enable $en]
}

# ---- decks ---------------------------------------------------------------------------------------

proc pils::audit::Common {p corner} {
    set h [dict get $corner header]
    set th [dict get $h thresholds]
    set railLines {}
    dict for {port v} [dict get $p rails] {
        lappend railLines "[pils::deck::source $port] [pils::deck::node $port] 0 [pils::deck::num $v]"
    }
    return [dict create CELL [dict get $p name] CORNER [dict get $corner name] \
        MODELS [pils::corner::model_lib] PROCESS [dict get $corner process] NETLIST netlist.spice \
        TEMPERATURE [dict get $corner temperature] RAILS [join $railLines \n] \
        NODES [join [lmap port [dict get $p nl ports] { pils::deck::node $port }]] RESULTS results.txt]
}

# input ramp (s): floor_slew between the slew thresholds, derated
proc pils::audit::ramp {corner} {
    set h [dict get $corner header]
    set th [dict get $h thresholds]
    return [expr {[pils::corner::limit floor_slew] * [dict get $h units time] * [dict get $h slew_derate_from_library] /
        ([dict get $th slew_upper_threshold_pct_rise] - [dict get $th slew_lower_threshold_pct_rise])}]
}

# input level 0/1 in volts
proc pils::audit::Volts {p pin level} {
    return [expr {$level ? [dict get $p rails [dict get $p drives $pin]] : 0.0}]
}

# PWL of one level per step, each step STEP long with a ramp
proc pils::audit::Wave {levels step ramp} {
    set points [list 0 [pils::deck::num [lindex $levels 0]]]
    set k 0
    foreach v [lrange $levels 1 end] {
        incr k
        set prev [lindex $levels [expr {$k - 1}]]
        lappend points [pils::deck::num [expr {$k * $step}]] [pils::deck::num $prev] \
            [pils::deck::num [expr {$k * $step + $ramp}]] [pils::deck::num $v]
    }
    return "\[ [join $points] \]"
}

proc pils::audit::dc_deck {p corner} {
    set step [pils::corner::limit shifter_rail_step]
    set probes {}
    set prints {}
    set k 0
    foreach n [dict get $p probes] {
        lappend probes "*   probe_$k = v($n)"
        lappend prints "let p$k = v($n)" "echo \"probe_$k = \$&p$k\" >> results.txt"
        incr k
    }
    set states {}
    set n 0
    foreach st [dict get $p states] {
        set alters {}
        dict for {pin level} $st {
            set v [pils::deck::num [Volts $p $pin $level]]
            lappend alters "alter @[pils::deck::source $pin]\[pwl\] = \[ 0 $v 1 $v \]"
        }
        foreach moved [concat none [dict get $p moved]] {
            if {$moved eq "none"} {
                set text "every rail as the corner gives it"
                set lower {}
                set restore {}
            } else {
                set v [dict get $p rails $moved]
                set text "$moved lowered to [pils::deck::num [expr {$v - $step}]] V"
                set lower [list "alter [pils::deck::source $moved] = [pils::deck::num [expr {$v - $step}]]"]
                set restore "alter [pils::deck::source $moved] = [pils::deck::num $v]"
            }
            append states [pils::deck::fill audit_op.sp [dict create STATE $n WHEN [pils::cell::when_text $st] \
                MOVED_TEXT $text MOVED $moved ALTERS [join [concat $alters $lower] \n] PRINTS [join $prints \n] \
                RESTORE $restore RESULTS results.txt]]
        }
        incr n
    }
    set holds {}
    if {[llength [dict get $p holds]]} {
        set holds [Hold_block $p $corner]
    }
    set inputs [lmap pin [dict get $p inputs] { string cat "[pils::deck::source $pin] [pils::deck::node $pin] 0 pwl(0 0 1 0)" }]
    set drives [join [lmap {pin rail} [dict get $p drives] { string cat "$pin from $rail" }] ", "]
    return [pils::deck::fill audit_dc.sp [dict merge [Common $p $corner] [dict create \
        STEP [pils::deck::num $step] DRIVES $drives PROBES [join $probes \n] \
        INPUTS [join $inputs \n] STATES $states HOLDS $holds]]]
}

# input levels of a hold run, one dict per step
proc pils::audit::hold_steps {p l pin level q} {
    set en [dict get $l enable_pin]
    set data [dict get $l data_in_pin]
    set s [dict create]
    foreach i [dict get $p inputs] { dict set s $i 0 }
    dict set s $en [dict get $l enable_on]
    dict set s $data $q
    set steps [list $s]
    dict set s $en [expr {1 - [dict get $l enable_on]}]
    lappend steps $s
    dict set s $pin $level
    lappend steps $s
    set others [lsearch -all -inline -not -exact [dict get $p inputs] $pin]
    set start $s
    foreach a [lrange [Gray $others] 1 end] {
        set s [dict merge $start [Flip $start $a]]
        lappend steps $s
    }
    if {[llength $others]} { lappend steps $start }
    return $steps
}

# assignments of PINS in Gray order
proc pils::audit::Gray {pins} {
    set out {}
    set n [llength $pins]
    for {set i 0} {$i < (1 << $n)} {incr i} {
        set g [expr {$i ^ ($i >> 1)}]
        set a {}
        set k 0
        foreach pin $pins { dict set a $pin [expr {($g >> $k) & 1}]; incr k }
        lappend out $a
    }
    return $out
}

# FROM with the pins FLIPS marks inverted
proc pils::audit::Flip {from flips} {
    set out {}
    dict for {pin f} $flips { dict set out $pin [expr {$f ? 1 - [dict get $from $pin] : [dict get $from $pin]}] }
    return $out
}

proc pils::audit::Hold_block {p corner} {
    set l [dict get $p latch]
    set w [expr {[pils::corner::limit clamp_window] * [dict get $corner header units time]}]
    set r [ramp $corner]
    set out {}
    set n 0
    foreach run [dict get $p holds] {
        lassign $run pin level q
        set steps [hold_steps $p $l $pin $level $q]
        set waves {}
        foreach i [dict get $p inputs] {
            set levels [lmap s $steps { Volts $p $i [dict get $s $i] }]
            lappend waves "alter @[pils::deck::source $i]\[pwl\] = [Wave $levels $w $r]"
        }
        set samples {}
        set measures {}
        set k 0
        foreach o [dict get $p outputs] {
            foreach s $steps {
                set t [pils::deck::num [expr {($k % [llength $steps] + 1) * $w}]]
                lappend samples $t
                lappend measures "meas tran h_$k find v([pils::deck::node $o]) at=$t" "echo \"level_$k = \$&h_$k\" >> results.txt"
                incr k
            }
        }
        set tend [expr {([llength $steps] + 0.001) * $w}]
        append out [pils::deck::fill audit_hold.sp [dict create RUN $n DATA [dict get $l data_in_pin] PRESET $q \
            T1 [pils::deck::num $w] PIN $pin LEVEL $level T2 [pils::deck::num [expr {2 * $w}]] \
            STEP_TIME [pils::deck::num $w] OUT [join [dict get $p outputs] ,] SAMPLES [join [lsort -unique -real $samples] ", "] \
            WAVES [join $waves \n] TSTEP [pils::deck::num [expr {$tend / 1000}]] TEND [pils::deck::num $tend] \
            MEASURES [join $measures \n] RESULTS results.txt]]
        incr n
    }
    return $out
}

# clamp cases {case preset how out expect steps}, three steps each
proc pils::audit::clamp_cases {p declared} {
    set cl [dict get $p clamp]
    set en [dict get $cl enable]
    set active [dict get $cl active]
    set out {}
    set n 0
    foreach c [dict get $cl cases] {
        lassign $c q how
        foreach {o expect} [dict get $cl out_level] {
            set s {}
            foreach i [dict get $p inputs] { dict set s $i 0 }
            if {$expect eq "hold"} {
                set l [dict get $p latch]
                dict set s $en [dict get $l enable_on]
                dict set s [dict get $l data_in_pin] $q
                set level $q
            } else {
                # start at the other level, so a clamp that fails shows
                dict set s $en [expr {1 - $active}]
                foreach a [pils::cell::assignments [dict get $cl data]] {
                    if {[pils::cell::evaluate [dict get $declared pins $o function] [dict merge $s $a]] != $expect} {
                        set s [dict merge $s $a]
                        break
                    }
                }
                set level $expect
            }
            set closed [dict merge $s [dict create $en $active]]
            set mid [dict merge $closed [dict create {*}[concat {*}[lmap d [dict get $cl data] { list $d mid }]]]]
            lappend out [dict create case $n preset $q how $how out $o expect $level steps [list $s $closed $mid]]
            incr n
        }
    }
    return $out
}

proc pils::audit::clamp_deck {p declared corner} {
    set cl [dict get $p clamp]
    set w [expr {[pils::corner::limit clamp_window] * [dict get $corner header units time]}]
    set r [ramp $corner]
    set settle [pils::corner::limit settle_share]
    set roff 1e15
    set data [dict get $cl data]
    set inputs {}
    foreach i [dict get $p inputs] {
        set nd [pils::deck::node $i]
        if {$i in $data} {
            lappend inputs "[pils::deck::source $i] ${nd}_drive 0 pwl(0 0 1 0)" \
                "srelease_$nd $nd ${nd}_drive ${nd}_hold 0 pils_release" "vhold_$nd ${nd}_hold 0 pwl(0 1 1 1)"
        } else {
            lappend inputs "[pils::deck::source $i] $nd 0 pwl(0 0 1 0)"
        }
    }
    set cases {}
    foreach c [clamp_cases $p $declared] {
        set waves {}
        foreach i [dict get $p inputs] {
            set levels [lmap s [dict get $c steps] {
                expr {[dict get $s $i] eq "mid" ? [Volts $p $i 1] / 2.0 : [Volts $p $i [dict get $s $i]]}
            }]
            lappend waves "alter @[pils::deck::source $i]\[pwl\] = [Wave $levels $w $r]"
            if {$i in $data} {
                set release [expr {[dict get $c how] eq "floating" ? 0 : 1}]
                set hold [list 0 1 [pils::deck::num [expr {2 * $w + $r}]] 1 [pils::deck::num [expr {2 * $w + 2 * $r}]] $release]
                lappend waves "alter @vhold_[pils::deck::node $i]\[pwl\] = \[ [join $hold] \]"
            }
        }
        set o [dict get $c out]
        set v [dict get $p rails [Out_rail $p $o]]
        set lvl [expr {[dict get $c expect] * $v}]
        set band [expr {$settle * $v}]
        set edge [expr {[dict get $c expect] ? $lvl - $band : $lvl + $band}]
        set t2 [expr {2 * $w}]
        set tend [expr {3 * $w}]
        set how [expr {[dict get $c how] eq "floating" ? "floats on its gate capacitance" : "stays at mid-rail"}]
        set text "[dict get $cl enable] to [dict get $cl active]"
        if {[dict get $c preset] ne "-"} { set text "latch holding [dict get $c preset], [dict get $cl enable] to [dict get $cl active]" }
        append cases [pils::deck::fill audit_clamp_case.sp [dict create CASE [dict get $c case] \
            TEXT "$text, [join $data ,] $how; $o must hold [dict get $c expect]" \
            ENABLE [dict get $cl enable] ACTIVE [dict get $cl active] DATA [join $data ,] \
            MID [pils::deck::num [expr {[Volts $p [lindex $data 0] 1] / 2.0}]] \
            RELEASE_TEXT [expr {[dict get $c how] eq "floating" ? ", and is let go at [pils::deck::num [expr {$t2 + $r}]] s" : ""}] \
            T1 [pils::deck::num $w] T2 [pils::deck::num $t2] TEND [pils::deck::num $tend] \
            TSTEP [pils::deck::num [expr {$tend / 1000}]] WAVES [join $waves \n] OUT $o OUTNODE [pils::deck::node $o] \
            BAND_LOW [pils::deck::num [expr {$lvl - $band}]] BAND_HIGH [pils::deck::num [expr {$lvl + $band}]] \
            EDGE [pils::deck::num $edge] WATCH [pils::deck::num $w] RESULTS results.txt]]
    }
    set saves [concat [lmap o [dict get $p outputs] { string cat "v([pils::deck::node $o])" }] \
                      [lmap d $data { string cat "v([pils::deck::node $d])" }]]
    return [pils::deck::fill clamp.sp [dict merge [Common $p $corner] [dict create \
        ENABLE [dict get $cl enable] ACTIVE [dict get $cl active] OUTPUTS [join [dict get $p outputs] ,] \
        DATA [join $data ,] MID [pils::deck::num [expr {[Volts $p [lindex $data 0] 1] / 2.0}]] \
        DATA_RAIL [dict get $p drives [lindex $data 0]] ROFF $roff WATCH [pils::deck::num $w] \
        PCT_SETTLE [format %g [expr {100 * $settle}]] INPUTS [join $inputs \n] SAVES [join $saves] CASES $cases]]]
}

# output rail: the netlist's pull-up rail, else the declared one
proc pils::audit::Out_rail {p o} {
    set r [dict get $p pins $o power]
    if {[llength $r] == 1} { return [lindex $r 0] }
    return [dict get $p declared_power $o]
}

# ---- readers -------------------------------------------------------------------------------------

# read_dc TEXT WHERE LOG -> dict bench states {{state ops {{moved probes}}}} holds {{hold levels}}
proc pils::audit::read_dc {text where log} {
    set states {}
    set holds {}
    set st {}
    set op {}
    set hold {}
    foreach l [pils::measure::lines $text $where audit_dc] {
        lassign $l n name value
        set line "$name = $value"
        if {$name eq "state"} {
            if {[llength $holds] || [dict size $hold]} { pils::measure::Fail $where "line $n '$line' follows the hold runs" }
            if {![string is integer -strict $value]} { pils::measure::Fail $where "line $n '$line': a state is a count" }
            if {[dict size $op]} { dict lappend st ops $op; set op {} }
            if {[dict size $st] && [dict get $st state] == $value} continue
            if {[dict size $st]} { lappend states [Close_state $st $where] }
            if {$value != [llength $states]} { pils::measure::Fail $where "line $n '$line' is out of order" }
            set st [dict create state $value ops {}]
        } elseif {$name eq "moved"} {
            if {![dict size $st] || [dict size $op]} { pils::measure::Fail $where "line $n '$line' is out of place" }
            set op [dict create moved $value probes {}]
        } elseif {[regexp {^probe_([0-9]+)$} $name -> k]} {
            if {![dict size $op] || [dict exists $op probes $k]} { pils::measure::Fail $where "line $n '$line' is out of place" }
            dict set op probes $k [pils::measure::Number $where $line $value]
        } elseif {$name eq "hold"} {
            if {[dict size $op]} { dict lappend st ops $op; set op {} }
            if {[dict size $st]} { lappend states [Close_state $st $where]; set st {} }
            if {[dict size $hold]} { lappend holds $hold }
            if {![string is integer -strict $value] || $value != [llength $holds]} { pils::measure::Fail $where "line $n '$line' is out of order" }
            set hold [dict create hold $value levels {}]
        } elseif {[regexp {^level_([0-9]+)$} $name -> k]} {
            if {![dict size $hold] || $k != [llength [dict get $hold levels]]} { pils::measure::Fail $where "line $n '$line' is out of place" }
            dict lappend hold levels [pils::measure::Number $where $line $value]
        } else {
            pils::measure::Fail $where "line $n '$line' is not a line this bench prints"
        }
    }
    if {[dict size $op]} { dict lappend st ops $op }
    if {[dict size $st]} { lappend states [Close_state $st $where] }
    if {[dict size $hold]} { lappend holds $hold }
    pils::measure::expect_transients $log [llength $holds] "hold runs" $where
    return [dict create bench audit_dc states $states holds $holds]
}

proc pils::audit::Close_state {st where} {
    if {![llength [dict get $st ops]]} { pils::measure::Fail $where "state [dict get $st state] has no operating point" }
    foreach o [dict get $st ops] {
        if {![dict size [dict get $o probes]]} { pils::measure::Fail $where "state [dict get $st state] ([dict get $o moved]) printed no probe" }
    }
    return $st
}

# read_clamp TEXT WHERE LOG -> dict bench cases {{case pin start final low high held}}
proc pils::audit::read_clamp {text where log} {
    set cases {}
    set cur {}
    foreach l [pils::measure::lines $text $where clamp] {
        lassign $l n name value
        set line "$name = $value"
        switch -- $name {
            case {
                if {[dict size $cur]} { lappend cases [Close_case $cur $where] }
                if {![string is integer -strict $value] || $value != [llength $cases]} { pils::measure::Fail $where "line $n '$line' is out of order" }
                set cur [dict create case $value]
            }
            pin {
                if {![dict size $cur] || [dict exists $cur pin]} { pils::measure::Fail $where "line $n '$line' is out of place" }
                dict set cur pin $value
            }
            start - final - low - high - held {
                if {![dict size $cur] || [dict exists $cur $name]} { pils::measure::Fail $where "line $n '$line' is out of place" }
                dict set cur $name [pils::measure::Number $where $line $value]
            }
            default { pils::measure::Fail $where "line $n '$line' is not a line this bench prints" }
        }
    }
    if {[dict size $cur]} { lappend cases [Close_case $cur $where] }
    pils::measure::expect_transients $log [llength $cases] cases $where
    return [dict create bench clamp cases $cases]
}

proc pils::audit::Close_case {c where} {
    foreach k {pin start final low high held} {
        if {![dict exists $c $k]} { pils::measure::Fail $where "case [dict get $c case] lacks $k" }
    }
    return $c
}

pils::run::bench audit_dc pils::audit::read_dc {obj {states {list {obj {state n ops {list {obj {moved s probes {map n}}}}}}}
    holds {list {obj {hold n levels {list n}}}}}}
pils::run::bench clamp pils::audit::read_clamp {obj {cases {list {obj {case n pin s start n final n low n high n held n}}}}}

# ---- judging the runs ----------------------------------------------------------------------------

# 0 or 1 within settle_share of the rail, else x
proc pils::audit::logic {v rail} {
    set tol [expr {[pils::corner::limit settle_share] * $rail}]
    if {abs($v) <= $tol} { return 0 }
    if {abs($v - $rail) <= $tol} { return 1 }
    return x
}

# judge_dc PLAN RESULT -> dict run levels follows moves holds
# A node follows a rail when it sits at it and drops by half the step with that rail alone lowered.
proc pils::audit::judge_dc {p r} {
    set where "audit_dc [dict get $p name] (key [string range [dict get $r key] 0 15])"
    set states [dict get $r states]
    if {[llength $states] != [llength [dict get $p states]]} {
        error "pils: $where: [llength $states] states for [llength [dict get $p states]]"
    }
    set moved [concat none [dict get $p moved]]
    set nprobes [llength [dict get $p probes]]
    set v {}
    foreach s $states {
        set ops [dict get $s ops]
        if {[lmap o $ops { dict get $o moved }] ne $moved} {
            error "pils: $where: state [dict get $s state] ran [lmap o $ops { dict get $o moved }], not $moved"
        }
        set row {}
        foreach o $ops {
            set pr [dict get $o probes]
            if {[dict size $pr] != $nprobes} { error "pils: $where: state [dict get $s state] ([dict get $o moved]) gave [dict size $pr] probes for $nprobes" }
            set k 0
            foreach node [dict get $p probes] {
                if {![dict exists $pr $k]} { error "pils: $where: state [dict get $s state] lacks probe_$k" }
                dict set row [dict get $o moved] $node [dict get $pr $k]
                incr k
            }
        }
        lappend v $row
    }
    set step [pils::corner::limit shifter_rail_step]
    set vmax [tcl::mathfunc::max {*}[dict values [dict get $p rails]]]
    set tol [expr {[pils::corner::limit settle_share] * $vmax}]
    set follows {}
    foreach {pin nr} [dict get $p pins] {
        set isIn [expr {$pin in [dict get $p inputs]}]
        foreach {kind nodes on} [list power [dict get $nr pnodes] 0 ground [dict get $nr nnodes] 1] {
            set found {}
            foreach rail [dict get $p moved] {
                set rv [dict get $p rails $rail]
                if {($kind eq "power") != ($rv > 0)} continue
                foreach st [dict get $p states] row $v {
                    if {$isIn && [dict get $st $pin] != $on} continue
                    foreach node $nodes {
                        set v0 [dict get $row none $node]
                        if {abs($v0 - $rv) <= $tol && $v0 - [dict get $row $rail $node] >= $step / 2.0} {
                            if {$rail ni $found} { lappend found $rail }
                        }
                    }
                }
            }
            dict set follows $pin $kind [lsort $found]
        }
    }
    set moves {}
    foreach rail [dict get $p moved] {
        set m 0.0
        foreach row $v {
            foreach node [dict get $p probes] {
                set m [expr {max($m, abs([dict get $row none $node] - [dict get $row $rail $node]))}]
            }
        }
        dict set moves $rail $m
    }
    set levels {}
    foreach row $v {
        set o {}
        foreach out [dict get $p outputs] { dict set o $out [dict get $row none [pils::deck::node $out]] }
        lappend levels $o
    }
    set holds {}
    if {[llength [dict get $r holds]] != [llength [dict get $p holds]]} {
        error "pils: $where: [llength [dict get $r holds]] hold runs for [llength [dict get $p holds]]"
    }
    foreach run [dict get $p holds] h [dict get $r holds] {
        lassign $run pin level q
        set n [llength [hold_steps $p [dict get $p latch] $pin $level $q]]
        if {[llength [dict get $h levels]] != $n * [llength [dict get $p outputs]]} {
            error "pils: $where: hold run [dict get $h hold] gave [llength [dict get $h levels]] samples for $n steps"
        }
        lappend holds [dict create pin $pin level $level preset $q levels [dict get $h levels]]
    }
    set nodes [lmap row $v { dict get $row none }]
    return [dict create run [dict get $r key] levels $levels follows $follows moves $moves holds $holds nodes $nodes]
}

# forcing PLAN DC -> {pin level forces|holds value}: input levels that hold every output
proc pils::audit::forcing {p dc} {
    set out {}
    if {[llength [dict get $p inputs]] < 2} { return $out }
    if {![llength [dict get $p holds]]} {
        foreach pin [dict get $p inputs] {
            foreach level {0 1} {
                set seen {}
                foreach st [dict get $p states] lv [dict get $dc levels] {
                    if {[dict get $st $pin] != $level} continue
                    dict for {o v} $lv { lappend seen [logic $v [dict get $p rails [Out_rail $p $o]]] }
                }
                set seen [lsort -unique $seen]
                if {[llength $seen] == 1 && $seen ne "x"} { lappend out [list $pin $level forces $seen] }
            }
        }
        return $out
    }
    # latch: samples after the pin took its level, per preset
    foreach pin [dict get $p inputs] {
        foreach level {0 1} {
            set per {}
            foreach h [dict get $dc holds] {
                if {[dict get $h pin] ne $pin || [dict get $h level] != $level} continue
                set rail [dict get $p rails [Out_rail $p [lindex [dict get $p outputs] 0]]]
                set after [lsort -unique [lmap x [lrange [dict get $h levels] 2 end] { logic $x $rail }]]
                dict set per [dict get $h preset] [expr {[llength $after] == 1 ? $after : "x"}]
            }
            set vals [lsort -unique [dict values $per]]
            if {"x" in $vals} continue
            if {[llength $vals] == 1} {
                lappend out [list $pin $level forces $vals]
            } elseif {[dict get $per 0] == 0 && [dict get $per 1] == 1} {
                lappend out [list $pin $level holds {}]
            }
        }
    }
    return $out
}

proc pils::audit::forcing_text {f outputs} {
    lassign $f pin level what value
    if {$what eq "holds"} { return "$pin=$level holds [join $outputs ,]" }
    return "$pin=$level forces [join $outputs ,] to $value"
}

# expected output levels per state: 0, 1, or - (latch closed, or the clamp rule's state)
proc pils::audit::expected {p declared} {
    set out {}
    set cl [dict get $p clamp]
    foreach st [dict get $p states] {
        set e {}
        foreach o [dict get $p outputs] {
            set f [dict get $declared pins $o function]
            if {[dict exists $cl active] && [dict get $st [dict get $cl enable]] == [dict get $cl active]} {
                dict set e $o -
            } elseif {[dict get $declared sequential]} {
                set l [dict get $p latch]
                if {[dict get $st [dict get $l enable_pin]] == [dict get $l enable_on]} {
                    set q [dict get $st [dict get $l data_in_pin]]
                    lassign [dict get $l variables] iq iqn
                    dict set e $o [pils::cell::evaluate $f [dict create $iq $q $iqn [expr {1 - $q}]]]
                } else {
                    dict set e $o -
                }
            } else {
                dict set e $o [pils::cell::evaluate $f $st]
            }
        }
        lappend out $e
    }
    return $out
}

# a shifter cell for pils::shifter: one arc, the netlist's rails
proc pils::audit::shifter_cell {p declared} {
    set in [lindex [dict get $p inputs] 0]
    set o [lindex [dict get $p outputs] 0]
    set arc [pils::cell::arc_of [dict get $declared pins $o function] [dict get $p inputs] $in]
    if {![dict size $arc]} { error "pils: [dict get $p name]: the function of $o does not follow $in" }
    set pins {}
    foreach pin [list $in $o] {
        dict set pins $pin [dict create direction [expr {$pin eq $in ? "input" : "output"}] \
            related_power_pin [lindex [dict get $p pins $pin power] 0] related_ground_pin [lindex [dict get $p pins $pin ground] 0]]
    }
    return [dict create name [dict get $p name] flavour plain netlist [dict get $p nl] pg [dict get $p pg] \
        inputs [list $in] outputs [list $o] pins $pins states [pils::cell::assignments [list $in]] \
        arcs [list [dict merge $arc [dict create related $in pin $o]]] function {} source_domain {} level_shifter {} isolation {}]
}

# one input and one output, on rails of their own
proc pils::audit::shifts {p} {
    if {[llength [dict get $p inputs]] != 1 || [llength [dict get $p outputs]] != 1} { return 0 }
    set a [dict get $p pins [lindex [dict get $p inputs] 0]]
    set x [dict get $p pins [lindex [dict get $p outputs] 0]]
    return [expr {[llength [dict get $a power]] == 1 && [llength [dict get $x power]] == 1 && [dict get $a power] ne [dict get $x power]}]
}

# ---- rules ---------------------------------------------------------------------------------------

# Finding ... ?SENSE? ?VALUE?: VALUE is the declared value as it reads at every corner (the grouping
# key), SENSE unsafe or conservative.
proc pils::audit::Finding {rule corner cell pin attribute declared measured unit run {sense unsafe} {value {}}} {
    foreach k {pin declared measured unit run} {
        if {[string trim [set $k]] eq ""} { error "pils: a $rule finding of $cell at $corner has no $k" }
    }
    if {$sense ni {unsafe conservative}} { error "pils: a $rule finding of $cell at $corner has sense '$sense'" }
    return [dict create rule $rule corner $corner cell $cell pin $pin attribute $attribute \
        declared $declared measured $measured unit $unit run $run sense $sense value [expr {$value eq "" ? $declared : $value}]]
}

# floor_sense DECLARED LO HI -> "" where the declared floor lies in the last bracket (LO, HI] or within
# floor_resolution above it, unsafe where it lies at or below LO, conservative above
proc pils::audit::floor_sense {declared lo hi} {
    set res [pils::corner::limit floor_resolution]
    if {$declared <= $lo} { return unsafe }
    if {$declared > $hi + $res + 1e-9} { return conservative }
    return ""
}

# type_sense DECLARED MEASURED -> "" when equal, conservative when the cell shifts in every declared
# direction and more, else unsafe
proc pils::audit::type_sense {declared measured} {
    set d [Directions_of $declared]
    set m [Directions_of $measured]
    if {$d eq $m} { return "" }
    if {[llength $d] && [llength [lmap x $d { expr {$x in $m ? [continue] : $x} }]] == 0} { return conservative }
    return unsafe
}

proc pils::audit::Directions_of {type} {
    switch -- $type {
        "" - "(none)" { return {} }
        LH - HL { return [list $type] }
        HL_LH { return {HL LH} }
        default { error "pils: level_shifter_type '$type' is not LH, HL or HL_LH" }
    }
}

proc pils::audit::Names {list} { return [expr {[llength $list] ? [join $list " and "] : "none"}] }

proc pils::audit::V {x} { return [format %.3f $x] }

# header unit without its leading 1
proc pils::audit::Unit {header what} {
    return [regsub {^1(?=[A-Za-z])} [dict get $header units ${what}_text] {}]
}

# pg_type to role
proc pils::audit::Role {type} {
    variable powerTypes
    if {$type in $powerTypes} { return power }
    set roles {primary_ground ground nwell nwell pwell pwell none none}
    return [expr {[dict exists $roles $type] ? [dict get $roles $type] : $type}]
}

# rule: pg_pin and voltage_name
proc pils::audit::rule_pg {a} {
    set out {}
    dict with a {}
    set nlrun "netlist:[dict get $audit netlist_sha]"
    set ports [dict get $plan nl ports]
    set signals [concat [dict get $plan inputs] [dict get $plan outputs]]
    dict for {pg d} [dict get $declared pg] {
        if {$pg ni $ports} {
            lappend out [Finding pg_pin $corner $cell $pg pg_pin "pg_pin ($pg), [dict get $d pg_type]" "no port $pg in the subckt" port $nlrun]
            continue
        }
        set role [dict get $plan pg $pg]
        if {$role eq "none"} {
            set m "reaches no device (no channel, gate or body)"
            if {[dict exists $dc moves $pg]} {
                set mv [format %.1f [expr {1e3 * [dict get $dc moves $pg]}]]
                append m "; lowered by [pils::corner::limit shifter_rail_step] V it moves no node of the cell by more than $mv mV"
                set run "audit_dc:[dict get $dc run]"
            } else {
                set run $nlrun
            }
            lappend out [Finding pg_pin $corner $cell $pg pg_pin [dict get $d pg_type] $m pg_type $run]
        } elseif {[Role [dict get $d pg_type]] ne [Role $role]} {
            lappend out [Finding pg_pin $corner $cell $pg pg_type [dict get $d pg_type] "$role (from the devices it reaches)" pg_type $nlrun]
        }
        set vn [dict get $d voltage_name]
        if {![dict exists $header voltage_map $vn]} {
            lappend out [Finding pg_pin $corner $cell $pg voltage_name [expr {$vn eq "" ? "(none)" : $vn}] \
                "not in the voltage_map ([join [dict keys [dict get $header voltage_map]] {, }])" port "header:[file tail [dict get $header file]]"]
        }
    }
    foreach port $ports {
        if {$port in $signals || [dict exists $declared pg $port]} continue
        lappend out [Finding pg_pin $corner $cell $port pg_pin "(none)" "a supply port of the subckt, [dict get $plan pg $port]" port $nlrun]
    }
    return $out
}

# rule: related pins
proc pils::audit::rule_related {a} {
    set out {}
    dict with a {}
    set run "audit_dc:[dict get $dc run]"
    dict for {pin nr} [dict get $plan pins] {
        foreach {kind attr} {power related_power_pin ground related_ground_pin} {
            set net [dict get $nr $kind]
            set dcs [dict get $dc follows $pin $kind]
            set d [expr {[dict exists $declared pins $pin $attr] ? [dict get $declared pins $pin $attr] : ""}]
            if {$net eq $dcs} {
                set m [expr {[llength $net] ? [Names $net] : "none: no [expr {$kind eq "power" ? "pfet" : "nfet"}] path from $pin's devices reaches a $kind pin"}]
            } else {
                set m "[Names $dcs] by the DC run, [Names $net] by the netlist"
            }
            if {$d ne $net || $d ne $dcs} {
                lappend out [Finding related $corner $cell $pin $attr [expr {$d eq "" ? "(none)" : $d}] $m port $run]
            }
        }
        if {$pin in [dict get $plan inputs] && [dict exists $declared pins $pin input_signal_level]} {
            set d [dict get $declared pins $pin input_signal_level]
            set net [dict get $nr power]
            if {$d ne $net || $d ne [dict get $dc follows $pin power]} {
                lappend out [Finding related $corner $cell $pin input_signal_level $d [Names $net] port $run]
            }
        }
    }
    return $out
}

# rule: function at the DC states
proc pils::audit::rule_function {a} {
    set out {}
    dict with a {}
    foreach o [dict get $plan outputs] {
        set bad {}
        set want {}
        set rail [dict get $plan rails [Out_rail $plan $o]]
        foreach st [dict get $plan states] e [expected $plan $declared] lv [dict get $dc levels] {
            set x [dict get $e $o]
            if {$x eq "-"} continue
            set v [dict get $lv $o]
            if {[logic $v $rail] ne $x} {
                lappend bad "[V $v] at [pils::cell::when_text $st]"
                lappend want "$x at [pils::cell::when_text $st]"
            }
        }
        if {[llength $bad]} {
            lappend out [Finding function $corner $cell $o function "[dict get $declared pins $o function]: [join $want {, }]" \
                [join $bad ", "] V "audit_dc:[dict get $dc run]" unsafe [dict get $declared pins $o function]]
        }
    }
    return $out
}

# rule: level shifter
proc pils::audit::rule_shifter {a} {
    set out {}
    dict with a {}
    set decl [is_true [attr $declared is_level_shifter]]
    set meas [shifts $plan]
    set in [lindex [dict get $plan inputs] 0]
    set o [lindex [dict get $plan outputs] 0]
    set run "audit_dc:[dict get $dc run]"
    if {$decl != $meas} {
        set m [expr {$meas ? "true: $in on [dict get $plan pins $in power], $o on [dict get $plan pins $o power]" : "false: no input on a rail of its own"}]
        lappend out [Finding level_shifter $corner $cell [expr {$meas ? $in : "(cell)"}] is_level_shifter \
            [expr {$decl ? "true" : "false"}] $m boolean $run]
    }
    if {!$meas} { return $out }
    set type [attr $declared level_shifter_type]
    set range [dict get $declared input_voltage_range]
    set unit [Unit $header voltage]
    if {![dict size $shifter]} {
        set why "none: [dict get $audit shifter_skipped]"
        if {$type ne ""} { lappend out [Finding level_shifter $corner $cell $o level_shifter_type $type $why type $run] }
        lappend out [Finding level_shifter $corner $cell $in input_voltage_range \
            [expr {[llength $range] ? "[V [lindex $range 0]] to [V [lindex $range 1]]" : "(none)"}] $why $unit $run]
        return $out
    }
    set srun "shifter:[dict get $shifter run]"
    set declaredRange [expr {[llength $range] ? "[V [lindex $range 0]] to [V [lindex $range 1]]" : "(none)"}]

    # no direction where the shifter fails with its input rail at VPWR
    set why [dict get $shifter reason]
    if {$why ne ""} {
        if {$type ne ""} { lappend out [Finding level_shifter $corner $cell $o level_shifter_type $type "none: $why" type $srun] }
        lappend out [Finding level_shifter $corner $cell $in input_voltage_range $declaredRange "none: $why" $unit $srun]
        return $out
    }

    set mt [dict get $shifter level_shifter_type]
    if {$type ne $mt} {
        lappend out [Finding level_shifter $corner $cell $o level_shifter_type [expr {$type eq "" ? "(none)" : $type}] \
            "[expr {$mt eq "" ? "none" : $mt}]: [Directions $shifter [dict get $plan pins $in power]]" type $srun [type_sense $type $mt]]
    }
    lassign [dict get $shifter bracket] lo hi
    set m "floor [V $hi] (fails at [V $lo])"
    if {![llength $range]} {
        lappend out [Finding level_shifter $corner $cell $in input_voltage_range "(none)" $m $unit $srun]
    } else {
        set sense [floor_sense [lindex $range 0] $lo $hi]
        if {$sense ne ""} {
            lappend out [Finding level_shifter $corner $cell $in input_voltage_range $declaredRange $m $unit $srun $sense]
        }
    }
    return $out
}

proc pils::audit::Directions {s rail} {
    set out {}
    foreach what {lh hl} {
        set ok [dict get $s $what]
        lappend out "[string toupper $what] [expr {$ok ? "switches" : "fails"}] with $rail at [V [dict get $s ${what}_rail]] V"
    }
    return [join $out ", "]
}

# rule: isolation enable
proc pils::audit::rule_isolation {a} {
    set out {}
    dict with a {}
    set run "audit_dc:[dict get $dc run]"
    set f [forcing $plan $dc]
    set m [expr {[llength $f] ? [join [lmap x $f { forcing_text $x [dict get $plan outputs] }] "; "] : "no input level holds the outputs"}]
    set decl [is_true [attr $declared is_isolation_cell]]
    set meas [expr {[llength $f] > 0}]
    if {$decl != $meas} {
        lappend out [Finding isolation $corner $cell "(cell)" is_isolation_cell [expr {$decl ? "true" : "false"}] $m boolean $run]
    }
    if {!$decl && !$meas} { return $out }
    set enables {}
    foreach pin [dict get $plan inputs] {
        if {[is_true [Declared $declared $pin isolation_cell_enable_pin]]} {
            lappend enables $pin
        }
    }
    set holding [lsort -unique [lmap x $f { lindex $x 0 }]]
    set ok [expr {[llength $enables] > 0}]
    foreach e $enables { if {$e ni $holding} { set ok 0 } }
    if {!$ok} {
        lappend out [Finding isolation $corner $cell [Names $enables] isolation_cell_enable_pin \
            [expr {[llength $enables] ? "[join $enables ,] true" : "(none)"}] $m pin $run]
    }
    return $out
}

# rule: clamp with the source domain off
proc pils::audit::rule_clamp {a} {
    set out {}
    dict with a {}
    set cl [dict get $plan clamp]
    if {![is_true [attr $declared is_isolation_cell]]} { return $out }
    if {![dict exists $cl active]} {
        set n [llength [dict get $cl enables]]
        set m [expr {$n == 1 ? "no level of [dict get $cl enables] holds the declared function constant" : "$n enable pins are declared"}]
        set m "no clamp run: $m"
        foreach o [dict get $plan outputs] {
            lappend out [Finding clamp $corner $cell $o clamp "function [dict get $declared pins $o function]" $m level "audit_dc:[dict get $dc run]"]
        }
        return $out
    }
    set w [expr {[pils::corner::limit clamp_window] * [dict get $header units time]}]
    set tu [dict get $header units time]
    set cases [clamp_cases $plan $declared]
    if {[llength $cases] != [llength [dict get $clamp cases]]} {
        error "pils: clamp of $cell at $corner: [llength [dict get $clamp cases]] cases for [llength $cases]"
    }
    foreach o [dict get $plan outputs] {
        set bad 0
        set parts {}
        set want {}
        foreach c $cases r [dict get $clamp cases] {
            if {[dict get $c out] ne $o} continue
            if {[dict get $r pin] ne $o} { error "pils: clamp of $cell at $corner: case [dict get $r case] is of [dict get $r pin], not $o" }
            set rail [dict get $plan rails [Out_rail $plan $o]]
            set level [logic [dict get $r final] $rail]
            set held [dict get $r held]
            set how [expr {[dict get $c how] eq "floating" ? "floating" : "at mid-rail"}]
            set pre [expr {[dict get $c preset] eq "-" ? "" : "holding [dict get $c preset], "}]
            lappend parts "${pre}[V [dict get $r final]] V held [format %g [expr {$held / $tu}]] [Unit $header time] with [join [dict get $cl data] ,] $how"
            lappend want "${pre}[dict get $c expect]"
            if {$level ne [dict get $c expect] || $held < $w * (1 - 1e-6)} { set bad 1 }
        }
        if {$bad} {
            set fn [dict get $declared pins $o function]
            lappend out [Finding clamp $corner $cell $o "clamp ([dict get $cl enable]=[dict get $cl active])" \
                "[join [lsort -unique $want] {, }] (function $fn)" [join $parts "; "] "V, [Unit $header time]" "clamp:[dict get $clamp run]"]
        }
    }
    return $out
}

# rule: voltage_map
proc pils::audit::rule_voltage_map {corner header audits} {
    set out {}
    set parsed [pils::kit::parse_corner_name $corner]
    set v [dict get $parsed voltage]
    set low [expr {[dict exists $parsed low_voltage] ? [dict get $parsed low_voltage] : $v}]
    set unit [Unit $header voltage]
    set run "name:$corner"
    dict for {name value} [dict get $header voltage_map] {
        if {$name in {VPWR KAPWR VPB}} {
            set want $v
        } elseif {$name in {LOWLVPWR VPWRIN}} {
            set want $low
        } elseif {$name in {VGND VNB VSS}} {
            set want 0.0
        } else {
            lappend out [Finding voltage_map $corner "(library)" $name "voltage_map ($name)" [V $value] "a rail the name cannot give" $unit $run]
            continue
        }
        if {abs($value - $want) > 1e-6} {
            lappend out [Finding voltage_map $corner "(library)" $name "voltage_map ($name)" [V $value] "[V $want] by the name" $unit $run]
        }
    }
    set oc [dict get $header operating_conditions]
    if {abs([dict get $oc voltage] - $v) > 1e-6} {
        lappend out [Finding voltage_map $corner "(library)" "(library)" "operating_conditions voltage" [V [dict get $oc voltage]] "[V $v] by the name" $unit $run]
    }
    if {abs([dict get $oc temperature] - [dict get $parsed temperature]) > 1e-6} {
        lappend out [Finding voltage_map $corner "(library)" "(library)" "operating_conditions temperature" \
            [dict get $oc temperature] "[dict get $parsed temperature] by the name" C $run]
    }
    # shifter input rails
    foreach a $audits {
        set p [dict get $a plan]
        if {![shifts $p]} continue
        set in [lindex [dict get $p inputs] 0]
        set o [lindex [dict get $p outputs] 0]
        set rail [dict get $p pins $in power]
        set orail [dict get $p pins $o power]
        if {![dict exists $header voltage_map $rail]} continue
        set dv [dict get $header voltage_map $rail]
        set ov [dict get $header voltage_map $orail]
        set s [dict get $a shifter]
        set below 0
        if {[dict size $s] && [dict get $s reason] eq ""} {
            lassign [dict get $s bracket] lo hi
            set m "$rail from [V $hi] (floor) to below $orail ([V $ov]) for a shift up"
            set srun "shifter:[dict get $s run]"
            set below [expr {$dv < $hi}]
        } elseif {[dict size $s]} {
            # the shifter fails with its input rail at VPWR, so also below it
            set m "none: [dict get $s reason]"
            set srun "shifter:[dict get $s run]"
            set below 1
        } else {
            set m "none: [dict get $a audit shifter_skipped]"
            set srun "audit_dc:[dict get $a dc run]"
        }
        if {$dv >= $ov - 1e-9 || $below} {
            set value [expr {abs($dv - $ov) <= 1e-9 ? "$rail = $orail" : ($dv > $ov ? "$rail above $orail" : "$rail below the floor")}]
            lappend out [Finding voltage_map $corner [dict get $a cell] $rail "voltage_map ($rail)" \
                "[V $dv] ($orail [V $ov])" $m $unit $srun unsafe $value]
        }
    }
    return $out
}

# constraint_gap SHIPPED MEASURED -> {BELOW {INDEX_1 INDEX_2} ABOVE}: over the measured table's points
# inside the shipped table's index range, the most that the shipped table (index_1, index_2 and values
# row by row, interpolated as Liberty readers do) lies below the measured entry beyond that entry's
# last bisection step, where, and the most it lies above; 0 where it does neither
proc pils::audit::constraint_gap {shipped m} {
    set s1 [dict get $shipped index_1]
    set s2 [dict get $shipped index_2]
    set flat [dict get $shipped values]
    if {[llength $flat] != [llength $s1] * [llength $s2]} {
        error "pils: a shipped table of [llength $flat] entries for [llength $s1] x [llength $s2] index values"
    }
    set rows {}
    for {set i 0} {$i < [llength $s1]} {incr i} { lappend rows [lrange $flat [expr {$i * [llength $s2]}] [expr {($i + 1) * [llength $s2] - 1}]] }
    set t [dict create index_1 $s1 index_2 $s2 values $rows]
    set below 0.0
    set above 0.0
    set at {}
    foreach x [dict get $m index_1] row [dict get $m values] frow [dict get $m fail] {
        if {$x < [lindex $s1 0] || $x > [lindex $s1 end]} continue
        foreach y [dict get $m index_2] v $row f $frow {
            if {$y < [lindex $s2 0] || $y > [lindex $s2 end]} continue
            set d [pils::table::bilinear $t $x $y]
            if {$v - $d > $v - $f && $v - $d > $below} {
                set below [expr {$v - $d}]
                set at [list $x $y]
            }
            if {$d - $v > $above} { set above [expr {$d - $v}] }
        }
    }
    return [list $below $at $above]
}

# rule: the latch's setup and hold against the written model's measurement (decks/constraint.sp,
# kit SPICE), where the written model has this corner; its run must be in the cache. A shipped entry
# below the measured one by more than the bisection's last step is unsafe; one above it, conservative.
# Returns {FINDINGS RESULT}, RESULT the constraint run that was read, or {}.
proc pils::audit::rule_constraint {a} {
    set cell [dict get $a cell]
    set cn [dict get $a measure]
    if {![file exists [file join $::pils::root cells $cell.tcl]]} { return {{} {}} }
    set c [pils::cell::load $cell plain]
    if {![pils::cell::is_latch $c] || $cn ni [pils::corner::names]} { return {{} {}} }
    set corner [pils::corner::get $cn]
    if {"plain" ni [dict get $corner flavours]} { return {{} {}} }
    set session {}
    foreach s [pils::models::sessions [pils::models::triples [list $cell] [pils::corner::names] plain]] {
        if {$cn in [lindex $s 2]} { set session [lindex $s 2] }
    }
    set job [pils::run::keyed [pils::models::constraint_job $c $session]]
    if {![file exists [pils::run::result_path [dict get $job key]]]} {
        error "pils: the written model of $cell has corner $cn on the kit SPICE, and its constraint run [string range [dict get $job key] 0 11] is not in the cache: run make models first"
    }
    set r [pils::run::load_result [dict get $job key]]
    dict set r delay_limit [dict get [pils::models::session_corner $session] delay_limit]
    set mine [pils::table::constraint_tables $c $corner $r]
    set run "constraint:[dict get $r key]"
    set tu [Unit [dict get $a header] time]
    set g [pils::kit::cell_group [dict get $a path] $cell]
    set out {}
    foreach pin [pils::kit::find_all [lindex $g 3] group pin] {
        set pn [string trim [lindex $pin 2 0] \"]
        foreach t [pils::kit::find_all [lindex $pin 3] group timing] {
            set type [string trim [pils::kit::attr [lindex $t 3] timing_type {}] \"]
            if {$type ni {setup_falling hold_falling}} continue
            set kind [string map {_falling ""} $type]
            set rel [string trim [pils::kit::attr [lindex $t 3] related_pin {}] \"]
            foreach edge {rise fall} {
                set tab [pils::kit::find_one [lindex $t 3] group ${edge}_constraint]
                if {$tab eq ""} continue
                set shipped {}
                foreach k {index_1 index_2 values} {
                    set x [pils::kit::find_one [lindex $tab 3] complex $k]
                    dict set shipped $k [lmap v [split [join [lindex $x 2] ,] ,] { expr {double([string trim $v])} }]
                }
                set m [dict get $mine [list $kind $edge]]
                lassign [constraint_gap $shipped $m] below at above
                if {$below == 0 && $above == 0} continue
                set declared [format "%.4f to %.4f" [tcl::mathfunc::min {*}[dict get $shipped values]] [tcl::mathfunc::max {*}[dict get $shipped values]]]
                if {$below > 0} {
                    set text [format "shipped below the measured entry by up to %.4f (%s slew %s, %s slew %s)" \
                        $below $rel [lindex $at 0] $pn [lindex $at 1]]
                    lappend out [Finding constraint [dict get $a corner] $cell $pn "$type ${edge}_constraint ($rel)" $declared \
                        $text $tu $run unsafe "the shipped table"]
                } else {
                    lappend out [Finding constraint [dict get $a corner] $cell $pn "$type ${edge}_constraint ($rel)" $declared \
                        [format "shipped at or above every measured entry, by up to %.4f" $above] $tu $run conservative "the shipped table"]
                }
            }
        }
    }
    return [list $out $r]
}

# ---- the audit -----------------------------------------------------------------------------------

# audit FILES CELLS ?WORKERS? -> dict findings audits runs files cells; FILES is a dict CORNER path
proc pils::audit::audit {files cells {workers {}}} {
    set audits {}
    set jobs {}
    set names {}
    set libraries {}
    foreach {fc path} $files {
        set lib [library $path $cells]
        set corner [corner $fc [dict get $lib header] $path]
        dict set libraries $fc [dict create header [dict get $lib header] corner $corner]
        foreach cell $cells {
            set declared [declared [dict get $lib cells $cell body]]
            set p [plan $cell $declared $corner]
            set a [dict create corner $fc path $path cell $cell declared $declared plan $p header [dict get $lib header] \
                measure [dict get $corner name] mcorner $corner dc {} clamp {} shifter {} \
                audit [dict create netlist_sha [pils::run::sha256_text [dict get $p nl text]] shifter_skipped {}]]
            set decks [list audit_dc [dc_deck $p $corner]]
            if {[dict exists $p clamp cases]} { lappend decks clamp [clamp_deck $p $declared $corner] }
            foreach {bench deck} $decks {
                if {$deck eq ""} continue
                set name "audit/$bench/[dict get $corner name]/$cell"
                if {[dict exists $names $name] && [dict get $names $name] ne $deck} { set name "audit/$bench/$fc/$cell" }
                dict set names $name $deck
                dict set a job $bench [llength $jobs]
                lappend jobs [dict create name $name bench $bench deck $deck netlist [dict get $p nl text] process [dict get $corner process]]
            }
            lappend audits $a
        }
    }
    set results [pils::run::batch $jobs $workers]

    # DC and clamp runs, then the shifters
    set shifterRuns {}
    set out {}
    foreach a $audits {
        set p [dict get $a plan]
        dict set a dc [judge_dc $p [lindex $results [dict get $a job audit_dc]]]
        if {[dict exists $a job clamp]} {
            set r [lindex $results [dict get $a job clamp]]
            dict set a clamp [dict create run [dict get $r key] cases [dict get $r cases]]
        }
        if {[shifts $p]} {
            set why [Shifter_blocked $a]
            if {$why eq ""} {
                dict lappend shifterRuns [dict get $a cell] [dict get $a mcorner]
            } else {
                dict set a audit shifter_skipped $why
            }
        }
        lappend out $a
    }
    set audits $out
    set measured {}
    dict for {cell corners} $shifterRuns {
        set seen {}
        foreach c $corners { if {![dict exists $seen [dict get $c name]]} { dict set seen [dict get $c name] $c } }
        foreach c [dict values $seen] {
            if {![dict exists $c delay_limit]} {
                error "pils: spec/limits.tcl gives no delay_limit for [dict get $c name]: the floor of $cell there cannot be judged"
            }
        }
        set a0 [lsearch -inline -index 0 [lmap a $audits { list [dict get $a cell] $a }] $cell]
        set sc [shifter_cell [dict get [lindex $a0 1] plan] [dict get [lindex $a0 1] declared]]
        foreach c [dict values $seen] s [pils::shifter::measure $sc [dict values $seen] $workers] {
            dict set measured [list $cell [dict get $c name]] $s
        }
    }
    set out {}
    foreach a $audits {
        set k [list [dict get $a cell] [dict get $a measure]]
        if {[dict exists $measured $k]} { dict set a shifter [dict get $measured $k] }
        lappend out $a
    }
    set audits $out

    # rules
    set findings {}
    set written {}
    foreach a $audits {
        foreach rule {rule_pg rule_related rule_function rule_shifter rule_isolation rule_clamp} {
            lappend findings {*}[$rule $a]
        }
        lassign [rule_constraint $a] found run
        lappend findings {*}$found
        if {[dict size $run]} { lappend written $run }
    }
    foreach {fc path} $files {
        set these [lmap a $audits { expr {[dict get $a corner] eq $fc ? $a : [continue]} }]
        lappend findings {*}[rule_voltage_map $fc [dict get $libraries $fc header] $these]
    }
    set runs {}
    foreach r [concat $results [lmap s [dict values $measured] { pils::run::load_result [dict get $s run] }] $written] {
        dict set runs [dict get $r key] [dict create bench [dict get $r bench] deck [dict get $r deck] transients [dict get $r transients]]
    }
    return [dict create findings [Sorted $findings] audits $audits runs $runs files $files cells $cells]
}

# why a shifter cannot be timed at its corner, or ""
proc pils::audit::Shifter_blocked {a} {
    set p [dict get $a plan]
    set o [lindex [dict get $p outputs] 0]
    foreach pin [concat [dict get $p inputs] [dict get $p outputs]] {
        foreach kind {power ground} {
            if {[llength [dict get $p pins $pin $kind]] != 1} {
                set bad "$pin has [Names [dict get $p pins $pin $kind]] as its $kind rail by the netlist"
                break
            }
        }
    }
    set rail [dict get $p rails [Out_rail $p $o]]
    set levels {}
    foreach st [dict get $p states] lv [dict get $a dc levels] {
        set l [logic [dict get $lv $o] $rail]
        lappend levels $l
        lappend text "[V [dict get $lv $o]] V at [pils::cell::when_text $st]"
    }
    if {"x" in $levels || [llength [lsort -unique $levels]] != 2} {
        return "$o does not reach both levels at the corner's rails ([join $text {, }])"
    }
    if {[info exists bad]} { return $bad }
    return ""
}

# by rule, cell, corner
proc pils::audit::Sorted {findings} {
    variable rules
    set order [dict keys $rules]
    return [lsort -command [list pils::audit::Compare $order] $findings]
}

proc pils::audit::Compare {order x y} {
    foreach k {rule cell corner pin attribute} {
        set a [dict get $x $k]
        set b [dict get $y $k]
        if {$k eq "rule"} { set a [lsearch $order $a]; set b [lsearch $order $b] }
        set c [expr {$k eq "rule" ? ($a - $b) : [string compare $a $b]}]
        if {$c != 0} { return $c }
    }
    return 0
}

# ---- findings file -------------------------------------------------------------------------------

proc pils::audit::Csv_field {v} {
    if {[regexp {[",\n]} $v]} { return "\"[string map {\" \"\"} $v]\"" }
    return $v
}

proc pils::audit::write_csv {path findings} {
    variable columns
    set lines [list [join $columns ,]]
    foreach f $findings { lappend lines [join [lmap k $columns { Csv_field [dict get $f $k] }] ,] }
    pils::run::write_file $path "[join $lines \n]\n"
    return $path
}

# check_csv PATH -> rows, each with every column filled
proc pils::audit::check_csv {path} {
    variable columns
    if {![file exists $path]} { error "pils: no findings file $path" }
    set text [pils::run::read_file $path]
    set rows [Csv_rows $text $path]
    if {![llength $rows] || [lindex $rows 0 1] ne $columns} { error "pils: $path: line 1 is not '[join $columns ,]'" }
    foreach r [lrange $rows 1 end] {
        lassign $r line fields
        if {[llength $fields] != [llength $columns]} { error "pils: $path: line $line has [llength $fields] columns, not [llength $columns]" }
        foreach k $columns v $fields {
            if {[string trim $v] eq ""} { error "pils: $path: line $line has no $k" }
        }
    }
    return [expr {[llength $rows] - 1}]
}

# CSV_rows TEXT PATH -> {line fields}
proc pils::audit::Csv_rows {text path} {
    set rows {}
    set line 0
    foreach raw [split [string trimright $text \n] \n] {
        incr line
        set fields {}
        set rest $raw
        while 1 {
            if {[regexp {^"((?:[^"]|"")*)"(,|$)(.*)$} $rest -> f sep rest]} {
                lappend fields [string map {\"\" \"} $f]
            } elseif {[regexp {^([^",]*)(,|$)(.*)$} $rest -> f sep rest]} {
                lappend fields $f
            } else {
                error "pils: $path: line $line cannot be read as CSV"
            }
            if {$sep eq ""} break
        }
        lappend rows [list $line $fields]
    }
    return $rows
}

# ---- distinct findings ---------------------------------------------------------------------------

# grouped FINDINGS -> one dict per distinct finding: rule cell pin attribute value sense unit corners
# rows measured. Unsafe findings come first, then by rule, cell, pin and attribute.
proc pils::audit::grouped {findings} {
    variable rules
    set order [dict keys $rules]
    set groups {}
    foreach f $findings {
        set k [lmap x {cell pin attribute value sense unit} { dict get $f $x }]
        if {![dict exists $groups $k]} {
            dict set groups $k [dict create rule [dict get $f rule] cell [dict get $f cell] pin [dict get $f pin] \
                attribute [dict get $f attribute] value [dict get $f value] sense [dict get $f sense] unit [dict get $f unit] \
                corners {} rows 0 texts {}]
        }
        set g [dict get $groups $k]
        if {[dict get $f corner] ni [dict get $g corners]} { dict lappend g corners [dict get $f corner] }
        dict incr g rows
        dict lappend g texts [dict get $f measured]
        dict set groups $k $g
    }
    set out {}
    foreach g [dict values $groups] {
        dict set g corners [lsort [dict get $g corners]]
        dict set g measured [measured_range [dict get $g texts]]
        lappend out [dict remove $g texts]
    }
    return [lsort -command [list pils::audit::Group_order $order] $out]
}

proc pils::audit::Group_order {order x y} {
    set c [expr {([dict get $x sense] eq "unsafe" ? 0 : 1) - ([dict get $y sense] eq "unsafe" ? 0 : 1)}]
    if {$c != 0} { return $c }
    set c [expr {[lsearch $order [dict get $x rule]] - [lsearch $order [dict get $y rule]]}]
    if {$c != 0} { return $c }
    foreach k {cell pin attribute value} {
        set c [string compare [dict get $x $k] [dict get $y $k]]
        if {$c != 0} { return $c }
    }
    return 0
}

# measured_range TEXTS -> the texts with each number that differs between them given as its least
# to its greatest value. Texts that differ in more than their numbers are listed apart, each with
# its count of rows.
proc pils::audit::measured_range {texts} {
    set forms {}
    foreach t $texts {
        set form {}
        set numbers {}
        set at 0
        foreach {whole number} [regexp -all -indices -inline {(?:^|[^A-Za-z0-9_.])(-?[0-9]+(?:\.[0-9]+)?)(?![A-Za-z0-9_.])} $t] {
            lassign $number a b
            lappend form [string range $t $at [expr {$a - 1}]]
            lappend numbers [string range $t $a $b]
            set at [expr {$b + 1}]
        }
        lappend form [string range $t $at end]
        dict lappend forms $form $numbers
    }
    set out {}
    dict for {form lists} $forms {
        set text [lindex $form 0]
        for {set i 0} {$i < [llength $form] - 1} {incr i} {
            set values [lmap l $lists { lindex $l $i }]
            set least [lindex $values 0]
            set most $least
            foreach v $values {
                if {$v < $least} { set least $v }
                if {$v > $most} { set most $v }
            }
            # as printed, not as expr would reformat them
            if {$least == $most} { append text $least } else { append text "$least to $most" }
            append text [lindex $form $i+1]
        }
        if {[dict size $forms] > 1} { append text " ([Count [llength $lists] row])" }
        lappend out $text
    }
    return [join $out "; "]
}

# What drives isowell_4's X, from its DC runs: the output stage's gate and the net its nfets reach.
proc pils::audit::Undriven {r} {
    set iso4 sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4
    set audits [lmap a [dict get $r audits] { expr {[dict get $a cell] eq $iso4 ? $a : [continue]} }]
    if {![llength $audits]} { return {} }
    set p [dict get [lindex $audits 0] plan]
    set nl [dict get $p nl]
    set o [lindex [dict get $p outputs] 0]
    set gates {}
    set through {}
    foreach dev [dict get $nl devices] {
        if {$o ni [list [dict get $dev d] [dict get $dev s]]} continue
        if {[dict get $dev g] ni $gates} { lappend gates [dict get $dev g] }
        if {![pils::netlist::is_pfet $dev]} {
            set other [expr {[dict get $dev d] eq $o ? [dict get $dev s] : [dict get $dev d]}]
            if {$other ni $through} { lappend through $other }
        }
    }
    if {[llength $gates] != 1 || [llength $through] != 1 || [lindex $through 0] in [dict get $nl ports]} { return {} }
    set gate [lindex $gates 0]
    set net [lindex $through 0]
    set share [pils::corner::limit settle_share]
    set gateOff 0.0
    set off {}
    # per corner: does X stay nearer the net than VPWR at every state
    set follows {}
    set held {}
    foreach a $audits {
        set rail [dict get $a plan rails VPWR]
        set near 1
        set gap 0.0
        set top 0.0
        set xs {}
        set ns {}
        foreach nodes [dict get $a dc nodes] {
            set g [dict get $nodes [node $nl $gate]]
            set x [dict get $nodes [pils::deck::node $o]]
            set v [dict get $nodes [node $nl $net]]
            set gateOff [expr {max($gateOff, $rail - $g)}]
            if {$rail - $g > $share * $rail && [dict get $a corner] ni $off} { lappend off [dict get $a corner] }
            if {abs($x - $v) >= abs($rail - $x)} { set near 0 }
            set gap [expr {max($gap, abs($x - $v))}]
            set top [expr {max($top, $rail - $x)}]
            lappend xs $x
            lappend ns $v
        }
        set d [dict create corner [dict get $a corner] gap $gap top $top xs $xs ns $ns]
        if {$near} { lappend follows $d } else { lappend held $d }
    }
    set ground [lmap x [pils::netlist::rails_of $nl $net n] { expr {[dict exists $p pg $x] ? $x : [continue]} }]
    if {[llength $off] || [llength $ground]} {
        return [list "The output stage of [Cell $iso4] was found driven: its gate $gate leaves VPWR at [Names $off], and the" \
            "nfets from $o reach [Names $ground]." ""]
    }
    set gate [string trimright $gate #]
    set net [string trimright $net #]
    set L [list "$o of [Cell $iso4] is driven by neither rail at any audited corner. The gate of its output stage ($gate)" \
        "sits at VPWR at both levels of A at every corner (at most [format %.3f [expr {1000 * $gateOff}]] mV below it), so the" \
        "pfets from VPWR to $o are off and the nfets tie $o to $net, from which no nfet path reaches a ground pin."]
    if {[llength $follows]} {
        set xs [concat {*}[lmap d $follows { dict get $d xs }]]
        lappend L "At [Count [llength $follows] corner] $o follows $net within\
            [format %.1f [expr {1000 * [tcl::mathfunc::max {*}[lmap d $follows { dict get $d gap }]]}]] mV, at levels from\
            [V [tcl::mathfunc::min {*}$xs]] to [V [tcl::mathfunc::max {*}$xs]] V that leakage and the A-gated pass devices set."
    }
    if {[llength $held]} {
        set ns [concat {*}[lmap d $held { dict get $d ns }]]
        lappend L "At [join [lmap d $held { dict get $d corner }] {, }] it sits within\
            [format %.1f [expr {1000 * [tcl::mathfunc::max {*}[lmap d $held { dict get $d top }]]}]] mV of VPWR instead, held there by\
            the leakage of the off pfets, while $net sits at [V [tcl::mathfunc::min {*}$ns]] to [V [tcl::mathfunc::max {*}$ns]] V."
    }
    lappend L "The function rows of the per-corner tables give the levels of $o with their audit_dc runs." ""
    return $L
}

# ---- report --------------------------------------------------------------------------------------

proc pils::audit::Short {run} {
    if {[regexp {^(audit_dc|clamp|shifter|constraint|netlist):([0-9a-f]{12})[0-9a-f]*$} $run -> kind key]} { return "$kind:$key" }
    return $run
}

proc pils::audit::Count {n what} { return "$n $what[expr {$n == 1 ? "" : "s"}]" }

proc pils::audit::Cell {c} { return [string map {sky130_fd_sc_hd__ ""} $c] }

proc pils::audit::Md {v} { return [string map {| \\|} $v] }

# report RESULT COMMAND SECONDS -> markdown text
proc pils::audit::report {r command seconds} {
    variable rules
    set findings [dict get $r findings]
    set corners [dict keys [dict get $r files]]
    set cells [dict get $r cells]
    set lim [dict create step [pils::corner::limit shifter_rail_step] settle [pils::corner::limit settle_share] \
        window [pils::corner::limit clamp_window] resolution [pils::corner::limit floor_resolution] \
        slew [pils::corner::limit floor_slew] load [pils::corner::limit floor_load]]
    set h [dict get [lindex [dict get $r audits] 0] header]
    set tu [Unit $h time]
    set cu [dict get $h units capacitive_load_text]
    set L {}
    lappend L "# Audit of the shipped sky130_fd_sc_hd Liberty attributes" ""
    lappend L "Generated file: written by `$command` (lib/pils/audit.tcl) at commit [pils::report::commit]; do not edit." \
        "Every run below is the project's own ngspice run on the kit's plain SPICE, at the process section, temperature" \
        "and voltage_map rails of the audited corner. The same findings, with whole cache keys, are in build/audit/findings.csv." ""
    lappend L "The audit covers [llength $cells] cells ([join [lmap c $cells { Cell $c }] {, }]) in [llength $corners] shipped corner files" \
        "([join $corners {, }]). Each finding names the cell, pin and attribute, the value the shipped file declares, the" \
        "measured value and the run that measured it. A run is named by its bench and the first 12 hex digits of its cache" \
        "key (section 6 lists the decks): audit_dc (decks/audit_dc.sp), clamp (decks/clamp.sp), shifter (decks/shifter.sp," \
        "pils::shifter), constraint (decks/constraint.sp, the written model's own run), netlist (the sha256 of the kit's" \
        ".subckt as pils::netlist reads it) or name (the corner's name)." ""

    lappend L "## 1 Findings" ""
    lappend L "A finding is unsafe where the shipped file promises what the cell does not do (a function, a rail, a shift" \
        "direction or an input_voltage_range that fails, or a setup or hold shorter than measured), so a tool that trusts" \
        "the file is optimistic. It is conservative where the cell does better than declared (an input_voltage_range floor" \
        "above the measured one, a setup or hold longer than measured, or fewer shift directions than the cell has)." ""
    set groups [grouped $findings]
    set tables [llength [lsort -unique [lmap f $findings { dict get $f rule }]]]
    lappend L "### 1.1 Distinct findings" ""
    lappend L "Table 1.1 gives one row per distinct finding (cell, pin, attribute and declared value) with its sense, the" \
        "corners where it holds and the measured value over them. Where a measured number differs between corners, its" \
        "range is given. The [Count [llength $groups] row] stand for the [Count [llength $findings] row] of the per-corner" \
        "tables [expr {$tables > 1 ? "1.2 to 1.[expr {$tables + 1}]" : "1.2"}], each of which names its run." ""
    lappend L "| sense | cell | pin | attribute | declared | corners | measured over those corners | unit | rows |" \
        "|---|---|---|---|---|---|---|---|---|"
    foreach g $groups {
        set at [expr {[llength [dict get $g corners]] == [llength [dict keys [dict get $r files]]] ? "all [llength [dict get $g corners]]" : [join [dict get $g corners] {, }]}]
        lappend L "| [dict get $g sense] | [Cell [dict get $g cell]] | [dict get $g pin] | [Md [dict get $g attribute]] | [Md [dict get $g value]] | $at | [Md [dict get $g measured]] | [dict get $g unit] | [dict get $g rows] |"
    }
    lappend L ""
    lappend L {*}[Undriven $r]
    set n 1
    set quiet {}
    dict for {rule title} $rules {
        set rows [lmap f $findings { expr {[dict get $f rule] eq $rule ? $f : [continue]} }]
        if {![llength $rows]} { lappend quiet $rule $title; continue }
        incr n
        set rows [lsort -command [list pils::audit::Compare [dict keys $rules]] $rows]
        set runs [lsort -unique [lmap f $rows { lindex [split [dict get $f run] :] 0 }]]
        lappend L "### 1.$n $title" ""
        lappend L "Table 1.$n lists the [Count [llength $rows] finding] of the $rule rule, sorted by cell and corner, from the runs" \
            "named in its last column ([join $runs {, }])." ""
        lappend L "| cell | corner | pin | attribute | declared | measured | unit | run |" "|---|---|---|---|---|---|---|---|"
        foreach f $rows {
            lappend L "| [Cell [dict get $f cell]] | [dict get $f corner] | [dict get $f pin] | [Md [dict get $f attribute]] | [Md [dict get $f declared]] | [Md [dict get $f measured]] | [dict get $f unit] | [Short [dict get $f run]] |"
        }
        lappend L ""
    }

    lappend L "## 2 Rules that found nothing" ""
    if {![dict size $quiet]} {
        lappend L "Every rule found something at the audited corners." ""
    } else {
        lappend L "These rules ran on every audited cell and corner and found every declared value equal to the measured one:" ""
        dict for {rule title} $quiet { lappend L "- $title." }
        lappend L ""
    }

    lappend L "## 3 What was not audited" ""
    lappend L "The audit reads the groups of the audited cells and the library header of each file; the rest of a file is checked" \
        "only for balanced braces. These attributes were not compared, and why:" ""
    lappend L "- Timing, power and capacitance tables: signoff's models checks judge PILS's own tables, and the shipped tables are" \
        "  not measured here." \
        "- The top of input_voltage_range and output_voltage_range: the shifter is run with its input rail up to" \
        "  [dict get $lim step] V above VPWR only, so no upper limit is measured." \
        "- power_down_function, always_on, level_shifter_data_pin and isolation_cell_data_pin: no rule of the audit reads them." \
        "- The isolation latch's setup and hold at corners where the written model has no kit SPICE flavour (it has" \
        "  [join [lmap cn [pils::corner::names] { expr {"plain" in [dict get [pils::corner::get $cn] flavours] ? $cn : [continue]} }] {, }]), and its enable-to-output timing, which comes with" \
        "  the next release." ""

    lappend L {*}[Named $r]

    lappend L "## 5 How each rule measures" ""
    lappend L "Table 5.1 gives the measurement behind each rule. Bounds come from spec/limits.tcl: a level is 0 or 1 within" \
        "settle_share ([format %g [expr {100 * [dict get $lim settle]}]]%) of its rail, a rail is lowered by shifter_rail_step" \
        "([dict get $lim step] V), a clamp is watched for clamp_window ([dict get $lim window] $tu), and the floor is bisected to" \
        "floor_resolution ([dict get $lim resolution] V) at floor_slew ([dict get $lim slew] $tu) and floor_load ([dict get $lim load] $cu)." ""
    lappend L "| rule | measured by |" "|---|---|"
    foreach {rule text} {
        pg_pin "the subckt's ports and the devices each reaches (a channel makes a power or ground pin, a body
            only a well pin); the voltage_map of the file; a pin that reaches no device is also lowered in the DC run"
        related "the rails that source the devices a pin drives or is driven by, walked through series devices in the
            netlist, each confirmed by the DC run: a node on those devices, sitting at the rail, follows it by at least
            half the step when that rail alone is lowered"
        function "the DC level of each output at every input assignment against the declared function; enabled
            isolation states belong to the clamp rule and a closed latch holds"
        level_shifter "a cell whose input and output devices sit on different rails; pils::shifter bisects the lowest
            input rail at which both edges switch within the corner's delay_limit, inside a bracket whose ends are checked
            first, then runs LH with the input rail halfway between that floor and VPWR and HL with it shifter_rail_step
            above VPWR; the declared floor must lie in the last bracket (within floor_resolution). A shifter that fails
            with its input rail at VPWR has no floor below VPWR, and its findings give that run instead of a direction"
        isolation "the input levels that hold every output at one level whatever the other inputs do (DC states; a
            latch by hold runs from each stored level); the declared enable pin must be one of them. In inputiso1p and
            isobufsrc the data input forces the output too (X = A or SLEEP, X = A and not SLEEP), so the measurement
            cannot tell which pin is meant as the enable"
        clamp "clamp.sp: the declared enable at the level at which the declared function is constant (a latch:
            closed, holding each level), the data input taken to mid-rail and then left there or let float on its gate
            capacitance; the output's level and the time it holds within settle_share"
        constraint "the written model's setup_falling and hold_falling of the latch (decks/constraint.sp on the kit SPICE, by
            bisection; the rule is in its header), read from its cached run where the written model has the corner: each
            measured entry against the shipped table interpolated at the same slews inside its index range, beyond the
            bisection's last step"
        voltage_map "each rail against the corner's name (VPWR, KAPWR and VPB at its voltage, VGND, VNB and VSS at
            0 V, LOWLVPWR and VPWRIN at the _lv voltage or else the name's); operating_conditions against the name; each
            shifter's input rail against the range in which the shifter measured switches with its input below VPWR"
    } {
        lappend L "| $rule | [regsub -all {\s+} $text { }] |"
    }
    lappend L ""

    lappend L "## 6 Runs" ""
    set runs [dict get $r runs]
    lappend L "Table 6.1 lists the [dict size $runs] ngspice sessions behind the findings, each by its deck under build/decks/." "" \
        "| run | deck | transients |" "|---|---|---|"
    foreach k [lsort -command [list pils::audit::By_deck $runs] [dict keys $runs]] {
        set d [dict get $runs $k]
        lappend L "| [dict get $d bench]:[string range $k 0 11] | [dict get $d deck] | [dict get $d transients] |"
    }
    lappend L ""
    set s $pils::run::stats
    lappend L "This command ran [dict get $s runs] sessions ([dict get $s transients] transients) and found [dict get $s cached] in the" \
        "cache, with [pils::run::cores] workers at most, in [format %.0f $seconds] s of wall time."
    return "[join $L \n]\n"
}

proc pils::audit::By_deck {runs a b} { return [string compare [dict get $runs $a deck] [dict get $runs $b deck]] }

# The findings the specification names, each at every audited corner: held, or not found with its run.
proc pils::audit::Named {r} {
    set L {}
    set audits [dict get $r audits]
    set iso4 sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4
    set inv sky130_fd_sc_hd__lpflow_clkinvkapwr_2
    set tap sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2
    set rows {}
    foreach a $audits {
        set c [dict get $a corner]
        set run "audit_dc:[dict get $a dc run]"
        if {[dict get $a cell] eq $iso4} {
            set p [dict get $a plan]
            set low {}
            foreach st [dict get $p states] lv [dict get $a dc levels] {
                if {[dict get $st A] == 0} { set low [dict get $lv X] }
            }
            set held [expr {[logic $low [dict get $p rails VPWR]] ne "0"}]
            dict lappend rows "$iso4: X never falls" [list $c $held "X at [V $low] V with A at 0" $run]
        }
        if {[dict get $a cell] eq $inv} {
            set held [expr {[dict exists $a plan pg VPWR] && [dict get $a plan pg VPWR] eq "none"}]
            dict lappend rows "$inv: VPWR reaches no device" [list $c $held [expr {$held ? "no device" : [dict get $a plan pg VPWR]}] $run]
        }
    }
    foreach {c path} [dict get $r files] {
        set vm [dict get [lindex [lmap a $audits { expr {[dict get $a corner] eq $c ? $a : [continue]} }] 0] header voltage_map]
        set vals [lmap k {LOWLVPWR VPWRIN VPWR} { expr {[dict exists $vm $k] ? [dict get $vm $k] : "none"}}]
        set held [expr {[llength [lsort -unique $vals]] == 1}]
        dict lappend rows "voltage_map: LOWLVPWR = VPWRIN = VPWR" [list $c $held [join [lmap v $vals { expr {$v eq "none" ? $v : [V $v]} }] " / "] "name:$c"]
    }
    lappend L "## 4 Findings the specification names" ""
    lappend L "Table 4.1 gives, for each finding that the specification names, the corners where it holds (its rows are in" \
        "section 1) and each corner where it was not found, with the measured value and the run." "" \
        "| finding | holds at | not found at (measured, run) |" "|---|---|---|"
    dict for {what list} $rows {
        set yes [lmap x $list { expr {[lindex $x 1] ? [lindex $x 0] : [continue]} }]
        set no [lmap x $list { expr {[lindex $x 1] ? [continue] : "[lindex $x 0] ([lindex $x 2], [Short [lindex $x 3]])"} }]
        lappend L "| [Md [Cell $what]] | [expr {[llength $yes] ? "[llength $yes] of [llength $list]: [join $yes {, }]" : "none"}] | [expr {[llength $no] ? [join $no {; }] : "none"}] |"
    }
    lappend L ""
    set floors [lmap a $audits { expr {[dict get $a cell] eq $tap ? $a : [continue]} }]
    if {[llength $floors]} {
        lappend L "Table 4.2 gives the input_voltage_range that [Cell $tap] declares at each corner against the floor that" \
            "pils::shifter measured there: the lowest VPWRIN at which A to X switches both ways within the corner's delay_limit." "" \
            "| corner | declared | measured floor (V) | fails at (V) | level_shifter_type declared, measured | run |" "|---|---|---|---|---|---|"
        foreach a $floors {
            set d [dict get $a declared input_voltage_range]
            set dt [attr [dict get $a declared] level_shifter_type]
            set s [dict get $a shifter]
            if {[dict size $s] && [dict get $s reason] ne ""} {
                lappend L "| [dict get $a corner] | [V [lindex $d 0]] to [V [lindex $d 1]] | none: [Md [dict get $s reason]] | - | $dt, none | [Short shifter:[dict get $s run]] |"
            } elseif {[dict size $s]} {
                lassign [dict get $s bracket] lo hi
                lappend L "| [dict get $a corner] | [V [lindex $d 0]] to [V [lindex $d 1]] | [V $hi] | [V $lo] | $dt, [dict get $s level_shifter_type] | [Short shifter:[dict get $s run]] |"
            } else {
                lappend L "| [dict get $a corner] | [V [lindex $d 0]] to [V [lindex $d 1]] | none: [dict get $a audit shifter_skipped] | - | $dt, none | [Short audit_dc:[dict get $a dc run]] |"
            }
        }
        lappend L ""
    }
    return $L
}

# ---- command -------------------------------------------------------------------------------------

proc pils::audit::main {cmd argv command} {
    variable cells
    set opts {
        {corners.arg "" "shipped corners (default: every file of the kit)"}
        {cells.arg   "" "cells (default: the six lpflow cells)"}
        {jobs.arg    "" "workers (default: cores)"}
    }
    set args $argv
    if {[catch {array set o [cmdline::getoptions args $opts "pils $cmd"]} err]} { error $err }
    if {[llength $args]} { error "pils $cmd: words left over after the options: $args (quote a list: -corners \"A B\")" }
    set chosen [expr {$o(cells) eq "" ? $cells : $o(cells)}]
    foreach c $chosen { if {$c ni $cells} { error "pils $cmd: $c is not one of the audited cells ([join $cells {, }])" } }
    if {$o(jobs) ne ""} { set ::env(PILS_JOBS) $o(jobs) }
    set t [clock milliseconds]
    set files [files $o(corners)]
    set r [audit $files $chosen $o(jobs)]
    set seconds [expr {([clock milliseconds] - $t) / 1000.0}]
    set csv [write_csv [file join $::pils::root build audit findings.csv] [dict get $r findings]]
    set rows [check_csv $csv]
    # only the whole audit is the committed report; a sample stays under build/
    set whole [expr {[dict size $files] == [llength [pils::kit::kit_files]] && [llength $chosen] == [llength $cells]}]
    set md [file join $::pils::root {*}[expr {$whole ? {reports audit.md} : {build audit audit.md}}]]
    pils::run::write_file $md [report $r $command $seconds]
    puts "wrote [pils::run::relative $csv] ($rows findings, every column filled) and [pils::run::relative $md]"
    set s $pils::run::stats
    puts [format "pils audit: %d files, %d cells, %d runs, %d cached, %d transients, %.1f s" \
        [dict size $files] [llength $chosen] [dict get $s runs] [dict get $s cached] [dict get $s transients] $seconds]
}
