# pils::run -- runs filled decks in ngspice: N workers (default: the machine's cores), one run
# folder each, `ngspice -b` with num_threads=1 from the .spiceinit that pils writes. Results are
# cached under build/results by the sha256 of everything that decides them: the filled deck, the
# netlist, the text of every model file the corner's .lib section includes, .spiceinit and the
# ngspice version line (design review R2.6).

package require sha256
package require json
package require json::write

json::write indented 0
json::write aligned 0

namespace eval pils::run {
    variable digestMemo {}
    variable versionLine {}
    variable pool
    variable stats [dict create transients 0 runs 0 cached 0 peak_rss_kb 0]
}

proc pils::run::build_dir {args} { return [file join $::pils::root build {*}$args] }

proc pils::run::read_file {path} {
    set f [open $path r]; fconfigure $f -translation binary; set t [read $f]; close $f
    return $t
}

proc pils::run::write_file {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]; fconfigure $f -translation binary; puts -nonewline $f $text; close $f
}

# The .spiceinit every run reads: decks/spiceinit, copied to build/spice/.
proc pils::run::spiceinit {} {
    set text [read_file [file join $::pils::root decks spiceinit]]
    set path [build_dir spice .spiceinit]
    if {![file exists $path] || [read_file $path] ne $text} { write_file $path $text }
    return [list $path $text]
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

# sha256 of a model file's text; the digest of each file is computed once per process.
proc pils::run::file_digest {path} {
    variable digestMemo
    if {![dict exists $digestMemo $path]} {
        dict set digestMemo $path [sha2::sha256 -hex [read_file $path]]
    }
    return [dict get $digestMemo $path]
}

proc pils::run::forget_digests {} { variable digestMemo {} }

# key DECK NETLIST MODELFILES SPICEINIT VERSION -> hex. Each model file enters by the sha256 of its
# text, so a changed byte in any of them changes the key.
proc pils::run::key {deck netlist modelFiles spiceinit version} {
    set parts [list deck [sha2::sha256 -hex $deck] netlist [sha2::sha256 -hex $netlist]]
    foreach f $modelFiles { lappend parts model [file_digest $f] }
    lappend parts spiceinit [sha2::sha256 -hex $spiceinit] version $version
    return [sha2::sha256 -hex [join $parts \n]]
}

# A job: dict name deck netlist process. Returns the job with its key.
proc pils::run::keyed {job} {
    lassign [spiceinit] - init
    set files [pils::corner::model_files [dict get $job process]]
    dict set job key [key [dict get $job deck] [dict get $job netlist] $files $init [version_line]]
    return $job
}

proc pils::run::result_path {key} { return [build_dir results $key.json] }

# ---------------------------------------------------------------- JSON

# Emit a value by a schema: n (number), s (string), {list T}, {map T}, {obj {key T ...}}.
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

proc pils::run::schema {} {
    set edge {obj {window n start n switched n final n delay n slew n charge {map n} standing {map n}}}
    return [list obj [dict create bench s key s deck s transients n peak_rss_kb n \
        states {list {obj {state n current {map n} level {map n}}}} \
        points [list list [list obj [dict create related_pin s pin s state n input_net_transition n \
            total_output_net_capacitance n edges [list map $edge]]]]]]
}

proc pils::run::load_result {key} {
    set path [result_path $key]
    if {![file exists $path]} { error "pils: no result $path" }
    if {[catch {json::json2dict [read_file $path]} d]} { error "pils: $path cannot be read: $d" }
    return $d
}

# ---------------------------------------------------------------- workers

proc pils::run::cores {} {
    if {[info exists ::env(PILS_JOBS)] && [string is integer -strict $::env(PILS_JOBS)] && $::env(PILS_JOBS) > 0} {
        return $::env(PILS_JOBS)
    }
    if {[catch {exec nproc} n] || ![string is integer -strict $n]} { return 1 }
    return $n
}

# batch JOBS ?WORKERS? -> list of result dicts in the order of JOBS. A job whose key has a result
# is not run again. Any failed run fails the batch after every worker has stopped.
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
    if {[llength $pool(errors)]} { error [join $pool(errors) \n] }
    return [lmap j $keyed { load_result [dict get $j key] }]
}

proc pils::run::Start {w job} {
    variable pool
    set dir [build_dir runs w$w]
    file delete -force $dir
    file mkdir $dir
    write_file [file join $dir deck.sp] [dict get $job deck]
    write_file [file join $dir netlist.spice] [dict get $job netlist]
    lassign [spiceinit] init -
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
    variable stats
    append pool(log,$w) [read $ch]
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    set code [catch {close $ch} err]
    incr pool(running) -1
    lappend pool(free) $w
    set dir [build_dir runs w$w]
    write_file [file join $dir ngspice.log] $pool(log,$w)
    unset pool(log,$w)
    set where "deck [dict get $job name] (key [string range [dict get $job key] 0 15])"
    if {[catch {Collect $dir $job $where $code $err} msg]} {
        lappend pool(errors) $msg
    }
    set pool(event) 1
}

proc pils::run::Collect {dir job where code err} {
    variable stats
    set log [expr {[file exists $dir/ngspice.log] ? [read_file $dir/ngspice.log] : ""}]
    file mkdir [build_dir logs]
    set keep [build_dir logs [dict get $job key].log]
    write_file $keep $log
    write_file [build_dir logs [dict get $job key].sp] [dict get $job deck]
    if {$code} { error "pils: $where: ngspice failed ($err); see $keep" }
    set bad [pils::measure::log_errors $log]
    if {[llength $bad]} { error "pils: $where: [lindex $bad 0]; see $keep" }
    if {![file exists $dir/results.txt]} { error "pils: $where printed no results; see $keep" }
    set r [pils::measure::parse [read_file $dir/results.txt] $where]
    if {![file exists $dir/time.txt] ||
        ![regexp {Maximum resident set size \(kbytes\): (\d+)} [read_file $dir/time.txt] -> rss]} {
        error "pils: $where: GNU time gave no peak RSS ($dir/time.txt)"
    }
    set n [pils::measure::transients $log]
    # Each point is one transient analysis (design review R3.2): the log must show as many.
    if {$n != [llength [dict get $r points]]} {
        error "pils: $where: the log shows $n transients for [llength [dict get $r points]] points; see $keep"
    }
    dict set r key [dict get $job key]
    dict set r deck [dict get $job name]
    dict set r transients $n
    dict set r peak_rss_kb $rss
    write_file [result_path [dict get $job key]] [to_json $r [schema]]
    dict incr stats runs
    dict incr stats transients $n
    if {$rss > [dict get $stats peak_rss_kb]} { dict set stats peak_rss_kb $rss }
}
