# PILS test case (sta_paths_event_no_move.tcl): an event that leaves its port where it was.
path A_L {
    from    A_L
    through {u_shift/A u_iso1p/A u_isosrc/A u_latch/D u_inv/A}
    to      Y
    initial {A_L 0 SLEEP 0 SLEEP_B 1}
    events  {{A_L 1 timed} {SLEEP 0}}
}
gate 0.10 {tt_025C_1v80/c}
