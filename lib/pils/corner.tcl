# ==================================================================================================
# corner.tcl: the specification corners and limits
# ==================================================================================================

namespace eval pils::corner {
    variable specs {}
    variable limits {}
    variable headerCache {}
    variable modelFiles {}
    # shipped corners admitted for a study build, by name; never part of the specification's list
    variable shipped {}
    # limits of one number each; the others take their own arguments
    variable numberLimits {
        settle_share refine_margin refine_floor refine_max_points session_rss_limit
        fit_error_share fit_error_floor vddl_step floor_resolution shifter_rail_step floor_slew floor_load
        leakage_check_share leakage_check_floor second_method_share gmin_line_share gmin_converged_share
        held_kick_current held_kick_time held_watch_time held_sweep_step held_settle_stop held_settle_points
        model_temperature_max clamp_window constraint_pushout constraint_steps constraint_reach
    }
}

proc pils::corner::Source {file commands} {
    if {![file exists $file]} { error "pils: no $file" }
    set i [interp create -safe]
    foreach cmd [$i eval info commands] { if {$cmd ni {if expr set list}} { $i hide $cmd } }
    foreach {cmd handler} $commands { $i alias $cmd {*}$handler }
    set f [open $file r]; set text [read $f]; close $f
    set code [catch {$i eval $text} err]
    interp delete $i
    if {$code} { error "pils: [file tail $file]: $err" }
}

proc pils::corner::Define {name body} {
    variable specs
    if {[dict exists $specs $name]} { error "corner $name is given twice" }
    set d [dict create name $name]
    foreach {k v} $body {
        if {$k ni {role process temperature rails header flavours}} { error "corner $name: unknown key $k" }
        dict set d $k $v
    }
    foreach k {process temperature rails header flavours} {
        if {![dict exists $d $k]} { error "corner $name lacks $k" }
    }
    dict set specs $name $d
}

proc pils::corner::Limit {key args} {
    variable limits
    variable numberLimits
    if {$key in $numberLimits} {
        if {[llength $args] != 1 || ![string is double -strict [lindex $args 0]]} {
            error "$key takes one number"
        }
        dict set limits $key [lindex $args 0]
        return
    }
    switch -- $key {
        delay_limit {
            lassign $args corner value
            if {[llength $args] != 2 || ![string is double -strict $value] || $value <= 0} {
                error "delay_limit takes a corner and a positive number"
            }
            dict set limits delay_limit $corner $value
        }
        fit_range {
            lassign $args process temp low high
            if {[llength $args] != 4 || ![string is double -strict $temp] || ![string is double -strict $low] ||
                ![string is double -strict $high] || $low <= 0 || $high <= $low} {
                error "fit_range takes a process, a temperature and a rising pair of voltages"
            }
            dict set limits fit_range "$process [expr {int($temp)}]" [list $low $high]
        }
        leakage_temperatures {
            if {[llength $args] != 1 || ![llength [lindex $args 0]]} { error "leakage_temperatures takes one list" }
            foreach t [lindex $args 0] {
                if {![string is double -strict $t]} { error "leakage_temperatures: '$t' is not a number" }
            }
            dict set limits leakage_temperatures [lindex $args 0]
        }
        default { error "unknown limit $key" }
    }
}

# load_spec ?CORNERS? ?LIMITS? (default spec/corners.tcl, spec/limits.tcl)
proc pils::corner::load_spec {{corners {}} {limitsFile {}}} {
    variable specs {}
    variable limits {}
    if {$corners eq ""} { set corners [file join $::pils::root spec corners.tcl] }
    if {$limitsFile eq ""} { set limitsFile [file join $::pils::root spec limits.tcl] }
    Source $corners {corner pils::corner::Define}
    set cmds {}
    variable numberLimits
    foreach k [concat delay_limit fit_range leakage_temperatures $numberLimits] {
        lappend cmds $k [list pils::corner::Limit $k]
    }
    Source $limitsFile $cmds
}

proc pils::corner::names {} {
    variable specs
    if {![dict size $specs]} { load_spec }
    return [dict keys $specs]
}

