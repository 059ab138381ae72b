kind = "models"
kit = "sky130hd"

[library]
cells = ["sky130_fd_sc_hd__lpflow_inputiso1p_1",
         "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2"]
parasitics = "c"

[[cell]]
name = "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2"
levels = {A = [0, "vddl"]}
