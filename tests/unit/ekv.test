# ==================================================================================================
# ekv.test: readers, decks and stages of use case 1, without a simulator
# ==================================================================================================
source [file join [file dirname [info script]] .. common.tcl]

set TAP sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2

# A log that shows N analyses of more than one data row.
proc log_of {n} { return [string repeat "No. of Data Rows : 120\n" $n] }

# ---- VDDL sweep reader ---------------------------------------------------------------------------

test ekv-1.1 {a sweep's points: the edge that did not switch carries its final level and no delay} -body {
    set r [pils::ekv::read_vddl_sweep [slurp [case ekv_sweep_ok.txt]] t [log_of 2]]
    set p [lindex [dict get $r points] 1]
    list [llength [dict get $r points]] [dict get $r vpwr] [dict get $p vddl] [dict get $p edges fall switched] \
        [dict exists $p edges fall delay] [dict get $p edges fall final] [dict get $p edges rise delay]
} -result {2 1.8 0.875 0 0 1.79 2.13e-9}

test ekv-1.2 {a point with switched = 0 never yields a delay: a delay line after it fails} -body {
    pils::ekv::read_vddl_sweep [slurp [case ekv_sweep_delay_not_switched.txt]] t [log_of 2]
} -returnCodes error -match glob -result {*gives a delay for an output that did not switch*}

test ekv-1.3 {a point with switched = 0 writes no delay into the fit's input} -body {
    set r [pils::ekv::read_vddl_sweep [slurp [case ekv_sweep_ok.txt]] t [log_of 2]]
    set json [pils::run::to_json $r [pils::run::schema vddl_sweep]]
    set back [json::json2dict $json]
    list [dict exists [lindex [dict get $back points] 1] edges fall delay] [dict exists [lindex [dict get $back points] 0] edges fall delay]
} -result {0 1}

test ekv-1.4 {a switched edge without its delay fails} -body {
    pils::ekv::read_vddl_sweep [slurp [case ekv_sweep_switched_no_delay.txt]] t [log_of 2]
} -returnCodes error -match glob -result {*rise switched and lacks its delay*}

test ekv-1.5 {a switched flag that its levels contradict fails} -body {
    pils::ekv::read_vddl_sweep [slurp [case ekv_sweep_flag_disagrees.txt]] t [log_of 2]
} -returnCodes error -match glob -result {*fall switched = 1 disagrees with its levels 1.8 V to 0.5 V*}

test ekv-1.6 {a garbled line, a missing pils_done and a log with another count of transients fail} -body {
    list [catch {pils::ekv::read_vddl_sweep [slurp [case ekv_sweep_garbled.txt]] t [log_of 2]} e1] [string match {*not of the form*} $e1] \
         [catch {pils::ekv::read_vddl_sweep [slurp [case ekv_sweep_no_done.txt]] t [log_of 2]} e2] [string match {*without pils_done*} $e2] \
         [catch {pils::ekv::read_vddl_sweep [slurp [case ekv_sweep_ok.txt]] t [log_of 3]} e3] [string match {*3 transients for 2 points*} $e3]
} -result {1 1 1 1 1 1}

test ekv-1.7 {an empty results file fails} -body {
    pils::ekv::read_vddl_sweep "" t ""
} -returnCodes error -match glob -result {*nothing was printed*}

# ---- device reader -------------------------------------------------------------------------------

test ekv-2.1 {device curves: on and off per temperature, channel and body currents in A} -body {
    set r [pils::ekv::read_device_iv [slurp [case ekv_device_ok.txt]] t [log_of 4]]
    set c [lindex [dict get $r curves] 1]
    list [dict get $r device] [dict get $r w] [llength [dict get $r curves]] [dict get $c temperature] \
        [dict get $c on is] [dict get $c off v] [dict get $c off ib] [dict get [lindex [dict get $r curves] 0] off is]
} -result {sky130_fd_pr__nfet_01v8 6.5e-7 2 125.0 {2.1e-10 9.5e-10} {0.1 0.2} {8.9e-15 1e-14} {3.5e-18 5.1e-18}}

