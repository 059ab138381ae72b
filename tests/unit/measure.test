# ==================================================================================================
# measure.test: the arc bench reader
# ==================================================================================================
source [file join [file dirname [info script]] .. common.tcl]

# A case file without its first line, which says what the case is.
proc results_case {name} { return [join [lrange [split [slurp [case $name]] \n] 1 end] \n] }

test measure-1.1 {a complete result parses into states and points, in SI units} -body {
    set r [pils::measure::parse [results_case results_ok.txt] "deck arc/test (key 0)"]
    set p [lindex [dict get $r points] 0]
    list [dict get $r bench] [llength [dict get $r states]] [dict get $p related_pin] [dict get $p pin] \
        [dict get $p edges rise delay] [dict get $p edges fall switched] [dict get $p edges rise charge VPWR]
} -result {arc 1 A X 5.88627e-11 1 -5.15826e-15}

test measure-2.1 {a deck that ends without pils_done fails, naming the deck} -body {
    pils::measure::parse [results_case results_no_done.txt] "deck arc/test (key 0)"
} -returnCodes error -match glob -result {*deck arc/test (key 0)*without pils_done*}

test measure-2.2 {a NaN fails} -body {
    pils::measure::parse [results_case results_nan.txt] "deck arc/test"
} -returnCodes error -match glob -result {*cell_rise = nan*finite number*}

test measure-2.3 {a line the bench does not print fails} -body {
    pils::measure::parse [results_case results_unknown_line.txt] "deck arc/test"
} -returnCodes error -match glob -result {*vdd_droop = 0.01*not a line this bench prints*}

test measure-2.4 {a delay where the output did not switch fails} -body {
    pils::measure::parse [results_case results_delay_not_switched.txt] "deck arc/test"
} -returnCodes error -match glob -result {*delay for an output that did not switch*}

test measure-2.5 {a switched edge without its delay fails} -body {
    pils::measure::parse [results_case results_switched_no_delay.txt] "deck arc/test"
} -returnCodes error -match glob -result {*fall switched and lacks its delay*}

test measure-2.6 {a garbled line fails} -body {
    pils::measure::parse [results_case results_garbled.txt] "deck arc/test"
} -returnCodes error -match glob -result {*not of the form 'name = value'*}

test measure-2.7 {an empty result fails} -body {
    pils::measure::parse [results_case results_empty.txt] "deck arc/test"
} -returnCodes error -match glob -result {*nothing was printed*}

test measure-2.8 {infinity fails as a NaN does} -body {
    pils::measure::parse [string map {{final = 1.8} {final = inf}} [results_case results_ok.txt]] "deck arc/test"
} -returnCodes error -match glob -result {*final = inf*finite number*}

test measure-3.1 {a switched = 0 point parses with no delay, and is a result, not an error} -body {
    set text [results_case results_ok.txt]
    set text [string map {"switched = 1\nfinal = 2.11024E-09\ncell_fall = 1.96163E-10\nfall_slew = 3.97783E-11" "switched = 0\nfinal = 1.2"} $text]
    set r [pils::measure::parse $text "deck arc/test"]
    set e [dict get [lindex [dict get $r points] 0] edges fall]
    list [dict get $e switched] [dict exists $e delay] [dict get $e final]
} -result {0 0 1.2}

test measure-4.1 {transients are counted from the log's data rows, an .op's one row excluded} -body {
    pils::measure::transients "No. of Data Rows : 1\nNo. of Data Rows : 1008\nNo. of Data Rows : 7\n"
} -result 2

test measure-4.2 {log lines that void a run are found} -body {
    llength [pils::measure::log_errors "Doing analysis\nError: measure d_r trig: out of interval\ntimestep too small; time = 1e-9\nfine\n"]
} -result 2

test measure-2.9 {an edge without its start level fails} -body {
    pils::measure::parse [string map {"start = 1.8\n" ""} [results_case results_ok.txt]] "deck arc/test"
} -returnCodes error -match glob -result {*fall lacks start*}

test measure-2.10 {a switched flag other than 0 or 1 fails} -body {
    pils::measure::parse [string map {"switched = 1\nfinal = 1.8" "switched = 0.5\nfinal = 1.8"} [results_case results_ok.txt]] "deck arc/test"
} -returnCodes error -match glob -result {*switched is 0 or 1*}

test measure-2.11 {a negative slew fails} -body {
    pils::measure::parse [string map {"rise_slew = 2.43654E-11" "rise_slew = -2.43654E-11"} [results_case results_ok.txt]] "deck arc/test"
} -returnCodes error -match glob -result {*a slew must be positive*}

test measure-2.12 {a window of 0 s fails} -body {
    set text [results_case results_ok.txt]
    set i [string first "window = 6.01667E-09" $text]
    pils::measure::parse [string replace $text $i [expr {$i + 19}] "window = 0"] "deck arc/test"
} -returnCodes error -match glob -result {*a window must be positive*}

test measure-4.3 {a log with one transient fewer or one more than the points fails; an .op row is no transient} -body {
    set log "No. of Data Rows : 1\nNo. of Data Rows : 900\nNo. of Data Rows : 901\n"
    list [catch {pils::measure::expect_transients $log 3 points t} e] [string match {*shows 2 transients for 3 points*} $e] \
         [catch {pils::measure::expect_transients $log 1 points t}] [catch {pils::measure::expect_transients $log 2 points t}]
} -result {1 1 1 0}

cleanupTests
