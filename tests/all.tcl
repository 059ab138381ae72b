# Runs the tcltest files of tests/unit (no simulator) or tests/sim (ngspice): tclsh tests/all.tcl unit|sim
# Exits 1 when a test fails, a test file cannot be sourced, or no test ran.
package require tcltest 2.5
set kind [lindex $argv 0]
if {$kind ni {unit sim}} { puts stderr "usage: tclsh tests/all.tcl unit|sim"; exit 2 }
set here [file dirname [file normalize [info script]]]
tcltest::configure -testdir [file join $here $kind] -file *.test -singleproc 1 -verbose {error}
# runAllTests resets its counts at the end; keep the last totals it reaches.
set ::totals {Total 0 Failed 0}
rename ::tcltest::cleanupTests ::tcltest::CleanupTestsOriginal
proc ::tcltest::cleanupTests {args} {
    if {[info exists ::tcltest::numTests(Total)] && $::tcltest::numTests(Total) >= [dict get $::totals Total]} {
        set ::totals [list Total $::tcltest::numTests(Total) Failed $::tcltest::numTests(Failed)]
    }
    uplevel 1 [list ::tcltest::CleanupTestsOriginal {*}$args]
}
tcltest::runAllTests
set bad [expr {[dict get $::totals Failed] + [llength $::tcltest::failFiles]}]
if {[dict get $::totals Total] == 0} { puts stderr "no test ran"; exit 1 }
puts "tests/$kind: [dict get $::totals Total] run, [dict get $::totals Failed] failed, [llength $::tcltest::failFiles] files with failures"
exit [expr {$bad > 0}]
