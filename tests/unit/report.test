# ==================================================================================================
# report.test: reports from signoff report.json
# ==================================================================================================
source [file join [file dirname [info script]] .. common.tcl]

test report-1.1 {the worst |table / ngspice - 1| is found whichever item comes first} -body {
    set a [dict create name c1/k/delay/A-X/rise table_ps 101 ngspice_ps {100 100} status pass]
    set b [dict create name c1/k/delay/A-X/fall table_ps 104 ngspice_ps {100 102} status pass]
    set w1 [dict get [pils::report::worst [list $a $b]] {c1 k}]
    set w2 [dict get [pils::report::worst [list $b $a]] {c1 k}]
    list [format %.2f [lindex $w1 0]] [lindex $w1 1] [format %.2f [lindex $w2 0]] [lindex $w2 1]
} -result {4.00 c1/k/delay/A-X/fall 4.00 c1/k/delay/A-X/fall}

test report-1.2 {a missing report.json fails, naming the command that makes it} -body {
    pils::report::signoff_report no_such_configuration
} -returnCodes error -match glob -result {*signoff run signoff/no_such_configuration.toml*}

test report-2.1 {signoff's bounds: a garbled or cut "signoff help limits" fails; the machine's reads} -body {
    set text [join [lrange [split [slurp [case signoff_limits_garbled.txt]] \n] 1 end] \n]
    list [catch {pils::report::limits $text} e] [string match {*states no arc_error_pct*} $e] \
         [dict get [pils::report::limits] arc_error_pct]
} -result {1 1 5}

test report-3.1 {a report rewritten in reports/ leaves the commit clean; a changed source does not} -setup {
    set repo [file join [tcltest::temporaryDirectory] pils_commit]
    file delete -force $repo
    spit [file join $repo reports a.md] "one\n"
    spit [file join $repo lib b.tcl] "one\n"
    exec git -C $repo init -q
    exec git -C $repo -c user.name=t -c user.email=t@t add -A
    exec git -C $repo -c user.name=t -c user.email=t@t commit -qm one
    set kept $::pils::root
    set ::pils::root $repo
} -body {
    set clean [pils::report::commit]
    spit [file join $repo reports a.md] "two\n"
    set report [pils::report::commit]
    spit [file join $repo lib b.tcl] "two\n"
    set source [pils::report::commit]
    list [regexp {^[0-9a-f]{12}$} $clean] [expr {$report eq $clean}] [expr {$source eq "$clean with uncommitted changes"}]
} -cleanup {
    set ::pils::root $kept
    file delete -force $repo
} -result {1 1 1}

cleanupTests
