# ==================================================================================================
# kit.tcl: the kit Liberty reader and header checks
# ==================================================================================================

namespace eval pils::kit {
    namespace export parse header header_check cell_group find_all find_one attr kit_files
    variable headerAttrs {
        time_unit voltage_unit leakage_power_unit current_unit
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library
    }
}

# ---- kit files -----------------------------------------------------------------------------------

proc pils::kit::lib_dir {{kit sky130_fd_sc_hd}} {
    if {$kit ni {sky130_fd_sc_hd}} {
        error "pils: unknown kit '$kit': this tool characterises sky130_fd_sc_hd only"
    }
    if {![info exists ::env(PDK_ROOT)]} { error "pils: PDK_ROOT is not set" }
    set dir [file join $::env(PDK_ROOT) sky130A libs.ref $kit lib]
    if {![file isdirectory $dir]} { error "pils: no Liberty folder $dir" }
    return $dir
}

proc pils::kit::kit_files {{kit sky130_fd_sc_hd}} {
    set files [lsort [glob -nocomplain -directory [lib_dir $kit] ${kit}__*.lib]]
    if {![llength $files]} { error "pils: no Liberty file of $kit in [lib_dir $kit]" }
    return $files
}

proc pils::kit::kit_file {corner {kit sky130_fd_sc_hd}} {
    set f [file join [lib_dir $kit] ${kit}__${corner}.lib]
    if {![file exists $f]} { error "pils: the kit ships no Liberty file for corner $corner ($f)" }
    return $f
}

# ---- parser --------------------------------------------------------------------------------------

# parse TEXT ?SOURCE? -> statements {attr NAME VALUE}, {complex NAME ARGS}, {group NAME ARGS BODY}
proc pils::kit::parse {text {source text}} {
    # Comments and continuations keep their line breaks, so an error names the file's own line.
    set out {}
    set at 0
    foreach {from to} [join [regexp -all -indices -inline {/\*.*?\*/} $text]] {
        append out [string range $text $at [expr {$from - 1}]] [regsub -all {[^\n]} [string range $text $from $to] {}]
        set at [expr {$to + 1}]
    }
    set text [append out [string range $text $at end]]
    regsub -all {\\(\r?\n)} $text { \1} text
    set pos 0
    set body [ParseBody text pos $source 0]
    SkipSpace text pos
    if {$pos < [string length $text]} {
        error "pils: [Where $text $pos $source]: unexpected '[string index $text $pos]'"
    }
    return $body
}

proc pils::kit::Where {text pos source} {
    set line [expr {[regexp -all {\n} [string range $text 0 [expr {$pos - 1}]]] + 1}]
    return "$source: line $line"
}

proc pils::kit::SkipSpace {tv pv} {
    upvar 1 $tv text $pv pos
    if {[regexp -indices -start $pos {\S} $text m]} {
        set pos [lindex $m 0]
    } else {
        set pos [string length $text]
    }
}