test ekv-2.2 {a negative current, a missing off curve, a voltage that does not rise and a wrong count of sweeps fail} -body {
    list [catch {pils::ekv::read_device_iv [slurp [case ekv_device_negative.txt]] t [log_of 4]} e1] [string match {*must be positive*} $e1] \
         [catch {pils::ekv::read_device_iv [slurp [case ekv_device_no_off.txt]] t [log_of 4]} e2] [string match {*125.0 lacks its off curve*} $e2] \
         [catch {pils::ekv::read_device_iv [slurp [case ekv_device_not_rising.txt]] t [log_of 4]} e3] [string match {*does not rise*} $e3] \
         [catch {pils::ekv::read_device_iv [slurp [case ekv_device_ok.txt]] t [log_of 3]} e4] [string match {*3 sweeps for 4 curves*} $e4]
} -result {1 1 1 1 1 1 1 1}

test ekv-2.3 {a missing or negative body current fails} -body {
    list [catch {pils::ekv::read_device_iv [slurp [case ekv_device_no_body.txt]] t [log_of 4]} e1] [string match {*125.0: the on curve ends on a v without its ib*} $e1] \
         [catch {pils::ekv::read_device_iv [slurp [case ekv_device_negative_body.txt]] t [log_of 4]} e2] [string match {*line 17 'ib = -9.8e-15': a body current must be positive*} $e2]
} -result {1 1 1 1}

# ---- decks ---------------------------------------------------------------------------------------

test ekv-3.1 {the sweep's VDDL values: 25 mV steps from 0.15 V under the lowest fit range to the highest top} -body {
    set tt [pils::ekv::vddl_points tt_025C_1v80_vddl]
    set ss [pils::ekv::vddl_points {ss_n40C_1v60_vddl ss_125C_1v60_vddl}]
    list [llength $tt] [lindex $tt 0] [lindex $tt end] [expr {"1.0000" in $tt && "1.0250" in $tt}] [lindex $ss 0] [lindex $ss end]
} -result {39 0.8500 1.8000 1 0.8000 1.6000}

test ekv-3.2 {a study corner: ss/-40 C at VPWR 1.60 V with the 10 ns delay limit, its input rail at the fit range's low end} -body {
    set s [pils::ekv::study ss_n40C_1v60_vddl]
    list [dict get $s process] [dict get $s temperature] [dict get $s rails VPWR] [dict get $s rails VPWRIN] \
        [expr {abs([dict get $s delay_limit] - 1e-8) < 1e-20}] [pils::ekv::fit_range ss_125C_1v60_vddl]
} -result {ss -40 1.60 1.15 1 {0.95 1.60}}

test ekv-3.3 {the VDDL sweep deck: input threshold a share of VDDL, output thresholds of VPWR, temperature by option temp} -body {
    set c [pils::cell::load $TAP plain]
    set deck [dict get [pils::ekv::sweep_job $c {ss_n40C_1v60_vddl ss_125C_1v60_vddl} {1.0 1.2} {0.005}] deck]
    list [regexp {foreach t -40 125\n  option temp=\$t} $deck] [regexp {alter @vvpwrin\[dc\] = \$vl} $deck] \
        [regexp {let th_in_r = \$vl \* 0.5\n} $deck] [regexp {targ v\(x\) val=0.8 td=\$t1 rise=1} $deck] \
        [regexp {sw_r = \(x_start_r lt 0.16\) and \(x_final_r gt 1.44\)} $deck] [regexp {let t2 = t1e \+ 1.5e-08} $deck] \
        [regexp {foreach cl 5e-15} $deck]
} -result {1 1 1 1 1 1 1}

test ekv-3.4 {study corners of one session must share process and VPWR} -body {
    pils::ekv::sweep_job [pils::cell::load $TAP plain] {tt_025C_1v80_vddl ss_125C_1v60_vddl} {1.0} {0.005}
} -returnCodes error -match glob -result {*differ in process or VPWR*}

