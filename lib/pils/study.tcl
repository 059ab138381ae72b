# ==================================================================================================
# study.tcl: the written cells at every shipped kit corner
# ==================================================================================================

package require cmdline

namespace eval pils::study {
    variable kinds {cell_rise cell_fall rise_transition fall_transition}
    # flavour, signoff's name for its netlist, the locked limits file
    variable flavours {
        c     {extracted signoff/pils.limits.toml}
        plain {plain     signoff/pils_plain.limits.toml}
    }
    variable csvColumns {cell arc timing_type table index own_ps kit_ps}
    # signoff's figure and its median from the csv may differ by the csv's rounding to 1 fs
    variable medianAgreement 0.01
}

proc pils::study::dir {args} { return [pils::run::build_dir kit-study {*}$args] }

proc pils::study::Flavour {flavour what} {
    variable flavours
    if {![dict exists $flavours $flavour]} { error "pils: no netlist flavour '$flavour' (c or plain)" }
    return [lindex [dict get $flavours $flavour] [lsearch {netlist limits} $what]]
}

# ---- corners and configurations ------------------------------------------------------------------

# corners ?NAMES? -> the shipped corners asked for, in the kit's file order, each admitted
proc pils::study::corners {{names {}}} {
    set all [lmap f [pils::kit::kit_files] { pils::corner::shipped_name $f }]
    foreach n $names {
        if {$n ni $all} { error "pils: the kit ships no Liberty file for corner $n" }
    }
    if {[llength $names]} { set all [lmap n $all { expr {$n in $names ? $n : [continue]} }] }
    foreach n $all { pils::corner::shipped $n }
    return $all
}

proc pils::study::name {flavour corner} { return "kit-study_${flavour}_$corner" }

# toml_entries PATH -> {TABLE INDEX KEY VALUE} of the plain keys of a limits file, values as written
proc pils::study::toml_entries {path} {
    if {![file exists $path]} { error "pils: no $path" }
    set out {}
    set table {}
    set index 0
    set counts {}
    set open {}
    foreach line [split [pils::run::read_file $path] \n] {
        if {$open ne ""} {
            lset open 3 "[lindex $open 3] [string trim $line]"
            if {[Depth [lindex $open 3]] == 0} { lappend out $open; set open {} }
            continue
        }
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[regexp {^\[\[([A-Za-z_]+)\]\]$} $line -> table]} {
            set index [dict incr counts $table]
        } elseif {[regexp {^\[([A-Za-z_]+)\]$} $line -> table]} {
            set index 0
        } elseif {[regexp {^([A-Za-z_]+)\s*=\s*(.+)$} $line -> key value]} {
            set entry [list $table $index $key $value]
            if {[Depth $value] > 0} { set open $entry } else { lappend out $entry }
        } else {
            error "pils: [file tail $path]: cannot read '$line'"
        }
    }
    if {$open ne ""} { error "pils: [file tail $path]: [lindex $open 2] is not closed" }
    return $out
}