proc pils::kit::Token {tv pv source} {
    upvar 1 $tv text $pv pos
    SkipSpace text pos
    set c [string index $text $pos]
    if {$c eq ""} { return [list eof {}] }
    if {$c eq "\""} {
        if {![regexp -indices -start [expr {$pos + 1}] {"} $text m]} {
            error "pils: [Where $text $pos $source]: unterminated string"
        }
        set end [lindex $m 0]
        set s [string range $text [expr {$pos + 1}] [expr {$end - 1}]]
        set pos [expr {$end + 1}]
        return [list string $s]
    }
    if {[string first $c "(){}:;,"] >= 0} {
        incr pos
        return [list punct $c]
    }
    if {![regexp -indices -start $pos {[^\s(){}:;,"]+} $text m] || [lindex $m 0] != $pos} {
        error "pils: [Where $text $pos $source]: unexpected '$c'"
    }
    set w [string range $text $pos [lindex $m 1]]
    set pos [expr {[lindex $m 1] + 1}]
    return [list word $w]
}

proc pils::kit::ParseBody {tv pv source depth} {
    upvar 1 $tv text $pv pos
    set out {}
    while 1 {
        set at $pos
        lassign [Token text pos $source] kind value
        if {$kind eq "eof"} {
            if {$depth > 0} { error "pils: [Where $text $at $source]: a group is not closed" }
            return $out
        }
        if {$kind eq "punct" && $value eq "\}"} {
            if {$depth == 0} { error "pils: [Where $text $at $source]: '\}' with no group open" }
            return $out
        }
        if {$kind eq "punct" && $value eq ";"} { continue }
        if {$kind ne "word"} {
            error "pils: [Where $text $at $source]: expected a name, found '$value'"
        }
        set name $value
        set at2 $pos
        lassign [Token text pos $source] k2 v2
        if {$k2 eq "punct" && $v2 eq ":"} {
            set vals {}
            while 1 {
                set at3 $pos
                lassign [Token text pos $source] k3 v3
                if {$k3 eq "punct" && $v3 eq ";"} break
                if {$k3 eq "punct" && $v3 eq "\}"} { set pos $at3; break }
                if {$k3 eq "eof" || $k3 eq "punct"} {
                    error "pils: [Where $text $at3 $source]: attribute $name is not ended by ';'"
                }
                # the kit ends some attributes at the line break, with no ';'
                lappend vals $v3
                if {[regexp -start $pos {\A[ \t]*\r?\n} $text]} {
                    set save $pos
                    lassign [Token text pos $source] k4 v4
                    if {!($k4 eq "punct" && $v4 eq ";")} { set pos $save }
                    break
                }
            }
            if {![llength $vals]} {
                error "pils: [Where $text $at2 $source]: attribute $name has no value"
            }
            lappend out [list attr $name [join $vals " "]]
        } elseif {$k2 eq "punct" && $v2 eq "("} {
            set args {}
            set cur {}
            while 1 {
                set at3 $pos
                lassign [Token text pos $source] k3 v3
                if {$k3 eq "punct" && $v3 eq ")"} {
                    if {[llength $cur] || [llength $args]} { lappend args [join $cur " "] }
                    break
                }
                if {$k3 eq "punct" && $v3 eq ","} { lappend args [join $cur " "]; set cur {}; continue }
                if {$k3 eq "eof" || $k3 eq "punct"} {
                    error "pils: [Where $text $at3 $source]: '$name (' is not closed"
                }
                lappend cur $v3
            }
            set at4 $pos
            lassign [Token text pos $source] k4 v4
            if {$k4 eq "punct" && $v4 eq "\{"} {
                set body [ParseBody text pos $source [expr {$depth + 1}]]
                lappend out [list group $name $args $body]
            } elseif {$k4 eq "punct" && $v4 eq ";"} {
                lappend out [list complex $name $args]
            } else {
                # a complex attribute at the end of a line with no ';'
                set pos $at4
                if {$k4 eq "punct" && $v4 ne "\}"} {
                    error "pils: [Where $text $at4 $source]: unexpected '$v4' after $name (...)"
                }
                lappend out [list complex $name $args]
            }
        } else {
            error "pils: [Where $text $at2 $source]: expected ':' or '(' after $name"
        }
    }
}

# ---- queries on a parsed body --------------------------------------------------------------------

proc pils::kit::attr {body name {default \x00}} {
    foreach s $body {
        if {[lindex $s 0] eq "attr" && [lindex $s 1] eq $name} { return [lindex $s 2] }
    }
    if {$default ne "\x00"} { return $default }
    error "pils: no attribute $name"
}

proc pils::kit::find_all {body kind name} {
    set out {}
    foreach s $body {
        if {[lindex $s 0] eq $kind && [lindex $s 1] eq $name} { lappend out $s }
    }
    return $out
}

proc pils::kit::find_one {body kind name {arg {}}} {
    foreach s [find_all $body $kind $name] {
        if {$arg eq "" || [lindex $s 2 0] eq $arg} { return $s }
    }
    return {}
}

# ---- header --------------------------------------------------------------------------------------

# header_text PATH -> {LIBNAME TEXT}: the library group up to its first cell
proc pils::kit::header_text {path} {
    if {![file exists $path]} { error "pils: no Liberty file $path" }
    set f [open $path r]
    set text {}
    set n 0
    set cell 0
    while {[gets $f line] >= 0} {
        if {[regexp {^\s*cell\s*\(} $line]} { set cell 1; break }
        append text $line \n
        if {[incr n] > 20000} { close $f; error "pils: $path: no cell group in its first 20000 lines" }
    }
    close $f
    regsub -all {/\*.*?\*/} $text {} text
    if {![regexp {^\s*library\s*\(\s*"?([^")]*)"?\s*\)\s*\{} $text -> libname]} {
        error "pils: $path: the file does not open with library (NAME) \{"
    }
    regexp -indices {\{} $text m
    set body [string range $text [expr {[lindex $m 0] + 1}] end]
    # a header with no cell group ends with the library's own brace
    if {!$cell && ![regsub {\}\s*$} $body {} body]} { error "pils: $path: the library group is not closed" }
    return [list $libname $body]
}

# unit text to SI scale
proc pils::kit::Unit {text what dimension} {
    set t [string tolower [string trim $text "\" "]]
    if {![regexp {^([0-9.]+)\s*([munpf]?)([a-z]+)$} $t -> n p u] || $u ne $dimension} {
        error "pils: $what '$text' cannot be read as a unit of [dict get {s time v voltage w power a current} $dimension]"
    }
    set scale [dict get {"" 1.0 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} $p]
    return [expr {$n * $scale}]
}

# header PATH -> dict: library file raw units thresholds (shares) slew_derate_from_library
# voltage_map {NAME V} operating_conditions {name voltage temperature process}
proc pils::kit::header {path} {
    variable headerAttrs
    lassign [header_text $path] libname text
    set body [parse $text [file tail $path]]
    set h [dict create library $libname file $path]
    foreach a $headerAttrs {
        set v [attr $body $a {}]
        if {$v eq ""} { error "pils: [file tail $path] lacks $a" }
        dict set h raw $a [string trim $v "\""]
    }
    set cap [find_one $body complex capacitive_load_unit]
    if {$cap eq ""} { error "pils: [file tail $path] lacks capacitive_load_unit" }
    lassign [lindex $cap 2] cn cu
    set cu [string trim $cu "\" "]
    if {![string is double -strict $cn] || [string tolower $cu] ni {ff pf nf}} {
        error "pils: [file tail $path] capacitive_load_unit ([join [lindex $cap 2] ,]) cannot be read"
    }
    dict set h raw capacitive_load_unit "$cn,$cu"
    dict set h units capacitive_load [expr {$cn * [dict get {ff 1e-15 pf 1e-12 nf 1e-9} [string tolower $cu]]}]
    dict set h units capacitive_load_text [string tolower $cu]
    foreach {key a dim} {time time_unit s voltage voltage_unit v leakage_power leakage_power_unit w current current_unit a} {
        dict set h units $key [Unit [dict get $h raw $a] $a $dim]
        dict set h units ${key}_text [string trim [dict get $h raw $a] "\""]
    }
    foreach a [lrange $headerAttrs 4 end-1] {
        set v [dict get $h raw $a]
        if {![string is double -strict $v] || $v < 0 || $v > 100} {
            error "pils: [file tail $path] $a is '$v', not a percentage"
        }
        dict set h thresholds $a [expr {$v / 100.0}]
    }
    set d [dict get $h raw slew_derate_from_library]
    if {![string is double -strict $d] || $d <= 0} { error "pils: [file tail $path] slew_derate_from_library '$d'" }
    dict set h slew_derate_from_library [expr {double($d)}]
    set vm {}
    foreach s [find_all $body complex voltage_map] {
        lassign [lindex $s 2] n v
        if {![string is double -strict $v]} { error "pils: [file tail $path] voltage_map($n) is not a number" }
        dict set vm [string trim $n "\""] [expr {double($v)}]
    }
    if {![dict size $vm]} { error "pils: [file tail $path] has no voltage_map" }
    dict set h voltage_map $vm
    set def [string trim [attr $body default_operating_conditions {}] "\""]
    set oc [find_one $body group operating_conditions $def]
    if {$def eq "" || $oc eq ""} { error "pils: [file tail $path] has no default operating_conditions" }
    set ocd [dict create name $def]
    foreach a {voltage temperature process} {
        set v [attr [lindex $oc 3] $a {}]
        if {![string is double -strict $v]} { error "pils: [file tail $path] operating_conditions $def lacks $a" }
        dict set ocd $a [expr {double($v)}]
    }
    dict set h operating_conditions $ocd
    return $h
}

# thresholds, derate and units
proc pils::kit::shared_part {h} {
    set out {}
    foreach k [lsort [dict keys [dict get $h raw]]] {
        set v [dict get $h raw $k]
        if {[string is double -strict $v]} { set v [expr {double($v)}] }
        lappend out $k $v
    }
    return $out
}

# header_check FILES REFERENCE -> the reference's header once every file agrees with it
proc pils::kit::header_check {files reference} {
    set ref [header $reference]
    set want [shared_part $ref]
    foreach f $files {
        set got [shared_part [header $f]]
        foreach {k v} $want {
            if {![dict exists $got $k]} { error "pils: [file tail $f] lacks $k" }
            if {[dict get $got $k] ne $v} {
                error "pils: [file tail $f] gives $k = [dict get $got $k], [file tail $reference] gives $v"
            }
        }
    }
    return $ref
}

# cell_group PATH CELL -> the cell's parsed group, or "" where the file lacks it
proc pils::kit::cell_group {path cell} {
    set f [open $path r]
    set text [read $f]
    close $f
    set i [string first "cell (\"$cell\")" $text]
    if {$i < 0} { set i [string first "cell (\"$cell\" )" $text] }
    if {$i < 0} { return {} }
    set open [string first "\{" $text $i]
    set depth 0
    set n [string length $text]
    for {set j $open} {$j < $n} {incr j} {
        set c [string index $text $j]
        if {$c eq "\{"} { incr depth } elseif {$c eq "\}"} { incr depth -1; if {$depth == 0} break }
    }
    if {$depth != 0} { error "pils: [file tail $path]: cell $cell is not closed" }
    set body [parse [string range $text [expr {$open + 1}] [expr {$j - 1}]] "[file tail $path] cell $cell"]
    return [list group cell [list $cell] $body]
}

# ---- corner names --------------------------------------------------------------------------------

# PROCESS_TEMPC_VvVV(_lvVvVV)(_ccsnoise) -> {process temperature voltage ?low_voltage? ccsnoise}
proc pils::kit::parse_corner_name {name} {
    if {![regexp {^(tt|ss|ff|sf|fs)_(n?)([0-9]+)C_([0-9])v([0-9]{2})(_lv([0-9])v([0-9]{2}))?(_ccsnoise)?$} $name -> p neg t vi vf - li lf cc]} {
        error "pils: corner name '$name' is not of the form PROCESS_TEMPC_VvVV(_lvVvVV)(_ccsnoise)"
    }
    set temp [scan $t %d]
    if {$neg eq "n"} { set temp [expr {-$temp}] }
    set d [dict create process $p temperature $temp voltage [expr {$vi + [scan $vf %d] / 100.0}] ccsnoise [expr {$cc ne ""}]]
    if {$li ne ""} { dict set d low_voltage [expr {$li + [scan $lf %d] / 100.0}] }
    return $d
}
