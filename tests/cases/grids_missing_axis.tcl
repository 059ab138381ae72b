# PILS test case: a grids file that lacks its load axis. Written for the grid reader's tests.
grid sky130_fd_sc_hd__lpflow_inputiso1p_1 {
    input_net_transition {0.01 0.05 0.1}
}