test ekv-3.5 {the device deck: channel current at the source, junction current at the body, a pfet swept at negative
                voltages and printed as magnitudes} -body {
    set n [dict get [pils::ekv::device_job sky130_fd_pr__nfet_01v8 tt] deck]
    set p [dict get [pils::ekv::device_job sky130_fd_pr__pfet_01v8_hvt ss {25} {0.1 0.3 0.1}] deck]
    list [regexp {dc von 0.1 1.8 0.025} $n] [regexp {let is = 1 \* i\(vson\)} $n] [regexp {let ib = 1 \* i\(vbon\)} $n] \
        [regexp {foreach t -40 25 125} $n] \
        [regexp {dc voff -0.1 -0.3 -0.1} $p] [regexp {let vs = -1 \* v\(doff\)} $p] [regexp {let is = -1 \* i\(vsof\)} $p] \
        [regexp {xon  don  don  son  bon  sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15} $p] \
        [regexp {xoff doff soff soff boff sky130_fd_pr__pfet_01v8_hvt} $p]
} -result {1 1 1 1 1 1 1 1 1}

test ekv-3.6 {the bias points of the device sweep: 0.1 to 1.8 V in 25 mV steps} -body {
    set b [pils::ekv::bias_points]
    list [llength $b] [lindex $b 0] [lindex $b 20] [lindex $b end]
} -result {69 0.1000 0.6000 1.8000}

# ---- stages --------------------------------------------------------------------------------------

test ekv-3.7 {a sweep session runs the fit loads and between them the loads that are only scored, 0.010, 0.015 and
                0.020 pF; the fit's input names the fit loads in F} -body {
    set c [pils::cell::load $TAP plain]
    set deck [dict get [pils::ekv::sweep_job $c tt_025C_1v80_vddl {1.0}] deck]
    set r [dict create related_pin A pin X vpwr 1.8 input_net_transition 1e-10 key k points {}]
    set input [pils::ekv::fit_input {} [list [list tt_025C_1v80_vddl $r]] {} t]
    list [pils::ekv::sweep_loads] [regexp {foreach cl 5e-16 5e-15 1e-14 1.5e-14 2e-14 5e-14\n} $deck] \
        [dict get [lindex [dict get $input sweeps] 0] fit_loads]
} -result {{0.0005 0.005 0.010 0.015 0.020 0.05} 1 {5e-16 5e-15 5e-14}}

test ekv-4.1 {stages of tap_2 from the kit netlist: latch 2.6 um of nfet_01v8 against 0.79 um of pfet_01v8_hvt} -body {
    set s [pils::ekv::stages [pils::cell::load $TAP plain]]
    set out {}
    foreach edge {rise fall} {
        foreach st [dict get $s $edge] {
            set d [dict get $st drive]
            set line [list [dict get $st kind] [string range [dict get $d device] 14 end] [format %.2f [expr {[dict get $d w] * 1e6}]] [dict get $d bias]]
            if {[dict exists $st against]} { lappend line [format %.2f [expr {[dict get $st against w] * 1e6}]] }
            lappend out $line
        }
    }
    set out
} -result {{latch nfet_01v8 2.60 vddl 0.79} {input nfet_01v8 0.42 vddl} {output pfet_01v8_hvt 2.00 vpwr} {input pfet_01v8_hvt 1.00 vddl} {latch nfet_01v8 2.60 vddl 0.79} {output nfet_01v8 1.30 vpwr}}

test ekv-4.2 {a cell that is not a one-arc shifter has no stages} -body {
    pils::ekv::stages [pils::cell::load sky130_fd_sc_hd__lpflow_inputiso1p_1 plain]
} -returnCodes error -match glob -result {*has 2 arcs*}

test ekv-4.3 {the device sizes of the sweep are the cell's; a cell without them fails} -body {
    set c [pils::cell::load $TAP plain]
    pils::ekv::check_sizes $c
    dict set c netlist devices [lmap d [dict get $c netlist devices] { dict set d w 1e-6 }]
    pils::ekv::check_sizes $c
} -returnCodes error -match glob -result {*has no sky130_fd_pr__nfet_01v8 at w=0.65 um*}

# ---- the floor's bracket (pils::shifter) ---------------------------------------------------------

# A shifter session that stopped after the bracket's ends, 0.4 V and VPWR; LOW and HIGH say which works.
proc shifter_result {low high} {
    set corner [pils::ekv::study tt_025C_1v80_vddl]
    set vout 1.8
    set points {}
    foreach k {0 1} rail [list 0.4 $vout] w [list $low $high] {
        if {$w} {
            lappend points [dict create point $k rail $rail start 0 mid $vout final 0 switched_rise 1 switched_fall 1 cell_rise 3e-10 cell_fall 5e-10 works 1]
        } else {
            lappend points [dict create point $k rail $rail start 0 mid 0 final 0 switched_rise 0 switched_fall 0 works 0]
        }
    }
    return [list [dict create bench shifter points $points] $corner]
}