proc pils::study::Depth {text} {
    set text [regsub -all {"[^"]*"} $text {}]
    return [expr {[regexp -all {[\[\{]} $text] - [regexp -all {[\]\}]} $text]}]
}

# locked FLAVOUR CELLS ?PATH? -> dict kind kit bias levels {CELL TEXT}, as the locked limits file
# of the flavour writes them
proc pils::study::locked {flavour cells {path {}}} {
    if {$path eq ""} { set path [file join $::pils::root [Flavour $flavour limits]] }
    set entries [toml_entries $path]
    set d [dict create levels {}]
    foreach e $entries {
        lassign $e table index key value
        if {$table eq "" && $key in {kind kit}} { dict set d $key $value }
        if {$table eq "library" && $key eq "bias"} { dict set d bias $value }
    }
    foreach k {kind kit bias} {
        if {![dict exists $d $k]} { error "pils: [file tail $path] gives no $k" }
    }
    set names {}
    foreach e $entries {
        lassign $e table index key value
        if {$table eq "cell" && $key eq "name"} { dict set names $index [string trim $value "\""] }
    }
    foreach e $entries {
        lassign $e table index key value
        if {$table eq "cell" && $key eq "levels" && [dict exists $names $index] && [dict get $names $index] in $cells} {
            dict set d levels [dict get $names $index] $value
        }
    }
    return $d
}

proc pils::study::Toml_list {items} { return "\[[join [lmap i $items { string cat \" $i \" }] {, }]\]" }

# config FLAVOUR CORNER CELLS LIBS -> the text of one signoff configuration
proc pils::study::config {flavour corner cells libs} {
    set c [pils::corner::get $corner]
    set rails [dict get $c rails]
    set vdd [dict get $rails VPWR]
    set vddl $vdd
    foreach r {VPWRIN LOWLVPWR} { if {[dict exists $rails $r]} { set vddl [dict get $rails $r] } }
    set lock [locked $flavour $cells]
    set L {}
    lappend L "# [name $flavour $corner].toml: written by pils kit-study (lib/pils/study.tcl), never committed"
    lappend L "# Kind, kit, bias and levels as [Flavour $flavour limits] gives them; the corner as" \
        "# the kit's [file tail [dict get $c header file]] gives it."
    lappend L "kind = [dict get $lock kind]" "kit = [dict get $lock kit]" ""
    lappend L "\[\[corner\]\]" "name = \"$corner\"" "process = \"[dict get $c process]\"" \
        "vdd = [pils::liberty::num $vdd]" "temp = [pils::liberty::num [dict get $c temperature]]" \
        "params = {vddl = [pils::liberty::num $vddl]}" "lib = [Toml_list $libs]" ""
    lappend L "\[library\]" "cells = [Toml_list $cells]" "bias = [dict get $lock bias]"
    if {$flavour eq "c"} { lappend L "parasitics = \"c\"" }
    dict for {cell levels} [dict get $lock levels] {
        lappend L "" "\[\[cell\]\]" "name = \"$cell\"" "levels = $levels"
    }
    return "[join $L \n]\n"
}

# ---- signoff's reports ---------------------------------------------------------------------------

# a finite decimal number, as a csv or JSON writes one (string is double takes nan and inf too)
proc pils::study::number {x} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $x]
}

proc pils::study::Status {status where} {
    if {$status ni {pass fail}} { error "pils: $where has status '$status', neither pass nor fail" }
    return $status
}

# read_report PATH CORNER NETLIST -> dict version verdict median reference inputs arcs {items passed
# timing timing_passed worst {ERR ITEM} missed {{ITEM TEXT} ...}}
proc pils::study::read_report {path corner netlist} {
    if {![file exists $path]} { error "pils: no $path" }
    if {[catch {json::json2dict [pils::run::read_file $path]} r]} { error "pils: $path cannot be read: $r" }
    set where [pils::run::relative $path]
    foreach k {version verdict figures inputs} {
        if {![dict exists $r $k]} { error "pils: $where has no $k" }
    }
    foreach check {reference arcs} {
        if {![dict exists $r checks $check status] || ![dict exists $r checks $check items]} {
            error "pils: $where has no $check check"
        }
        Status [dict get $r checks $check status] "$where: $check"
    }
    set item [lsearch -inline -index 1 [lmap i [dict get $r checks reference items] { list $i [dict get $i name] }] $corner/$netlist]
    if {$item eq ""} { error "pils: $where has no reference item $corner/$netlist" }
    Status [dict get [lindex $item 0] status] "$where: reference $corner/$netlist"
    set figure kit_median_error_${corner}_${netlist}_pct
    if {![dict exists $r figures $figure] || ![number [dict get $r figures $figure]]} {
        error "pils: $where gives no number $figure"
    }
    set arcs [dict create items 0 passed 0 timing 0 timing_passed 0 worst {} missed {}]
    foreach it [dict get $r checks arcs items] {
        if {![dict exists $it name] || ![dict exists $it status]} { error "pils: $where: an arcs item lacks its name or status" }
        set status [Status [dict get $it status] "$where: [dict get $it name]"]
        set parts [split [dict get $it name] /]
        if {[lindex $parts 1] ne $corner} { error "pils: $where: arcs item [dict get $it name] is not at $corner" }
        dict incr arcs items
        if {$status eq "pass"} {
            dict incr arcs passed
        } else {
            dict lappend arcs missed [list [dict get $it name] [expr {[dict exists $it text] ? [dict get $it text] : ""}]]
        }
        if {[lindex $parts 2] in {delay slew}} {
            dict incr arcs timing
            if {$status eq "pass"} { dict incr arcs timing_passed }
        }
    }
    if {![dict get $arcs timing]} { error "pils: $where has no delay or slew item in its arcs check" }
    # worst |table / ngspice - 1| over every cell's delay and slew items
    foreach w [dict values [pils::report::worst [dict get $r checks arcs items]]] {
        if {![llength [dict get $arcs worst]] || [lindex $w 0] > [lindex [dict get $arcs worst] 0]} {
            dict set arcs worst [lrange $w 0 1]
        }
    }
    return [dict create version [dict get $r version] verdict [dict get $r verdict] \
        median [expr {double([dict get $r figures $figure])}] reference [dict get [lindex $item 0] status] \
        inputs [dict get $r inputs] arcs $arcs]
}

