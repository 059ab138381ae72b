# PILS test case: a corner whose temperature is not the one its name gives (125 C named, 25 C set).
corner ss_125C_1v60_lv1v20 {
    process    ss
    temperature 25
    rails      {VPWR 1.60 KAPWR 1.60 VPB 1.60 LOWLVPWR 1.20 VPWRIN 1.20 VGND 0 VNB 0}
    header     tt_025C_1v80
    flavours   {c}
}
