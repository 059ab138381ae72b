# ==================================================================================================
# sky130_fd_sc_hd__lpflow_clkinvkapwr_2.tcl: what the netlist cannot say about the cell
# ==================================================================================================

# A and Y swing on KAPWR, which stays up while VPWR is switched off
function Y {!A}
source_domain KAPWR

# From its channels alone KAPWR would read as primary_power.
pg_type KAPWR backup_power
always_on
power_down_function {!KAPWR + VGND}

# VPWR is a port of the subckt that reaches no device (no channel, gate or body). It is kept as
# the primary_power pg_pin the kit declares, so that the cell still connects where VPWR is routed.
no_device VPWR primary_power