proc pils::corner::limit {key {corner {}}} {
    variable limits
    variable specs
    if {![dict size $specs]} { load_spec }
    if {$corner ne ""} {
        if {![dict exists $limits $key $corner]} { error "pils: spec/limits.tcl gives no $key for $corner" }
        return [dict get $limits $key $corner]
    }
    if {![dict exists $limits $key]} { error "pils: spec/limits.tcl gives no $key" }
    return [dict get $limits $key]
}

# the named kit header, once all 18 agree with it; once per process
proc pils::corner::checked_header {name} {
    variable headerCache
    if {![dict exists $headerCache $name]} {
        dict set headerCache $name [pils::kit::header_check [pils::kit::kit_files] [pils::kit::kit_file $name]]
    }
    return [dict get $headerCache $name]
}

# ---- shipped corners -----------------------------------------------------------------------------

# shipped NAME -> NAME, admitted: a kit corner of its own file, for builds outside the specification.
# Process from the name; temperature from operating_conditions; rails from voltage_map; the header
# of the file itself. A _ccsnoise file measures with its twin's delay limit, and only where the
# twin's header gives the same temperature, rails, thresholds and units.
proc pils::corner::shipped {name} {
    variable shipped
    set parsed [pils::kit::parse_corner_name $name]
    set path [pils::kit::kit_file $name]
    set h [pils::kit::header $path]
    set temperature [dict get $h operating_conditions temperature]
    if {$temperature == round($temperature)} { set temperature [expr {int(round($temperature))}] }
    set c [dict create name $name role kit_study process [dict get $parsed process] \
        temperature $temperature rails voltage_map header $name \
        flavours {c plain} limit_corner $name]
    if {[dict get $parsed ccsnoise]} {
        set twin [string range $name 0 end-[string length _ccsnoise]]
        if {[catch {pils::kit::kit_file $twin} twinPath]} {
            error "pils: $name has no twin file to take its delay limit from"
        }
        set own [list [pils::kit::shared_part $h] [dict get $h voltage_map] [dict get $h operating_conditions temperature]]
        set th [pils::kit::header $twinPath]
        if {[list [pils::kit::shared_part $th] [dict get $th voltage_map] [dict get $th operating_conditions temperature]] ne $own} {
            error "pils: [file tail $path] and [file tail $twinPath] differ in temperature, rails, thresholds or units"
        }
        dict set c limit_corner $twin
    }
    dict set shipped $name $c
    return $name
}

# shipped_name PATH -> the corner of a shipped KIT__CORNER.lib (design review R2.6)
proc pils::corner::shipped_name {path} {
    set tail [file tail $path]
    if {![regexp {^(.+?)__(.+)\.lib$} $tail -> kit name]} { error "pils: $tail is not named KIT__CORNER.lib" }
    pils::kit::lib_dir $kit
    pils::kit::parse_corner_name $name
    return $name
}

