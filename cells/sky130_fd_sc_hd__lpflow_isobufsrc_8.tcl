# ==================================================================================================
# sky130_fd_sc_hd__lpflow_isobufsrc_8.tcl: what the netlist cannot say about the cell
# ==================================================================================================

# X is clamped to 0 while SLEEP is 1
function X {A & !SLEEP}
source_domain VPWR

# isolation ENABLE ACTIVE_LEVEL CLAMP_LEVEL
isolation SLEEP 1 0
