# ==================================================================================================
# sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2.tcl: what the netlist cannot say about the cell
# ==================================================================================================

# A swings on VPWRIN, X on VPWR; the written level_shifter_type is the measured one
function X {A}
source_domain VPWRIN
level_shifter HL_LH

# The kit's layout ties the nfet bodies to VGND, so there is no VNB pin.

# The two nodes of the cross-coupled pfet_01v8_hvt latch (the extraction's names; the kit SPICE adds
# a trailing #). With VPWRIN off they alone hold X, so its held states are reached through them.
latch a_620_911 a_714_47