# get NAME -> dict: name process temperature rails {PORT V} header flavours role delay_limit
proc pils::corner::get {name} {
    variable specs
    variable shipped
    if {![dict size $specs]} { load_spec }
    if {[dict exists $specs $name]} {
        set c [dict get $specs $name]
    } elseif {[dict exists $shipped $name]} {
        set c [dict get $shipped $name]
    } else {
        error "pils: no corner $name in spec/corners.tcl (there: [join [dict keys $specs] {, }])"
    }
    set h [checked_header [dict get $c header]]
    dict set c header $h
    if {[dict get $c rails] eq "voltage_map"} {
        set own [pils::kit::header [pils::kit::kit_file $name]]
        dict set c rails [dict get $own voltage_map]
        dict set c kit_file [pils::kit::kit_file $name]
        # its own header, equal in the shared part
        dict set c header $own
    } else {
        dict set c kit_file {}
    }
    set rails [dict get $c rails]
    foreach r {VPWR VGND} {
        if {![dict exists $rails $r]} { error "pils: corner $name gives no $r" }
    }
    set parsed [pils::kit::parse_corner_name $name]
    if {[dict get $parsed process] ne [dict get $c process]} {
        error "pils: corner $name has process [dict get $c process]"
    }
    if {[dict get $parsed temperature] != [dict get $c temperature]} {
        error "pils: corner $name has temperature [dict get $c temperature]"
    }
    if {abs([dict get $parsed voltage] - [dict get $rails VPWR]) > 1e-9} {
        error "pils: corner $name has VPWR [dict get $rails VPWR] V"
    }
    foreach r {VPB KAPWR} {
        if {[dict exists $rails $r] && abs([dict get $rails $r] - [dict get $parsed voltage]) > 1e-9} {
            error "pils: corner $name has $r [dict get $rails $r] V, and its name says [dict get $parsed voltage] V"
        }
    }
    foreach r {VGND VNB VSS} {
        if {[dict exists $rails $r] && [dict get $rails $r] != 0} { error "pils: corner $name has $r at [dict get $rails $r] V, not 0 V" }
    }
    set low [expr {[dict exists $parsed low_voltage] ? [dict get $parsed low_voltage] : [dict get $parsed voltage]}]
    foreach r {VPWRIN LOWLVPWR} {
        if {[dict exists $rails $r] && abs([dict get $rails $r] - $low) > 1e-9} {
            error "pils: corner $name has $r [dict get $rails $r] V, and its name says $low V"
        }
    }
    set limitCorner [expr {[dict exists $c limit_corner] ? [dict get $c limit_corner] : $name}]
    dict set c delay_limit [expr {[limit delay_limit $limitCorner] * [dict get $c header units time]}]
    return $c
}

# ---- model files ---------------------------------------------------------------------------------

# The section's files and every file they include, as ngspice reads them: part of the cache key.
proc pils::corner::model_lib {} {
    if {![info exists ::env(PDK_ROOT)]} { error "pils: PDK_ROOT is not set" }
    return [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
}

proc pils::corner::model_files {process {lib {}}} {
    variable modelFiles
    if {$lib eq ""} { set lib [model_lib] }
    if {![dict exists $modelFiles $lib $process]} { dict set modelFiles $lib $process [Section $lib $process 0] }
    return [dict get $modelFiles $lib $process]
}

proc pils::corner::Section {path section depth} {
    if {$depth > 20} { error "pils: $path: .lib nesting too deep" }
    if {![file exists $path]} { error "pils: no model file $path" }
    set f [open $path r]; set text [read $f]; close $f
    set files [list $path]
    set in 0
    set dir [file dirname $path]
    foreach line [split $text \n] {
        if {!$in} {
            if {[regexp -nocase "^\\.lib\\s+$section\\s*\$" [string trim $line]]} { set in 1 }
            continue
        }
        if {[regexp -nocase {^\.endl} [string trim $line]]} { return $files }
        set words [regexp -all -inline {\S+} $line]
        set kw [string tolower [lindex $words 0]]
        if {$kw eq ".include"} {
            lappend files {*}[Includes [file join $dir [string trim [lindex $words 1] "\"'"]] [expr {$depth + 1}]]
        } elseif {$kw eq ".lib"} {
            lappend files {*}[Section [file join $dir [string trim [lindex $words 1] "\"'"]] [lindex $words 2] [expr {$depth + 1}]]
        }
    }
    error "pils: $path has no section $section"
}

proc pils::corner::Includes {path depth} {
    if {$depth > 20} { error "pils: $path: .include nesting too deep" }
    if {![file exists $path]} { error "pils: no model file $path" }
    set f [open $path r]; set text [read $f]; close $f
    set files [list $path]
    set dir [file dirname $path]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set kw [string tolower [lindex $words 0]]
        if {$kw eq ".include"} {
            lappend files {*}[Includes [file join $dir [string trim [lindex $words 1] "\"'"]] [expr {$depth + 1}]]
        } elseif {$kw eq ".lib" && [llength $words] == 3} {
            lappend files {*}[Section [file join $dir [string trim [lindex $words 1] "\"'"]] [lindex $words 2] [expr {$depth + 1}]]
        }
    }
    return $files
}