test ekv-5.1 {the bisection's bracket check fails when both ends switch} -body {
    lassign [shifter_result 1 1] r corner
    pils::shifter::judge $r [pils::cell::load $TAP plain] $corner
} -returnCodes error -match glob -result {*bracket is undecided*works at both ends*}

test ekv-5.2 {neither end switches: VPWR lies at or below the floor, which is not given, and the reason says so} -body {
    lassign [shifter_result 0 0] r corner
    set m [pils::shifter::judge $r [pils::cell::load $TAP plain] $corner]
    list [dict get $m floor] [string match {with VPWRIN at VPWR (1.800 V) X does not rise and does not fall, so VPWR lies at or below*} [dict get $m reason]]
} -result {{} 1}

test ekv-5.3 {a study corner whose floor comes back with a reason stops the fit and names the corner} -setup {
    rename ::pils::shifter::measure ::pils::shifter::measure_kept
    proc ::pils::shifter::measure {c corners {workers {}}} {
        return [lmap corner $corners { dict create reason "X does not rise" floor "" bracket {} run key }]
    }
} -body {
    pils::ekv::floors 1
} -cleanup {
    rename ::pils::shifter::measure {}
    rename ::pils::shifter::measure_kept ::pils::shifter::measure
} -returnCodes error -match glob -result {*input-rail floor of sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 at ss_n40C_1v60_vddl: X does not rise*}

# ---- helpers -------------------------------------------------------------------------------------

test ekv-6.1 {units from Liberty unit texts; the kit's declared input_voltage_range of tap_2} -body {
    list [pils::ekv::unit_name 1ns] [pils::ekv::unit_name pf] [lindex [pils::ekv::kit_range $TAP tt_025C_1v80] 0]
} -result {ns pf {1.2000000000 2.1000000000}}

test ekv-6.2 {options: --check only for fit, -jobs takes a count, anything else fails} -body {
    list [pils::ekv::Options fit {--check -jobs 2} {jobs check}] \
        [catch {pils::ekv::Options sweep {--check} jobs} e1] [string match {*unknown option '--check'*} $e1] \
        [catch {pils::ekv::Options fit {-jobs x} {jobs check}} e2] [string match {*-jobs takes a count*} $e2]
} -result {{jobs 2 check 1} 1 1 1 1}

test ekv-6.3 {bench times: netlist loading time and the transient total, a reset starting it again} -body {
    set log "Netlist loading time = 7.5\nTransient analysis time = 0.2\nTransient analysis time = 0.45\nTransient analysis time = 0.3\nNetlist loading time = 0.01\nTransient analysis time = 0.3\n"
    list [pils::ekv::bench::Times $log t] [catch {pils::ekv::bench::Times "Transient analysis time = 0.2" t} e] [string match {*no netlist loading time*} $e]
} -result {{7.5 0.75} 1 1}

# ---- step cap and bench bound --------------------------------------------------------------------

test ekv-7.1 {the sweep deck's largest step is 1/32 of the input ramp (0.1 ns / 0.6), and every delay is checked against the ramp} -body {
    set deck [dict get [pils::ekv::sweep_job [pils::cell::load $TAP plain] tt_025C_1v80_vddl {1.0} {0.005}] deck]
    list [regexp {let tstep = 5.20833333e-12\n} $deck] [regexp {let ramp = 1e-10 \* 1.66666667\n} $deck] \
        [regexp {if d_r lt \$ramp\n\s+echo "delay_under_ramp = \$&d_r"} $deck] \
        [regexp {if d_f lt \$ramp\n\s+echo "delay_under_ramp = \$&d_f"} $deck] [regexp {/ 800} $deck]
} -result {1 1 1 1 0}

