# ==================================================================================================
# run.tcl: ngspice workers, run folders and the result cache
# ==================================================================================================

package require json
package require json::write

json::write indented 0
json::write aligned 0

namespace eval pils::run {
    variable digestMemo {}
    variable versionLine {}
    variable benches {}
    variable pool
    variable stats [dict create transients 0 runs 0 cached 0 peak_rss_kb 0]
}

proc pils::run::build_dir {args} { return [file join $::pils::root build {*}$args] }

proc pils::run::read_file {path} {
    set f [open $path r]
    fconfigure $f -translation lf -encoding utf-8
    set t [read $f]
    close $f
    return $t
}

# Decks and netlists are written as UTF-8 with LF endings, so the bytes hashed are the bytes run.
proc pils::run::write_file {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    fconfigure $f -translation lf -encoding utf-8
    puts -nonewline $f $text
    close $f
}

# eval_lines INTERP TEXT NAME ?LINEVAR?: TEXT one command at a time, so that an error names NAME and
# the line its command starts on; LINEVAR, a namespace variable, follows that line for the aliases.
# INTERP is deleted when an error is raised.
proc pils::run::eval_lines {interp text name {lineVar {}}} {
    if {$lineVar ne ""} { upvar #0 $lineVar line }
    set number 0
    set command {}
    foreach row [split [string trimright $text \n] \n] {
        incr number
        if {$command eq ""} { set line $number }
        append command $row \n
        if {![info complete $command]} continue
        if {[catch {$interp eval $command} err]} {
            interp delete $interp
            error "pils: $name:$line: $err"
        }
        set command {}
    }
    if {$command ne ""} {
        interp delete $interp
        error "pils: $name:$line: the command that starts here is never closed"
    }
}

proc pils::run::relative {path} {
    set root [file split $::pils::root]
    set parts [file split [file normalize $path]]
    if {[lrange $parts 0 [llength $root]-1] ne $root} { return $path }
    return [file join {*}[lrange $parts [llength $root] end]]
}

# ---- benches -------------------------------------------------------------------------------------

# Each bench registers the reader of its results.txt and the JSON schema of what the reader returns.
# A reader is called as READER TEXT WHERE LOG and returns the result dict, or fails.
proc pils::run::bench {name reader schema} {
    variable benches
    dict set benches $name [dict create reader $reader schema $schema]
}

proc pils::run::bench_of {name} {
    variable benches
    if {![dict exists $benches $name]} { error "pils: no bench '$name' is registered" }
    return [dict get $benches $name]
}

# ---- cache key -----------------------------------------------------------------------------------

proc pils::run::spiceinit {} {
    set text [read_file [file join $::pils::root decks spiceinit]]
    set path [build_dir spice .spiceinit]
    if {![file exists $path] || [read_file $path] ne $text} { write_file $path $text }
    return $path
}

proc pils::run::version_line {} {
    variable versionLine
    if {$versionLine eq ""} {
        if {[catch {exec ngspice -v 2>@1} out] && ![string match *ngspice* $out]} {
            error "pils: ngspice does not answer: $out"
        }
        foreach line [split $out \n] {
            if {[regexp {ngspice-\S+} $line]} { set versionLine [string trim $line]; break }
        }
        if {$versionLine eq ""} { error "pils: ngspice -v printed no version line" }
    }
    return $versionLine
}

# sha256 of files, in one coreutils sha256sum call over the bytes on disk.
proc pils::run::sha256_files {paths} {
    if {![llength $paths]} { return {} }
    foreach p $paths {
        if {![file isfile $p]} { error "pils: cannot hash $p: no such file" }
    }
    if {[catch {exec sha256sum -- {*}$paths} out]} { error "pils: sha256sum failed: $out" }
    set sums [lmap line [split [string trim $out] \n] { lindex $line 0 }]
    if {[llength $sums] != [llength $paths]} { error "pils: sha256sum gave [llength $sums] sums for [llength $paths] files" }
    foreach s $sums {
        if {![regexp {^[0-9a-f]{64}$} $s]} { error "pils: sha256sum printed '$s'" }
    }
    return $sums
}

# Model-file digests are kept for the life of the process.
proc pils::run::file_digests {paths} {
    variable digestMemo
    set todo {}
    foreach p $paths {
        if {![dict exists $digestMemo $p] && $p ni $todo} { lappend todo $p }
    }
    foreach p $todo s [sha256_files $todo] { dict set digestMemo $p $s }
    return [lmap p $paths { dict get $digestMemo $p }]
}

proc pils::run::forget_digests {} { variable digestMemo {} }

# key DECKFILE NETLISTFILE MODELFILES SPICEINITFILE VERSION -> hex
proc pils::run::key {deckFile netlistFile modelFiles spiceinitFile version} {
    lassign [sha256_files [list $deckFile $netlistFile $spiceinitFile]] deck netlist init
    set lines [list "deck $deck" "netlist $netlist"]
    foreach d [file_digests $modelFiles] { lappend lines "model $d" }
    lappend lines "spiceinit $init" "version $version"
    return [sha256_text "[join $lines \n]\n"]
}

# sha256 of a text by the same route: the text is written as a file and hashed.
proc pils::run::sha256_text {text} {
    set path [build_dir keys [pid].txt]
    write_file $path $text
    set k [lindex [sha256_files [list $path]] 0]
    file delete $path
    return $k
}

# A job is a dict: name bench deck netlist process. keyed writes its deck and netlist under
# build/decks/NAME/ (what an outside engine would run) and adds dir and key.
proc pils::run::keyed {job} {
    foreach k {name bench deck netlist process} {
        if {![dict exists $job $k]} { error "pils: a job lacks $k" }
    }
    bench_of [dict get $job bench]
    set dir [build_dir decks {*}[split [dict get $job name] /]]
    write_file [file join $dir deck.sp] [dict get $job deck]
    write_file [file join $dir netlist.spice] [dict get $job netlist]
    set files [pils::corner::model_files [dict get $job process]]
    dict set job dir $dir
    dict set job key [key [file join $dir deck.sp] [file join $dir netlist.spice] $files [spiceinit] [version_line]]
    return $job
}

proc pils::run::result_path {key} { return [build_dir results $key.json] }

# ---- JSON ----------------------------------------------------------------------------------------

# Schemas: n (number), s (string), {list T}, {map T}, {obj {key T ...}}.
proc pils::run::to_json {value schema} {
    switch -- [lindex $schema 0] {
        n {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "pils: '$value' is not a finite number"
            }
            return [format %.10g $value]
        }
        s { return [json::write string $value] }
        list {
            return [json::write array {*}[lmap v $value { to_json $v [lindex $schema 1] }]]
        }
        map {
            set parts {}
            dict for {k v} $value { lappend parts $k [to_json $v [lindex $schema 1]] }
            return [json::write object {*}$parts]
        }
        obj {
            set parts {}
            dict for {k t} [lindex $schema 1] {
                if {[dict exists $value $k]} { lappend parts $k [to_json [dict get $value $k] $t] }
            }
            return [json::write object {*}$parts]
        }
    }
    error "pils: unknown schema $schema"
}

