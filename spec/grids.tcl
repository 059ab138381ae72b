# Generated file: written by pils refine (lib/pils/refine.tcl); do not edit.
# Command: pils refine -cells "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 sky130_fd_sc_hd__lpflow_inputiso1p_1" -corners "tt_025C_1v80 ss_125C_1v60_lv1v20 tt_025C_1v80_lv1v10" -flavours "c plain" -jobs 6
# Index values in the library's units (input_net_transition in time_unit, total_output_net_capacitance
# in capacitive_load_unit of the kit header). Each cell started from the grid this file held, or from
# the kit's index values for a cell it lacked. Builds and CI use these grids as committed.

grid sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 {
    input_net_transition {0.01 0.0230506 0.0531329 0.122474 0.282311 0.650743 1.5}
    total_output_net_capacitance {0.0005 0.00145308 0.00422286 0.0122723 0.0356652 0.103648 0.301218}
}

grid sky130_fd_sc_hd__lpflow_inputiso1p_1 {
    input_net_transition {0.01 0.0230506 0.0531329 0.122474 0.282311 0.466527 0.650743 1.075371 1.5}
    total_output_net_capacitance {0.0005 0.00131413 0.00345385 0.00907758 0.0238581 0.0627052 0.164805}
}
