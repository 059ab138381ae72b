# ==================================================================================================
# kit.test: kit header reader, header checks and corner names
# ==================================================================================================
source [file join [file dirname [info script]] .. common.tcl]

test kit-1.1 {units are read from the header, in SI} -body {
    set h [pils::kit::header [fixture sky130_fd_sc_hd__tt_025C_1v80.header.lib]]
    list [dict get $h units time] [dict get $h units capacitive_load] [dict get $h units leakage_power] \
         [dict get $h units voltage] [dict get $h units current]
} -result {1e-9 1e-12 1e-9 1.0 0.001}

test kit-1.2 {another time and capacitance unit gives other scales, so none is typed in} -body {
    set h [pils::kit::header [case header_ps_units.lib]]
    list [dict get $h units time] [dict get $h units capacitive_load]
} -result {1e-12 1e-15}

test kit-1.3 {thresholds are shares, the derate a number, voltage_map and operating_conditions read} -body {
    set h [pils::kit::header [fixture sky130_fd_sc_hd__tt_025C_1v80.header.lib]]
    list [dict get $h thresholds input_threshold_pct_rise] [dict get $h thresholds slew_upper_threshold_pct_fall] \
         [dict get $h slew_derate_from_library] [dict get $h voltage_map VPWRIN] \
         [dict get $h operating_conditions temperature]
} -result {0.5 0.8 1.0 1.8 25.0}

test kit-2.1 {a header that lacks a threshold fails, naming it} -body {
    pils::kit::header [case header_missing_threshold.lib]
} -returnCodes error -match glob -result {*lacks slew_upper_threshold_pct_rise*}

test kit-2.2 {a garbled group fails} -body {
    pils::kit::header [case header_garbled_group.lib]
} -returnCodes error -match glob -result {*not closed*}

test kit-2.3 {a unit that cannot be read fails} -body {
    pils::kit::header [case header_bad_unit.lib]
} -returnCodes error -match glob -result {*time_unit*cannot be read*}

test kit-2.4 {a missing file fails} -body {
    pils::kit::header [case no_such_header.lib]
} -returnCodes error -match glob -result {*no Liberty file*}

test kit-2.8 {a header without a voltage_map fails with the reader's own message} -body {
    pils::kit::header [case header_no_voltage_map.lib]
} -returnCodes error -match glob -result {pils: header_no_voltage_map.lib has no voltage_map}

test kit-3.1 {headers that agree pass the check} -body {
    set h [pils::kit::header_check [list [fixture sky130_fd_sc_hd__tt_025C_1v80.header.lib]] \
        [fixture sky130_fd_sc_hd__tt_025C_1v80.header.lib]]
    dict get $h thresholds input_threshold_pct_rise
} -result 0.5

test kit-3.2 {a header that disagrees on a threshold fails, in either order} -body {
    set a [fixture sky130_fd_sc_hd__tt_025C_1v80.header.lib]
    set b [case header_disagrees.lib]
    list [catch {pils::kit::header_check [list $a $b] $a} e1] [string match *input_threshold_pct_rise* $e1] \
         [catch {pils::kit::header_check [list $a $b] $b} e2] [string match *input_threshold_pct_rise* $e2]
} -result {1 1 1 1}

test kit-3.3 {a header whose units differ fails the check} -body {
    pils::kit::header_check [list [case header_ps_units.lib]] [fixture sky130_fd_sc_hd__tt_025C_1v80.header.lib]
} -returnCodes error -match glob -result {*capacitive_load_unit*ff*pf*}

test kit-3.4 {all 18 sky130_fd_sc_hd headers on this machine agree} -body {
    set files [pils::kit::kit_files]
    set h [pils::kit::header_check $files [pils::kit::kit_file tt_025C_1v80]]
    list [llength $files] [dict get $h units time]
} -result {18 1e-9}

test kit-4.1 {a kit name that is not on this machine fails} -body {
    pils::kit::kit_files nokit
} -returnCodes error -match glob -result {*unknown kit 'nokit'*}

test kit-5.1 {corner names of the kit's form, with and without _ccsnoise and a low rail} -body {
    list [pils::kit::parse_corner_name ss_n40C_1v60_ccsnoise] [pils::kit::parse_corner_name tt_025C_1v80_lv1v10]
} -result {{process ss temperature -40 voltage 1.6 ccsnoise 1} {process tt temperature 25 voltage 1.8 ccsnoise 0 low_voltage 1.1}}

test kit-5.2 {a corner name of unknown form fails} -body {
    pils::kit::parse_corner_name typical_25C_1v80
} -returnCodes error -match glob -result {*not of the form*}

test kit-5.3 {a corner name with a misspelt suffix fails} -body {
    pils::kit::parse_corner_name ff_n40C_1v95_ccsnose
} -returnCodes error -match glob -result {*not of the form*}

test kit-6.1 {the Liberty parser reads groups, simple and complex attributes} -body {
    set b [pils::kit::parse {cell ("x") { area : 1.5; pin (A) { direction : input; } index_1 ("1, 2"); }}]
    list [lindex $b 0 0] [lindex $b 0 2] [pils::kit::attr [lindex $b 0 3] area] [lindex [pils::kit::find_one [lindex $b 0 3] complex index_1] 2]
} -result {group x 1.5 {{1, 2}}}

test kit-6.2 {an attribute without its value fails} -body {
    pils::kit::parse {cell (x) { area : ; }}
} -returnCodes error -match glob -result {*area has no value*}

test kit-2.5 {a threshold over 100% fails} -body {
    pils::kit::header [case header_pct_over_100.lib]
} -returnCodes error -match glob -result {*output_threshold_pct_fall is '150*not a percentage*}

test kit-2.6 {a slew derate of 0 fails} -body {
    pils::kit::header [case header_derate_zero.lib]
} -returnCodes error -match glob -result {*slew_derate_from_library*}

test kit-2.7 {a unit of the wrong dimension fails: a current where a time belongs} -body {
    pils::kit::header [case header_time_in_amperes.lib]
} -returnCodes error -match glob -result {*time_unit '1nA' cannot be read as a unit of time*}

test kit-6.3 {an attribute ended by a line break without ';' is read} -body {
    set b [pils::kit::parse "cell (x) \{\n  area : 1.5\n  pin (A) \{ direction : input; \}\n\}"]
    list [pils::kit::attr [lindex $b 0 3] area] [llength [pils::kit::find_all [lindex $b 0 3] group pin]]
} -result {1.5 1}

test kit-6.4 {a parse error names the file's own line, after a comment of several lines} -body {
    pils::kit::parse "/* one\n two\n three\n four */\ncell (x) \{\n  area : ;\n\}" t.lib
} -returnCodes error -match glob -result {*t.lib: line 6*}

cleanupTests
