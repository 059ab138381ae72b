# PILS test case: a grids file whose input_net_transition does not rise. Written for the grid reader's tests.
grid sky130_fd_sc_hd__lpflow_inputiso1p_1 {
    input_net_transition {0.01 0.05 0.03}
    total_output_net_capacitance {0.0005 0.005}
}
