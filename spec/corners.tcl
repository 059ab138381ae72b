# ==================================================================================================
# corners.tcl: the product corners and their rails
# ==================================================================================================
# A corner fixes the process section of combined/sky130.lib.spice, the temperature and every rail.
# "rails voltage_map" reads each rail from the voltage_map of the kit's Liberty file of the same
# name. "header" names the kit file whose units, thresholds and slew derate the corner measures
# with, after a check that all 18 sky130_fd_sc_hd headers agree. Names take the kit's form
# PROCESS_TEMPC_VvVV; a suffix _lvVvVV gives the low rail (LOWLVPWR, VPWRIN) in the same notation,
# since the kit's own names have no place for a second rail. The name is checked against the values.

corner tt_025C_1v80 {
    role       kit_reference
    process    tt
    temperature 25
    rails      voltage_map
    header     tt_025C_1v80
    flavours   {c plain}
}

corner ss_125C_1v60_lv1v20 {
    role       automotive_hot
    process    ss
    temperature 125
    rails      {VPWR 1.60 KAPWR 1.60 VPB 1.60 LOWLVPWR 1.20 VPWRIN 1.20 VGND 0 VNB 0}
    header     tt_025C_1v80
    flavours   {c}
}

corner tt_025C_1v80_lv1v10 {
    role       low_vddl
    process    tt
    temperature 25
    rails      {VPWR 1.80 KAPWR 1.80 VPB 1.80 LOWLVPWR 1.10 VPWRIN 1.10 VGND 0 VNB 0}
    header     tt_025C_1v80
    flavours   {c}
}

corner tt_100C_1v80 {
    role       kit_hot
    process    tt
    temperature 100
    rails      voltage_map
    header     tt_100C_1v80
    flavours   {c plain}
}

corner ss_n40C_1v60 {
    role       kit_cold
    process    ss
    temperature -40
    rails      voltage_map
    header     ss_n40C_1v60
    flavours   {c plain}
}
