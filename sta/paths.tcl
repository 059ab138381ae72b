# ==================================================================================================
# paths.tcl: the timed paths of two_domain.v and their gate
# ==================================================================================================
# A path runs from a primary input through one input pin of each instance, in order, to an output.
# In path.sp every input starts at its initial level (1 is the rail of the cells it drives) and each
# event moves one input in a slot of its own. Events marked timed move the path's own input and are
# measured at its output; the others set up the next timed event.

path A_L {
    from    A_L
    through {u_shift/A u_iso1p/A u_isosrc/A u_latch/D u_inv/A}
    to      Y
    initial {A_L 0 SLEEP 0 SLEEP_B 1}
    events  {{A_L 1 timed} {A_L 0 timed}}
}

# A_L at 1 leaves u_isosrc's A high, so SLEEP alone moves x_isosrc
path SLEEP {
    from    SLEEP
    through {u_isosrc/SLEEP u_latch/D u_inv/A}
    to      Y
    initial {A_L 1 SLEEP 0 SLEEP_B 1}
    events  {{SLEEP 1 timed} {SLEEP 0 timed}}
}

# The latch opens on SLEEP_B rising. Each opening follows a closed phase in which A_L sets D to the
# level that Q then takes, once for each edge of Q.
path SLEEP_B {
    from    SLEEP_B
    through {u_latch/SLEEP_B u_inv/A}
    to      Y
    initial {A_L 0 SLEEP 0 SLEEP_B 1}
    events  {{SLEEP_B 0} {A_L 1} {SLEEP_B 1 timed} {SLEEP_B 0} {A_L 0} {SLEEP_B 1 timed}}
}

# Each path's OpenSTA delay against path.sp's, as a share of path.sp's, at these corners and flavours
gate 0.10 {tt_025C_1v80/c tt_025C_1v80/plain ss_125C_1v60_lv1v20/c tt_025C_1v80_lv1v10/c}
