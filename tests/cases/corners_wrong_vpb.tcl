# PILS test case: a corner whose VPB is not VPWR (a typed-in 1.80 V where the name gives 1.60 V).
corner ss_125C_1v60_lv1v20 {
    process    ss
    temperature 125
    rails      {VPWR 1.60 KAPWR 1.60 VPB 1.80 LOWLVPWR 1.20 VPWRIN 1.20 VGND 0 VNB 0}
    header     tt_025C_1v80
    flavours   {c}
}
