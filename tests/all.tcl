# ==================================================================================================
# all.tcl: runs one folder of tcltest files
# ==================================================================================================
# Usage: tclsh tests/all.tcl unit|sim|FOLDER

package require tcltest 2.5

# test files and cases are UTF-8 (°C, µs) whatever the locale says
encoding system utf-8

set kind [lindex $argv 0]
set here [file dirname [file normalize [info script]]]
if {$kind in {unit sim}} {
    set suiteDir [file join $here $kind]
} elseif {$kind ne "" && [file isdirectory $kind]} {
    set suiteDir [file normalize $kind]
} else {
    puts stderr "usage: tclsh tests/all.tcl unit|sim|FOLDER"
    exit 2
}
# tcltest skips l.*.test unless told otherwise, and its temporary folder is the working folder,
# which two runs at once would share.
set tmp [file join [file dirname $here] build tests [pid]]
file mkdir $tmp
tcltest::configure -testdir $suiteDir -file *.test -notfile {} -tmpdir $tmp -singleproc 1 -verbose {error}

# runAllTests resets its counts at the end; keep the last totals it reaches
set ::totals {Total 0 Failed 0}
rename ::tcltest::cleanupTests ::tcltest::CleanupTestsOriginal
proc ::tcltest::cleanupTests {args} {
    if {[info exists ::tcltest::numTests(Total)] && $::tcltest::numTests(Total) >= [dict get $::totals Total]} {
        set ::totals [list Total $::tcltest::numTests(Total) Failed $::tcltest::numTests(Failed)]
    }
    uplevel 1 [list ::tcltest::CleanupTestsOriginal {*}$args]
}

# A file that fails while it is sourced counts only in runAllTests' own return value.
set anyFailure [tcltest::runAllTests]
if {[dict get $::totals Total] == 0} { puts stderr "no test ran"; exit 1 }
puts "tests in [file tail $suiteDir]: [dict get $::totals Total] run, [dict get $::totals Failed] failed"
if {$anyFailure} { puts stderr "a test failed, or a test file could not be sourced" }
file delete -force $tmp
exit [expr {$anyFailure || [dict get $::totals Failed] > 0}]