# read_reference PATH -> rows {cell arc table index own kit} of models/reference.CORNER.csv
proc pils::study::read_reference {path} {
    variable csvColumns
    if {![file exists $path]} { error "pils: no $path" }
    # Python's csv module ends its lines with CR LF
    set lines [lmap l [split [string trimright [pils::run::read_file $path] \r\n] \n] { string trimright $l \r }]
    set where [pils::run::relative $path]
    if {[lindex $lines 0] ne [join $csvColumns ,]} {
        error "pils: $where does not open with [join $csvColumns ,]"
    }
    set rows {}
    set n 1
    foreach line [lrange $lines 1 end] {
        incr n
        set f [split $line ,]
        if {[llength $f] != [llength $csvColumns]} { error "pils: $where: line $n has [llength $f] fields, not [llength $csvColumns]" }
        lassign $f cell arc type table index own kit
        # a delay may be negative (the output crosses before the input at a slow input edge)
        if {![number $own] || ![number $kit] || $kit == 0} {
            error "pils: $where: line $n gives own_ps '$own' and kit_ps '$kit'"
        }
        lappend rows [list $cell $arc $table $index [expr {double($own)}] [expr {double($kit)}]]
    }
    if {![llength $rows]} { error "pils: $where has no entry" }
    return $rows
}

proc pils::study::median {values} {
    set n [llength $values]
    if {!$n} { error "pils: the median of no value" }
    set s [lsort -real $values]
    if {$n % 2} { return [lindex $s [expr {$n / 2}]] }
    return [expr {([lindex $s [expr {$n / 2 - 1}]] + [lindex $s [expr {$n / 2}]]) / 2.0}]
}

# summary ROWS CELLS -> dict entries median cells {CELL %} kinds {KIND %}: unsigned medians whole and
# per cell, and per table kind the signed median of (own - kit) / |kit|, negative where PILS is faster.
# The magnitude is |own / kit - 1|, as signoff's; |kit| keeps the sense where a delay is negative.
proc pils::study::summary {rows cells} {
    variable kinds
    set all {}
    set byCell {}
    set byKind {}
    foreach r $rows {
        lassign $r cell arc table index own kit
        if {$cell ni $cells} { error "pils: the reference csv gives cell $cell, which was not asked for" }
        if {$table ni $kinds} { error "pils: the reference csv gives table $table, not one of [join $kinds {, }]" }
        set e [expr {($own - $kit) / abs($kit) * 100}]
        lappend all [expr {abs($e)}]
        dict lappend byCell $cell [expr {abs($e)}]
        dict lappend byKind $table $e
    }
    set out [dict create entries [llength $rows] median [median $all] cells {} kinds {}]
    foreach c $cells {
        if {![dict exists $byCell $c]} { error "pils: the reference csv has no entry of $c" }
        dict set out cells $c [median [dict get $byCell $c]]
    }
    foreach k $kinds {
        if {![dict exists $byKind $k]} { error "pils: the reference csv has no $k entry" }
        dict set out kinds $k [median [dict get $byKind $k]]
    }
    return $out
}

