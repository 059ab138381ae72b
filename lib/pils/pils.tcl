# ==================================================================================================
# pils.tcl: package pils, one namespace a file
# ==================================================================================================

package require Tcl 8.6
package require json

namespace eval pils {
    variable here [file dirname [file normalize [info script]]]
    # two levels up, or PILS_ROOT for a copy
    variable root [expr {[info exists ::env(PILS_ROOT)] ? [file normalize $::env(PILS_ROOT)] : [file dirname [file dirname $here]]}]
}

foreach f {kit corner netlist cell deck run measure table liberty shifter models refine report pending ekv leakage audit study sta} {
    source -encoding utf-8 [file join $pils::here $f.tcl]
}

package provide pils 0.1
