# ==================================================================================================
# suite.test: the test command fails on a file it cannot source
# ==================================================================================================
source [file join [file dirname [info script]] .. common.tcl]

proc run_suite {dir} {
    set code [catch {exec tclsh [file join $::pils_tests all.tcl] $dir 2>@1} out]
    return $code
}

set planted [file join [tcltest::temporaryDirectory] pils_suite]

test suite-1.1 {a file that errors while it is sourced makes the test command exit non-zero; without it, zero} -setup {
    file delete -force $planted
    file mkdir $planted
    spit [file join $planted a.test] "package require tcltest\nnamespace import ::tcltest::*\ntest a-1 {} -body {expr 1} -result 1\ncleanupTests\n"
    spit [file join $planted b.test] "package require tcltest\nerror {a model file has moved}\n"
} -body {
    set with [run_suite $planted]
    file delete [file join $planted b.test]
    list $with [run_suite $planted]
} -cleanup {
    file delete -force $planted
} -result {1 0}

test suite-1.3 {a test file whose name starts with l is run, not skipped} -setup {
    file delete -force $planted
    file mkdir $planted
    spit [file join $planted leakage.test] "package require tcltest\nnamespace import ::tcltest::*\ntest l-1 {} -body {expr 1} -result 2\ncleanupTests\n"
} -body {
    run_suite $planted
} -cleanup {
    file delete -force $planted
} -result 1

test suite-1.2 {a failing test makes the test command exit non-zero} -setup {
    file delete -force $planted
    file mkdir $planted
    spit [file join $planted a.test] "package require tcltest\nnamespace import ::tcltest::*\ntest a-1 {} -body {expr 1} -result 2\ncleanupTests\n"
} -body {
    run_suite $planted
} -cleanup {
    file delete -force $planted
} -result 1

cleanupTests
