# package pils -- Power-domain Isolation and Level-shifter Sign-off: characterises the
# sky130_fd_sc_hd lpflow level shifters, isolation cells and KAPWR cells with ngspice, each rail a
# source of its own, and writes multi-rail Liberty. One namespace per file.

package require Tcl 8.6
package require json

namespace eval pils {
    variable here [file dirname [file normalize [info script]]]
    # The project's root: two levels up from lib/pils, unless PILS_ROOT names another (a copy).
    variable root [expr {[info exists ::env(PILS_ROOT)] ? [file normalize $::env(PILS_ROOT)] : [file dirname [file dirname $here]]}]
}

foreach f {kit corner netlist cell deck run measure table liberty shifter models refine report pending ekv leakage audit} {
    source [file join $pils::here $f.tcl]
}

package provide pils 0.1
