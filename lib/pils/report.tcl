# ==================================================================================================
# report.tcl: short reports from signoff report.json files
# ==================================================================================================

namespace eval pils::report {}

proc pils::report::signoff_report {name} {
    set path [file join $::pils::root build signoff $name report.json]
    if {![file exists $path]} { error "pils: no $path: run signoff run signoff/$name.toml first" }
    if {[catch {json::json2dict [pils::run::read_file $path]} r]} { error "pils: $path cannot be read: $r" }
    foreach k {version verdict checks figures} {
        if {![dict exists $r $k]} { error "pils: $path has no $k" }
    }
    if {![dict exists $r checks arcs items]} { error "pils: $path has no arcs items" }
    return $r
}

proc pils::report::commit {} {
    if {[catch {exec git -C $::pils::root rev-parse --short=12 HEAD} head]} { return "no commit" }
    set dirty [exec git -C $::pils::root status --porcelain --untracked-files=no]
    return [expr {$dirty eq "" ? $head : "$head with uncommitted changes"}]
}

# worst ITEMS -> {{CELL CORNER} {ERR% ITEM TABLE NGSPICE STATUS}}: largest |table / ngspice - 1|
proc pils::report::worst {items} {
    set out {}
    foreach it $items {
        if {![dict exists $it table_ps]} continue
        lassign [split [dict get $it name] /] cell corner
        foreach ng [dict get $it ngspice_ps] {
            if {$ng == 0} { error "pils: signoff item [dict get $it name] gives ngspice 0 ps" }
            set e [expr {abs(double([dict get $it table_ps]) / $ng - 1) * 100}]
            set k [list $cell $corner]
            if {![dict exists $out $k] || [lindex [dict get $out $k] 0] < $e} {
                dict set out $k [list $e [dict get $it name] [dict get $it table_ps] $ng [dict get $it status]]
            }
        }
    }
    return $out
}

# limits ?TEXT? -> {NAME VALUE} of `signoff help limits`
proc pils::report::limits {{text {}}} {
    if {$text eq "" && [catch {exec signoff help limits} text]} { error "pils: signoff help limits failed: $text" }
    set out {}
    foreach k {arc_error_pct arc_error_ps reference_extracted_pct reference_plain_pct} {
        if {![regexp -line "^$k = (\\S+)" $text -> v] || ![string is double -strict $v]} {
            error "pils: signoff help limits states no $k"
        }
        dict set out $k $v
    }
    return $out
}

proc pils::report::first_cells {command} {
    set lim [limits]
    set lines {}
    lappend lines "# First cells: worst arc error and kit median, as signoff measured them" ""
    lappend lines "Generated file: written by \`$command\` (lib/pils/report.tcl) from build/signoff/pils/report.json"
    lappend lines "and build/signoff/pils_plain/report.json, on commit [commit]. Re-run \`make signoff\` and this command to renew it." ""
    lappend lines "Worst arc error: the largest |Liberty / ngspice - 1| of signoff's delay and slew items for the cell"
    lappend lines "and corner (one grid point and one point between grid points per table and edge, and any sharp bend),"
    lappend lines "against signoff's bound of [dict get $lim arc_error_pct]% or [dict get $lim arc_error_ps] ps. Kit median: signoff's reference check, the median error of every delay"
    lappend lines "and slew entry of the corner's cells against the kit's own tables ([dict get $lim reference_extracted_pct]% extracted, [dict get $lim reference_plain_pct]% plain), one figure per corner." ""
    lappend lines "| cell | corner | flavour | worst arc error | at item | kit median | run |"
    lappend lines "|---|---|---|---|---|---|---|"
    foreach {name flavour kind} {pils c extracted pils_plain plain plain} {
        set r [signoff_report $name]
        set run "signoff [dict get $r version] run signoff/$name.toml, verdict [dict get $r verdict]"
        set w [worst [dict get $r checks arcs items]]
        foreach k [lsort [dict keys $w]] {
            lassign $k cell corner
            lassign [dict get $w $k] e item tab ng status
            set median "not compared (unlike_kit)"
            set f kit_median_error_${corner}_${kind}_pct
            if {[dict exists $r figures $f]} { set median [format "%.1f%% (%s)" [dict get $r figures $f] $kind] }
            set short [join [lrange [split $item /] 2 end] /]
            lappend lines [format "| %s | %s | %s | %.2f%% (%s) | %s: %.4g ps table, %.4g ps ngspice | %s | %s |" \
                [string map {sky130_fd_sc_hd__ ""} $cell] $corner $flavour $e $status $short $tab $ng $median $run]
        }
    }
    set path [file join $::pils::root reports first-cells.md]
    pils::run::write_file $path "[join $lines \n]\n"
    return $path
}
