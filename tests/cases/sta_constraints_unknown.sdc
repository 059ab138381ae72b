# PILS test case (sta_constraints_unknown.sdc): a command path.sp does not know how to repeat.
set_input_transition 0.1 [all_inputs]
set_load 0.010 [get_ports Y]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 [get_ports A_L]
