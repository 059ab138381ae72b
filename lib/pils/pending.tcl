# ==================================================================================================
# pending.tcl: rows of signoff/pending that no accuracy gate may take
# ==================================================================================================

namespace eval pils::pending {
    variable ownKinds {unbuilt fault next omitted mutant}
    variable checks {lock logic liberty arcs reference spec rebuilt goals faults}
}

# ---- glob patterns -------------------------------------------------------------------------------

# meet P Q: could some string match both? In P (a key of the list) only * is a wildcard, and it may
# cross a /. In Q, * is any text and \x01 any text without a /.
proc pils::pending::meet {p q} {
    set lp [string length $p]
    set lq [string length $q]
    set seen {}
    set todo [list [list 0 0]]
    while {[llength $todo]} {
        set todo [lassign $todo state]
        if {[dict exists $seen $state]} continue
        dict set seen $state 1
        lassign $state i j
        if {$i == $lp && $j == $lq} { return 1 }
        set a [string index $p $i]
        set b [string index $q $j]
        set aAny [expr {$a eq "*"}]
        set bAny [expr {$b in {* \x01}}]
        if {$aAny} { lappend todo [list [expr {$i + 1}] $j] }
        if {$bAny} { lappend todo [list $i [expr {$j + 1}]] }
        if {$i == $lp || $j == $lq} continue
        if {$aAny && !$bAny} {
            lappend todo [list $i [expr {$j + 1}]]
        } elseif {$bAny && !$aAny} {
            if {$b eq "*" || $a ne "/"} { lappend todo [list [expr {$i + 1}] $j] }
        } elseif {!$aAny && $a eq $b} {
            lappend todo [list [expr {$i + 1}] [expr {$j + 1}]]
        }
    }
    return 0
}

# The names signoff gives the items of a delay or slew table: CELL/CORNER/KIND/RELATED-PIN/EDGE,
# with or without one more part (between, a bend).
proc pils::pending::table_items {} {
    set s \x01
    set out {}
    foreach kind {delay slew} {
        foreach edge {rise fall} {
            lappend out "$s/$s/$kind/$s-$s/$edge" "$s/$s/$kind/$s-$s/$edge/$s"
        }
    }
    return $out
}

# ---- rows ----------------------------------------------------------------------------------------

# rows TEXT -> list of {line key reason}
proc pils::pending::rows {text} {
    set out {}
    set n 0
    foreach line [split $text \n] {
        incr n
        if {[regexp {^\s*(#|$)} $line]} continue
        regexp {^\s*(\S+)\s*(.*)$} $line -> key reason
        lappend out [list $n $key [string trim $reason]]
    }
    return $out
}

# judge KEY REASON CONFIGS -> "" for a row that may stand, else why it may not.
proc pils::pending::judge {key reason configs} {
    variable ownKinds
    variable checks
    if {$reason eq ""} { return "it gives no reason" }
    set parts [split $key :]
    if {[lindex $parts 0] in $ownKinds} {
        if {[llength $parts] != 2 || [lindex $parts 1] eq ""} { return "a row of the project's own is KIND:PART" }
        if {[lindex $parts 0] eq "mutant" && ![regexp {^[0-9]{8}-[0-9]{2}$} [lindex $parts 1]]} {
            return "a mutant row is mutant:SEED-NN"
        }
        return ""
    }
    if {[llength $parts] < 2} { return "a key is KIND:PART of the project's own or NAME:CHECK(:ITEM) of signoff" }
    set name [lindex $parts 0]
    set check [lindex $parts 1]
    set item [join [lrange $parts 2 end] :]
    set named 0
    foreach c $configs { if {[meet $name $c]} { set named 1 } }
    if {!$named} { return "'$name' is neither a signoff configuration ([join $configs {, }]) nor one of the project's own kinds ([join $ownKinds {, }]); a project gate never stands here" }
    if {$check ni $checks} { return "'$check' is not one of signoff's checks" }
    if {$check eq "reference"} { return "the kit median (signoff's reference check) is an accuracy gate" }
    if {$check eq "arcs"} {
        if {[llength $parts] == 2} { return "a row for the whole arcs check covers the delay and slew tables" }
        foreach q [table_items] {
            if {[meet $item $q]} {
                return "item '$item' is or could cover a [lindex [split $q /] 2] table"
            }
        }
    }
    return ""
}

proc pils::pending::configs {} {
    set out {}
    foreach f [lsort [glob -nocomplain -directory [file join $::pils::root signoff] *.toml]] {
        if {[string match *.limits.toml $f]} continue
        lappend out [file rootname [file tail $f]]
    }
    if {![llength $out]} { error "pils: signoff/ holds no configuration" }
    return $out
}

# check PATH -> list of "line N: KEY: why" for rows that may not stand
proc pils::pending::check {path {configs {}}} {
    if {![file exists $path]} { error "pils: no $path" }
    if {![llength $configs]} { set configs [configs] }
    set bad {}
    foreach r [rows [pils::run::read_file $path]] {
        lassign $r n key reason
        set why [judge $key $reason $configs]
        if {$why ne ""} { lappend bad "line $n: $key: $why" }
    }
    return $bad
}

# ---- parts left out of a published model ---------------------------------------------------------

# omitted_agree PENDING OMITTED PREFIX -> problems: every part that OMITTED (one "PART  reason" line
# each, # comments) lists must stand as omitted:PREFIX/PART, and every such row must name one of them.
proc pils::pending::omitted_agree {pendingPath omittedPath prefix} {
    foreach p [list $pendingPath $omittedPath] {
        if {![file exists $p]} { error "pils: no $p" }
    }
    set left {}
    foreach line [split [pils::run::read_file $omittedPath] \n] {
        if {[regexp {^\s*(#|$)} $line]} continue
        if {![regexp {^(\S+)\s+\S} $line -> part]} { error "pils: $omittedPath: '$line' names no part and error" }
        lappend left "omitted:$prefix/$part"
    }
    set rows {}
    foreach r [rows [pils::run::read_file $pendingPath]] {
        lassign $r n key
        if {[string match "omitted:$prefix/*" $key]} { lappend rows $key }
    }
    set out {}
    foreach k $left {
        if {$k ni $rows} { lappend out "$k is left out of the published model and does not stand on the list" }
    }
    foreach k $rows {
        if {$k ni $left} { lappend out "$k stands on the list, and the model leaves out no such part" }
    }
    return $out
}
