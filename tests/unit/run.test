# ==================================================================================================
# run.test: the cache key and results JSON
# ==================================================================================================
source [file join [file dirname [info script]] .. common.tcl]

# The key of texts written as files in the test's folder.
proc key_with {model deck netlist init} {
    pils::run::forget_digests
    set paths {}
    foreach {name text} [list deck.sp $deck netlist.spice $netlist spiceinit $init] {
        set p [file join $::dir $name]
        pils::run::write_file $p $text
        lappend paths $p
    }
    lassign $paths d n i
    return [pils::run::key $d $n [list $model] $i "** ngspice-45 : Circuit level simulation program"]
}

set dir [file join [tcltest::temporaryDirectory] pils_key]
file mkdir $dir
set model [file join $dir models_fet.spice]
file copy -force [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous parameters_fet_tt.spice] $model

test run-1.1 {the same inputs give the same key} -body {
    expr {[key_with $model deck net init] eq [key_with $model deck net init]}
} -result 1

test run-1.2 {one byte of a copied model file changes the key} -body {
    set before [key_with $model deck net init]
    set text [slurp $model]
    spit $model [string replace $text 100 100 [expr {[string index $text 100] eq "1" ? "2" : "1"}]]
    set after [key_with $model deck net init]
    spit $model $text
    expr {$before ne $after}
} -result 1

test run-1.3 {one byte of .spiceinit, of the netlist or of the deck changes the key} -body {
    set k [key_with $model deck net init]
    list [expr {$k ne [key_with $model deck net inix]}] [expr {$k ne [key_with $model deck nex init]}] \
         [expr {$k ne [key_with $model decx net init]}]
} -result {1 1 1}

test run-1.4 {the ngspice version line is in the key} -body {
    key_with $model deck net init
    set d [file join $dir deck.sp]
    set n [file join $dir netlist.spice]
    set i [file join $dir spiceinit]
    expr {[pils::run::key $d $n [list $model] $i "ngspice-45"] ne [pils::run::key $d $n [list $model] $i "ngspice-44"]}
} -result 1

test run-1.5 {a key computed in another process is equal, and so is the digest of a text outside ASCII} -body {
    set here [key_with $model "* 25 \u00b0C\n" net init]
    set script [file join $dir other.tcl]
    spit $script [string map [list @LIB@ [file join [file dirname $::pils_tests] lib] @DIR@ $dir @MODEL@ $model] {
        lappend auto_path @LIB@
        package require pils
        puts [pils::run::key @DIR@/deck.sp @DIR@/netlist.spice [list @MODEL@] @DIR@/spiceinit "** ngspice-45 : Circuit level simulation program"]
    }]
    set there [string trim [exec tclsh $script]]
    list [expr {$here eq $there}] [string length $here]
} -result {1 64}

test run-1.6 {the deck is hashed as the bytes written: UTF-8, as sha256sum gives them} -body {
    set p [file join $dir utf.txt]
    pils::run::write_file $p "* 25 \u00b0C\n"
    set f [open $p rb]; set bytes [read $f]; close $f
    list [string length $bytes] [expr {[lindex [exec sha256sum $p] 0] eq [pils::run::sha256_text "* 25 \u00b0C\n"]}]
} -result {9 1}

test run-1.7 {a file that is not there cannot be hashed} -body {
    pils::run::sha256_files [list [file join $dir no_such_file]]
} -returnCodes error -match glob -result {*cannot hash*no such file*}

test run-2.1 {the model files of a corner: the .lib section with every file it includes} -body {
    set files [pils::corner::model_files tt]
    list [expr {[llength $files] > 5}] [lindex [file split [lindex $files 0]] end] \
         [expr {[lsearch -glob $files *parameters_fet_tt.spice] >= 0}] [expr {[lsearch -glob $files *parameters_fet_ss.spice] >= 0}]
} -result {1 sky130.lib.spice 1 0}

test run-2.2 {a process section the model library lacks fails} -body {
    pils::corner::model_files zz
} -returnCodes error -match glob -result {*has no section zz*}

test run-3.1 {results JSON: numbers written as numbers, a NaN refused} -body {
    list [pils::run::to_json {a 1.5 b x} {obj {a n b s}}] [catch {pils::run::to_json {a nan} {obj {a n}}}]
} -result {{{"a":1.5,"b":"x"}} 1}

file delete -force $dir
cleanupTests