# agree SUMMARY FIGURE WHERE: the csv's median is signoff's figure
proc pils::study::agree {summary figure where} {
    variable medianAgreement
    if {abs([dict get $summary median] - $figure) > $medianAgreement} {
        error [format "pils: %s: the median of its reference csv is %.4f%%, report.json gives %.4f%%" \
            $where [dict get $summary median] $figure]
    }
}

# follows EXTRACTED PLAIN LIMITS -> which netlists the corner's tables follow within signoff's bounds
proc pils::study::follows {extracted plain limits} {
    if {$extracted eq "" && $plain eq ""} { return "not judged" }
    set out {}
    if {$extracted ne "" && $extracted <= [dict get $limits reference_extracted_pct]} { lappend out extracted }
    if {$plain ne "" && $plain <= [dict get $limits reference_plain_pct]} { lappend out plain }
    if {![llength $out]} { return neither }
    return [join $out " and "]
}

# twins ROWS TWINROWS -> how many entries' kit_ps differ, or an error where the entries differ
proc pils::study::twins {rows twin} {
    set a [lsort [lmap r $rows { lrange $r 0 3 }]]
    set b [lsort [lmap r $twin { lrange $r 0 3 }]]
    if {$a ne $b} { return -1 }
    set kit {}
    foreach r $twin { dict set kit [lrange $r 0 3] [lindex $r 5] }
    set differ 0
    foreach r $rows { if {[dict get $kit [lrange $r 0 3]] != [lindex $r 5]} { incr differ } }
    return $differ
}

# ---- runs ----------------------------------------------------------------------------------------

# run_signoff NAME JOBS -> nothing; signoff's FAIL (exit 1) is a result, any other failure is not
proc pils::study::run_signoff {name jobs} {
    set cfg [file join build kit-study $name.toml]
    set log [dir logs $name.log]
    file mkdir [file dirname $log]
    set cmd [list signoff run $cfg --only reference,arcs]
    if {$jobs ne ""} { lappend cmd -j $jobs }
    set code [catch {exec -ignorestderr {*}$cmd >& $log} err opts]
    if {$code} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] ne "CHILDSTATUS" || [lindex $ec 2] != 1} {
            error "pils: [join $cmd] failed ($err); see [pils::run::relative $log]"
        }
    }
    return [join $cmd]
}

proc pils::study::validate {name} {
    set cfg [file join build kit-study $name.toml]
    if {[catch {exec signoff validate $cfg 2>@1} out]} { error "pils: signoff validate $cfg: $out" }
}

# Each report.json must come from the Liberty just written.
proc pils::study::fresh {name report libs} {
    set sums [pils::run::sha256_files [lmap l $libs { file join $::pils::root $l }]]
    foreach l $libs s $sums {
        if {![dict exists $report inputs $l] || [dict get $report inputs $l] ne $s} {
            error "pils: build/signoff/$name/report.json was not made from $l as it is now: run pils kit-study again"
        }
    }
}

proc pils::study::libs {flavour corner cells} {
    return [lmap c $cells { file join build kit-study lib $flavour $corner $c.lib }]
}

# build CELLS CORNERS FLAVOURS COMMAND JOBS -> {WRITTEN MISSING}: WRITTEN a dict {FLAVOUR CORNER} CELLS,
# MISSING a dict {CELL FLAVOUR CORNER} reason. Every run goes in one batch first; where a part cannot
# be written, each session is then built alone from the cache, so that every part gets its own reason.
proc pils::study::build {cells corners flavours command jobs} {
    set triples [pils::models::triples $cells $corners $flavours]
    set out [dir lib]
    set missing {}
    if {[catch {pils::models::build $triples $command $jobs $out} paths]} {
        set paths {}
        foreach s [pils::models::sessions $triples] {
            lassign $s cell flavour group
            if {[catch {pils::models::build [lmap cn $group { list $cell $cn $flavour }] $command $jobs $out} p]} {
                foreach cn $group {
                    dict set missing [list $cell $flavour $cn] $p
                    file delete [file join $out $flavour $cn $cell.lib]
                }
            } else {
                lappend paths {*}$p
            }
        }
    }
    set written {}
    foreach cn $corners {
        foreach fl $flavours {
            set these [lmap c $cells { expr {[dict exists $missing [list $c $fl $cn]] ? [continue] : $c} }]
            if {[llength $these]} { dict set written [list $fl $cn] $these }
        }
    }
    return [list $written $missing]
}

