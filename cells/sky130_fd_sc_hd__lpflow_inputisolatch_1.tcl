# ==================================================================================================
# sky130_fd_sc_hd__lpflow_inputisolatch_1.tcl: what the netlist cannot say about the cell
# ==================================================================================================

# Q follows D while SLEEP_B is 1 and holds while SLEEP_B is 0 (Liberty's latch group)
latch_group IQ IQ_N {data_in D enable SLEEP_B}
function Q IQ
source_domain VPWR

# isolation ENABLE ACTIVE_LEVEL CLAMP_LEVEL: the latch isolates by holding its last value
isolation SLEEP_B 0 hold

# The storage nodes (the extraction's names; the kit SPICE adds a trailing #): a_476_47 is driven
# from D through the transmission stage and feeds Q's inverter, a_629_21 is its inverse in the
# feedback loop. With the latch closed they alone hold Q.
latch a_476_47 a_629_21