test ekv-7.2 {a delay shorter than the ramp fails the sweep, since the step cap does not resolve it} -body {
    pils::ekv::read_vddl_sweep [slurp [case ekv_sweep_delay_under_ramp.txt]] t [log_of 2]
} -returnCodes error -match glob -result {*line 14 'delay_under_ramp = 1.5e-10': a delay shorter than the input ramp*}

test ekv-7.3 {the bench's bound (S + L + t)/((S + L)/N + t) at two hand-calculated points, and 1 at one point} -body {
    list [format %.6f [pils::ekv::bench::bound 0.1 7.5 0.2 40]] [format %.6f [pils::ekv::bench::bound 0 9 0.09 100]] \
        [format %.6f [pils::ekv::bench::bound 0.1 7.5 0.2 1]]
} -result {20.000000 50.500000 1.000000}

test ekv-7.4 {the bound refuses a garbled or negative time, no transient time and a point count that is not a count} -body {
    set out {}
    foreach args {{x 7.5 0.2 40} {0.1 -7.5 0.2 40} {0.1 7.5 nan 40} {0.1 7.5 0 40} {0.1 7.5 0.2 0} {0.1 7.5 0.2 2.5}} {
        lappend out [catch {pils::ekv::bench::bound {*}$args}]
    }
    set out
} -result {1 1 1 1 1 1}

test ekv-7.5 {bench times: a garbled, negative or empty timing line fails, as does a log without a transient time} -body {
    set ok "Netlist loading time = 7.5\nTransient analysis time = 0.2\n"
    set out {}
    foreach log [list "Netlist loading time = 7.5s\nTransient analysis time = 0.2\n" \
            "Netlist loading time = -1\nTransient analysis time = 0.2\n" \
            "Netlist loading time = 7.5\nTransient analysis time = nan\n" \
            "Netlist loading time = 7.5\nTransient analysis time = \n" \
            "Netlist loading time = 7.5\n"] {
        lappend out [catch {pils::ekv::bench::Times $log t} e] [string match {pils bench: t: *} $e]
    }
    lappend out [pils::ekv::bench::Times $ok t]
} -result {1 1 1 1 1 1 1 1 1 1 {7.5 0.2}}

test ekv-7.6 {every deck with a title line loads the models once, by the process section of combined/sky130.lib.spice, and
              that section reaches sky130_fd_pr__special_nfet_01v8 through corners/tt.spice} -body {
    set out {}
    foreach path [lsort [glob [file join $::pils::root decks *.sp]]] {
        set text [slurp $path]
        if {[string match {\* ===*} $text] || [file tail $path] eq "bench_start.sp"} { continue }
        set libs [regexp -all -inline -line {^\.(?:lib|include)\s.*$} $text]
        if {[lsearch -exact $libs {.lib "@MODELS@" @PROCESS@}] < 0 || [llength [lsearch -all -glob $libs {.lib*}]] != 1 ||
            [llength [lsearch -all -inline -not -exact $libs {.include "@NETLIST@"}]] != 1} {
            lappend out [file tail $path]
        }
    }
    set c [pils::cell::load $TAP plain]
    set arc [pils::deck::arc $c [pils::corner::get tt_025C_1v80] results.txt {{0.05} {0.005}}]
    set sweep [dict get [pils::ekv::sweep_job $c tt_025C_1v80_vddl {1.0} {0.005}] deck]
    set want ".lib \"[file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]\" tt"
    foreach deck [list $arc $sweep] {
        lappend out [llength [regexp -all -inline -line {^\.lib\s.*$} $deck]] [expr {[string first "\n$want\n" $deck] >= 0}]
    }
    set files [pils::corner::model_files tt]
    lappend out [expr {[lsearch -glob $files */combined/corners/tt.spice] >= 0}] \
        [expr {[lsearch -glob $files *sky130_fd_pr__special_nfet_01v8__tt.pm3.spice] >= 0}]
} -result {1 1 1 1 1 1}

test ekv-7.7 {the bench's goal: a share of the bound of 90% is met, just under it is not, and a garbled share fails} -body {
    list [pils::ekv::bench::verdict 0.9] [pils::ekv::bench::verdict 0.8999] [pils::ekv::bench::verdict 1.02] \
        [catch {pils::ekv::bench::verdict nan}] [catch {pils::ekv::bench::verdict 0}]
} -result {met {not met} met 1 1}

cleanupTests