# ---- report --------------------------------------------------------------------------------------

proc pils::study::Cell {c} { return [string map {sky130_fd_sc_hd__ ""} $c] }
proc pils::study::Pct {x} { return [format %.1f%% $x] }
proc pils::study::Signed {x} { return [format %+.1f%% $x] }

# report RESULTS MISSING CELLS CORNERS FLAVOURS COMMAND LIMITS COMMIT -> markdown; RESULTS is a dict
# keyed {FLAVOUR CORNER} of dict name cells report summary rows, MISSING as build gives it
proc pils::study::report {results missing cells corners flavours command limits commit} {
    variable kinds
    set first [dict get [lindex [dict values $results] 0] report]
    set L {}
    lappend L "# Kit study: the written cells at every shipped corner" ""
    lappend L "Generated file: written by `$command` (lib/pils/study.tcl) at commit $commit; do not edit." \
        "Not part of CI. Every figure below is read from signoff [dict get $first version]'s report.json and" \
        "models/reference.CORNER.csv of the run that the table names." ""
    lappend L "The written cells ([join [lmap c $cells { Cell $c }] {, }]) are characterised at each shipped" \
        "sky130_fd_sc_hd corner, with the process section of the file's name, the temperature of its" \
        "operating_conditions, every rail from its voltage_map, and its own header (units, thresholds, slew derate)." \
        "The Liberty is written under build/kit-study/lib/FLAVOUR/CORNER/. Signoff's reference check then" \
        "compares every delay and slew entry with the kit's own table of that corner, and its arcs check" \
        "simulates each table again at one grid point and one point between grid points. The kit median is the" \
        "median of |PILS / kit - 1| over a corner's entries; its bound is [dict get $limits reference_extracted_pct]% on Magic's C-only" \
        "extraction of the kit layout (flavour c) and [dict get $limits reference_plain_pct]% on the kit's plain SPICE. An arc passes" \
        "within [dict get $limits arc_error_pct]% or [dict get $limits arc_error_ps] ps of ngspice." ""
    lappend L "Each run is `signoff run build/kit-study/NAME.toml --only reference,arcs` (with -j N where the" \
        "command above gives -jobs N), NAME being the run column's kit-study_FLAVOUR_CORNER. The configurations" \
        "are written by the command above and are not committed." ""

    # map
    set classes {}
    lappend L "## 1. Which netlist the shipped tables follow" ""
    lappend L "A shipped corner follows the kit's own device models on a netlist where the kit median of that flavour" \
        "is within signoff's bound. Table 1 gives each corner's kit median on both flavours and the netlists it" \
        "follows; the runs are those of table 2."
    if {[llength $flavours] < 2} {
        lappend L "Only the [join $flavours] flavour was run, so the other netlist is not judged here."
    }
    lappend L "" "| corner | kit median, extracted | kit median, plain | follows |" "|---|---|---|---|"
    foreach cn $corners {
        set m {}
        set shown {}
        foreach fl {c plain} {
            set k [list $fl $cn]
            if {![dict exists $results $k]} {
                lappend m ""
                lappend shown [expr {$fl ni $flavours ? "not run" : "no cell written"}]
                continue
            }
            set x [dict get $results $k report median]
            lappend m $x
            set n [llength [dict get $results $k cells]]
            lappend shown [expr {$n < [llength $cells] ? "[Pct $x] ($n of [llength $cells] cells)" : [Pct $x]}]
        }
        set class [follows {*}$m $limits]
        dict lappend classes $class $cn
        lappend L "| $cn | [join $shown { | }] | $class |"
    }
    lappend L ""
    foreach {k text} {
        "extracted and plain" "The shipped tables of %s follow the kit's models on both netlists."
        extracted             "The shipped tables of %s follow the kit's models on the extracted netlist only."
        plain                 "The shipped tables of %s follow the kit's models on the plain netlist only."
        neither               "The shipped tables of %s follow the kit's models on neither netlist."
        "not judged"          "No cell was written at %s (table 5), so its tables are not judged."
    } {
        if {![dict exists $classes $k]} continue
        set these [dict get $classes $k]
        set list [expr {[llength $these] > 1 ? "[join [lrange $these 0 end-1] {, }] and [lindex $these end]" : $these}]
        lappend L [format $text $list]
    }
    lappend L ""

    # medians
    lappend L "## 2. Kit median per corner, flavour and cell" ""
    lappend L "Table 2 gives signoff's kit median of each corner and flavour (report.json, figure" \
        "kit_median_error_CORNER_NETLIST_pct) and, from the run's reference csv, the median of each cell's entries." ""
    lappend L "| corner | flavour | kit median | reference item | [join [lmap c $cells { Cell $c }] { | }] | entries | run |"
    lappend L "|[string repeat ---| [expr {6 + [llength $cells]}]]"
    dict for {k v} $results {
        lassign $k fl cn
        set s [dict get $v summary]
        set per [lmap c $cells { expr {[dict exists $s cells $c] ? [Pct [dict get $s cells $c]] : "not written"} }]
        lappend L "| $cn | $fl | [Pct [dict get $v report median]] | [dict get $v report reference] | [join $per { | }] | [dict get $s entries] | [dict get $v name] |"
    }
    lappend L ""

    # signed error
    lappend L "## 3. Signed median error per table kind" ""
    lappend L "Table 3 gives, per corner and flavour, the median of (PILS - kit) / |kit| over every cell's entries" \
        "of each table kind, from the run's reference csv. A negative figure means PILS is faster than the" \
        "shipped table; |kit| keeps that sense where a kit delay is negative. Delays are from" \
        "input_threshold_pct of the input's own rail to output_threshold_pct of the output's rail, and" \
        "transitions from slew_lower to slew_upper of the output's rail over slew_derate_from_library, as each" \
        "corner's own header gives them." ""
    lappend L "| corner | flavour | [join $kinds { | }] | run |"
    lappend L "|[string repeat ---| [expr {3 + [llength $kinds]}]]"
    dict for {k v} $results {
        lassign $k fl cn
        lappend L "| $cn | $fl | [join [lmap t $kinds { Signed [dict get $v summary kinds $t] }] { | }] | [dict get $v name] |"
    }
    lappend L ""

    # arcs
    lappend L "## 4. Arcs against ngspice" ""
    lappend L "Table 4 gives, per corner and flavour, the items of signoff's arcs check that passed: all of them" \
        "(delay, slew, capacitance, leakage and energy), and the delay and slew items alone, with the worst" \
        "|table / ngspice - 1| among the latter." ""
    lappend L "| corner | flavour | items passed | delay and slew items passed | worst delay or slew | at item | run |"
    lappend L "|---|---|---|---|---|---|---|"
    set short 0
    dict for {k v} $results {
        lassign $k fl cn
        set a [dict get $v report arcs]
        lassign [dict get $a worst] e item
        if {[dict get $a timing_passed] < [dict get $a timing]} { incr short }
        lappend L "| $cn | $fl | [dict get $a passed] of [dict get $a items] | [dict get $a timing_passed] of [dict get $a timing] | [format %.2f%% $e] | [join [lrange [split $item /] 2 end] /] ([Cell [lindex [split $item /] 0]]) | [dict get $v name] |"
    }
    lappend L ""
    if {$short} {
        lappend L "At [Count $short run] a delay or slew item missed signoff's bound." ""
    } else {
        lappend L "Every delay and slew item of every run is within signoff's bound of [dict get $limits arc_error_pct]% or [dict get $limits arc_error_ps] ps." ""
    }
    set missed {}
    dict for {k v} $results {
        foreach it [dict get $v report arcs missed] { lappend missed [list [dict get $v name] {*}$it] }
    }
    if {[llength $missed]} {
        lappend L "Table 4.1 lists every arcs item that did not pass, with signoff's own text." ""
        lappend L "| run | item | signoff says |" "|---|---|---|"
        foreach m $missed {
            lassign $m run item text
            lappend L "| $run | [string map {| \\|} $item] | [string map {| \\|} $text] |"
        }
        lappend L ""
    }

    # parts not written
    set section 5
    if {[dict size $missing]} {
        lappend L "## 5. Parts not written" ""
        lappend L "Table 5 lists each cell, corner and flavour for which no Liberty was written, with the error that" \
            "stopped it; parts that stopped on the same error share a row. Such a part is left out of its corner's" \
            "signoff run, and no figure stands in for it. An edge's window is its input ramp plus 1.5 times the" \
            "corner's delay_limit of spec/limits.tcl (given beside the corner); a _ccsnoise corner takes its twin's." ""
        lappend L "| cell | corners (delay_limit) | flavours | error |" "|---|---|---|---|"
        set groups {}
        dict for {k why} $missing {
            lassign $k cell fl cn
            dict lappend groups [list $cell $why] [list $fl $cn]
        }
        dict for {g parts} $groups {
            lassign $g cell why
            set at [lsort -unique [lmap p $parts { lindex $p 1 }]]
            set at [lmap cn $corners { expr {$cn in $at ? $cn : [continue]} }]
            if {[llength $at] == [llength $corners] && [llength $corners] > 1} {
                set where "all [llength $corners]"
            } else {
                set where [join [lmap cn $at {
                    format "%s (%g ns)" $cn [expr {[dict get [pils::corner::get $cn] delay_limit] * 1e9}]
                }] {, }]
            }
            set fls [join [lmap fl $flavours { expr {$fl in [lmap p $parts { lindex $p 0 }] ? $fl : [continue]} }] {, }]
            lappend L "| [Cell $cell] | $where | $fls | [string map {| \\| \n "; "} $why] |"
        }
        lappend L ""
        incr section
    }

    # twins
    set noise [lmap cn $corners { expr {[dict get [pils::kit::parse_corner_name $cn] ccsnoise] ? $cn : [continue]} }]
    if {[llength $noise]} {
        lappend L "## $section. The _ccsnoise files" ""
        lappend L "The kit ships [Count [llength $noise] file] named _ccsnoise ([join $noise {, }]), each beside a twin" \
            "without the suffix whose header gives the same temperature, rails, thresholds and units; the _ccsnoise" \
            "file adds CCS noise data. Signoff's reference check takes such a name as a corner of its own, so each" \
            "was built and run like any other corner. PILS characterises it in its twin's session, since process," \
            "temperature and rails are the same, and takes the twin's delay limit. Table $section compares each with its twin." ""
        lappend L "| corner | flavour | twin | kit entries that differ from the twin's | kit median | twin's kit median |"
        lappend L "|---|---|---|---|---|---|"
        foreach cn $noise {
            set twin [string range $cn 0 end-[string length _ccsnoise]]
            foreach fl $flavours {
                if {![dict exists $results [list $fl $cn]] || ![dict exists $results [list $fl $twin]]} continue
                set d [twins [dict get $results [list $fl $cn] rows] [dict get $results [list $fl $twin] rows]]
                set text [expr {$d < 0 ? "not the same entries" : "$d of [dict get $results [list $fl $cn] summary entries]"}]
                lappend L "| $cn | $fl | $twin | $text | [Pct [dict get $results [list $fl $cn] report median]] | [Pct [dict get $results [list $fl $twin] report median]] |"
            }
        }
        lappend L ""
    }
    return "[join $L \n]\n"
}

