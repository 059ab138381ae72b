# PILS test case (sta_paths_timed_other_port.tcl): a timed event on a port that is not the path's own.
path A_L {
    from    A_L
    through {u_shift/A u_iso1p/A u_isosrc/A u_latch/D u_inv/A}
    to      Y
    initial {A_L 0 SLEEP 0 SLEEP_B 1}
    events  {{A_L 1 timed} {SLEEP 1 timed}}
}
gate 0.10 {tt_025C_1v80/c}
