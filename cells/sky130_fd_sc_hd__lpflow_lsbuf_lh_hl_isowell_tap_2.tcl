# What the netlist cannot say about lpflow_lsbuf_lh_hl_isowell_tap_2. pils checks each entry that the
# netlist can judge (the rail that sources the data input, the pins) against the netlist.

# The logic, as Liberty's function of each output; checked against the DC truth table that the
# DC states of decks/arc.sp measure.
function X {A}
# A level shifter: A swings on VPWRIN (the source domain), X on VPWR.
source_domain VPWRIN
level_shifter HL_LH
# The kit's layout ties the nfet bodies to VGND: there is no VNB pin.
# The two nodes of the cross-coupled pfet_01v8_hvt latch (the extraction's names; the kit SPICE adds
# a trailing #). With VPWRIN off they alone hold X, so its held states are reached through them.
latch a_620_911 a_714_47
