# PILS test case: a corner whose VPWRIN is not the low rail its name gives (1.10 V named, 1.20 V set).
corner tt_025C_1v80_lv1v10 {
    process    tt
    temperature 25
    rails      {VPWR 1.80 KAPWR 1.80 VPB 1.80 LOWLVPWR 1.10 VPWRIN 1.20 VGND 0 VNB 0}
    header     tt_025C_1v80
    flavours   {c}
}
