# ==================================================================================================
# common.tcl: shared set-up of the tests
# ==================================================================================================
set ::pils_tests [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $::pils_tests] lib]
package require pils
package require tcltest 2.5
namespace import -force ::tcltest::*
proc case {name} { return [file join $::pils_tests cases $name] }
proc fixture {name} { return [file join $::pils_tests fixtures $name] }
proc slurp {path} { set f [open $path r]; set t [read $f]; close $f; return $t }
proc spit {path text} { file mkdir [file dirname $path]; set f [open $path w]; puts -nonewline $f $text; close $f }
# A copy of the header fixture with one substitution, written under the test's temporary folder.
proc header_variant {name from to} {
    set text [slurp [fixture sky130_fd_sc_hd__tt_025C_1v80.header.lib]]
    if {[string first $from $text] < 0} { error "the fixture has no '$from'" }
    set path [file join [tcltest::temporaryDirectory] $name]
    spit $path [string map [list $from $to] $text]
    return $path
}