proc pils::run::schema {bench} {
    set own [lindex [dict get [bench_of $bench] schema] 1]
    return [list obj [dict merge [dict create bench s key s deck s transients n peak_rss_kb n] $own]]
}

proc pils::run::load_result {key} {
    set path [result_path $key]
    if {![file exists $path]} { error "pils: no result $path" }
    if {[catch {json::json2dict [read_file $path]} d]} { error "pils: $path cannot be read: $d" }
    return $d
}

# ---- workers -------------------------------------------------------------------------------------

proc pils::run::cores {} {
    if {[info exists ::env(PILS_JOBS)] && [string is integer -strict $::env(PILS_JOBS)] && $::env(PILS_JOBS) > 0} {
        return $::env(PILS_JOBS)
    }
    if {[catch {exec nproc} n] || ![string is integer -strict $n]} { return 1 }
    return $n
}

# batch JOBS ?WORKERS? -> result dicts in the order of JOBS. A key with a result is not run again;
# any failed run fails the batch once every worker has stopped.
proc pils::run::batch {jobs {workers {}}} {
    variable pool
    variable stats
    if {$workers eq ""} { set workers [cores] }
    set keyed [lmap j $jobs { keyed $j }]
    set todo {}
    foreach j $keyed {
        if {[file exists [result_path [dict get $j key]]]} {
            dict incr stats cached
        } elseif {[dict get $j key] ni [lmap t $todo { dict get $t key }]} {
            lappend todo $j
        }
    }
    array unset pool
    set pool(queue) $todo
    set pool(running) 0
    set pool(errors) {}
    set pool(free) {}
    for {set w 0} {$w < $workers} {incr w} { lappend pool(free) $w }
    while {[llength $pool(queue)] || $pool(running)} {
        while {[llength $pool(queue)] && [llength $pool(free)]} {
            set w [lindex $pool(free) 0]
            set pool(free) [lrange $pool(free) 1 end]
            set j [lindex $pool(queue) 0]
            set pool(queue) [lrange $pool(queue) 1 end]
            Start $w $j
        }
        vwait pils::run::pool(event)
    }
    for {set w 0} {$w < $workers} {incr w} { file delete -force [run_dir $w] }
    if {[llength $pool(errors)]} { error [join $pool(errors) \n] }
    return [lmap j $keyed { load_result [dict get $j key] }]
}