proc pils::study::Count {n word} { return "$n $word[expr {$n == 1 ? {} : {s}}]" }

# ---- command -------------------------------------------------------------------------------------

proc pils::study::main {cmd argv command} {
    set opts {
        {cells.arg    "" "cells (default: every cells/*.tcl)"}
        {corners.arg  "" "shipped corners (default: every Liberty file of the kit)"}
        {flavours.arg "c plain" "netlist flavours"}
        {jobs.arg     "" "workers and signoff's cores (default: cores)"}
        {report          "write the report from the runs on disk, running nothing"}
    }
    set args $argv
    if {[catch {array set o [cmdline::getoptions args $opts "pils $cmd"]} err]} { error $err }
    if {[llength $args]} { error "pils $cmd: words left over after the options: $args (quote a list: -corners \"A B\")" }
    set described [pils::models::described]
    set cells [expr {$o(cells) eq "" ? $described : $o(cells)}]
    foreach c $cells { if {$c ni $described} { error "pils $cmd: $c has no description in cells/" } }
    foreach fl $o(flavours) { Flavour $fl netlist }
    if {$o(jobs) ne ""} { set ::env(PILS_JOBS) $o(jobs) }
    set corners [corners $o(corners)]
    set limits [pils::report::limits]
    set t [clock milliseconds]

    set missingFile [dir missing.txt]
    if {!$o(report)} {
        lassign [build $cells $corners $o(flavours) $command $o(jobs)] written missing
        set lines [lmap {k why} $missing { list {*}$k [string map {\n "; " \t " "} $why] }]
        pils::run::write_file $missingFile [join [lmap l $lines { join $l \t }] \n]
        foreach cn $corners {
            foreach fl $o(flavours) {
                if {[dict exists $written [list $fl $cn]]} continue
                file delete [dir [name $fl $cn].toml]
                file delete -force [pils::run::build_dir signoff [name $fl $cn]]
            }
        }
        dict for {k these} $written {
            lassign $k fl cn
            pils::run::write_file [dir [name $fl $cn].toml] [config $fl $cn $these [libs $fl $cn $these]]
            validate [name $fl $cn]
        }
        dict for {k these} $written {
            lassign $k fl cn
            run_signoff [name $fl $cn] $o(jobs)
            puts "ran signoff on build/kit-study/[name $fl $cn].toml"
        }
    } else {
        set missing [read_missing $missingFile $cells $corners $o(flavours)]
    }

    set results {}
    foreach cn $corners {
        foreach fl $o(flavours) {
            set these [lmap c $cells { expr {[dict exists $missing [list $c $fl $cn]] ? [continue] : $c} }]
            if {![llength $these]} continue
            set name [name $fl $cn]
            set out [pils::run::build_dir signoff $name]
            set r [read_report [file join $out report.json] $cn [Flavour $fl netlist]]
            fresh $name $r [libs $fl $cn $these]
            set rows [read_reference [file join $out models reference.$cn.csv]]
            set s [summary $rows $these]
            agree $s [dict get $r median] "build/signoff/$name"
            dict set results [list $fl $cn] [dict create name $name cells $these report $r summary $s rows $rows]
        }
    }
    # a sample of corners or flavours stays under build/; the report names its cells
    set whole [expr {[llength $corners] == [llength [pils::kit::kit_files]] && [llength $o(flavours)] == 2}]
    set md [file join $::pils::root {*}[expr {$whole ? {reports kit-study.md} : {build kit-study kit-study.md}}]]
    pils::run::write_file $md [report $results $missing $cells $corners $o(flavours) $command $limits [pils::report::commit]]
    puts "wrote [pils::run::relative $md]"
    set s $pils::run::stats
    puts [format "pils kit-study: %d corners, %d cells, %d runs, %d cached, %d transients, %.1f s" \
        [llength $corners] [llength $cells] [dict get $s runs] [dict get $s cached] [dict get $s transients] \
        [expr {([clock milliseconds] - $t) / 1000.0}]]
    if {[dict size $missing]} {
        error "pils kit-study: [dict size $missing] of [expr {[llength $cells] * [llength $corners] * [llength $o(flavours)]}] cell, corner and flavour parts could not be written; [pils::run::relative $md] lists them"
    }
}

# read_missing PATH CELLS CORNERS FLAVOURS -> the parts that the last build could not write
proc pils::study::read_missing {path cells corners flavours} {
    if {![file exists $path]} { error "pils: no [pils::run::relative $path]: run pils kit-study without -report first" }
    set missing {}
    foreach line [split [pils::run::read_file $path] \n] {
        if {$line eq ""} continue
        lassign [split $line \t] cell fl cn why
        if {$cell in $cells && $fl in $flavours && $cn in $corners} { dict set missing [list $cell $fl $cn] $why }
    }
    return $missing
}