# One run folder per worker of this process: other pils processes may run beside it.
proc pils::run::run_dir {w} { return [build_dir runs [pid]-w$w] }

proc pils::run::Start {w job} {
    variable pool
    set dir [run_dir $w]
    file delete -force $dir
    file mkdir $dir
    # written again from the job, not copied: another process may rewrite build/decks/NAME meanwhile
    write_file [file join $dir deck.sp] [dict get $job deck]
    write_file [file join $dir netlist.spice] [dict get $job netlist]
    set init [spiceinit]
    set cmd [list /usr/bin/time -v -o [file join $dir time.txt] env -C $dir \
        SPICE_USERINIT_DIR=[file dirname $init] ngspice -b deck.sp]
    set ch [open |[concat $cmd [list 2>@1]] r]
    fconfigure $ch -blocking 0 -translation binary
    set pool(log,$w) {}
    incr pool(running)
    fileevent $ch readable [list pils::run::Done $ch $w $job]
}

proc pils::run::Done {ch w job} {
    variable pool
    append pool(log,$w) [read $ch]
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    set code [catch {close $ch} err]
    incr pool(running) -1
    lappend pool(free) $w
    set dir [run_dir $w]
    set f [open [file join $dir ngspice.log] w]
    fconfigure $f -translation binary
    puts -nonewline $f $pool(log,$w)
    close $f
    unset pool(log,$w)
    set where "deck [dict get $job name] (key [string range [dict get $job key] 0 15])"
    if {[catch {Collect $dir $job $where $code $err} msg]} {
        lappend pool(errors) $msg
    }
    set pool(event) 1
}

proc pils::run::Collect {dir job where code err} {
    variable stats
    set log [read_file $dir/ngspice.log]
    set keep [build_dir logs [dict get $job key].log]
    write_file $keep $log
    file copy -force $dir/deck.sp [build_dir logs [dict get $job key].sp]
    if {$code} { error "pils: $where: ngspice failed ($err); see $keep" }
    set bad [pils::measure::log_errors $log]
    if {[llength $bad]} { error "pils: $where: [lindex $bad 0]; see $keep" }
    if {![file exists $dir/results.txt]} { error "pils: $where printed no results; see $keep" }
    set bench [dict get $job bench]
    set r [{*}[dict get [bench_of $bench] reader] [read_file $dir/results.txt] $where $log]
    if {[dict get $r bench] ne $bench} { error "pils: $where printed bench [dict get $r bench], not $bench" }
    if {![file exists $dir/time.txt] ||
        ![regexp {Maximum resident set size \(kbytes\): (\d+)} [read_file $dir/time.txt] -> rss]} {
        error "pils: $where: GNU time gave no peak RSS ($dir/time.txt)"
    }
    set n [pils::measure::transients $log]
    dict set r key [dict get $job key]
    dict set r deck [dict get $job name]
    dict set r transients $n
    dict set r peak_rss_kb $rss
    write_file [result_path [dict get $job key]] [to_json $r [schema $bench]]
    dict incr stats runs
    dict incr stats transients $n
    if {$rss > [dict get $stats peak_rss_kb]} { dict set stats peak_rss_kb $rss }
}
