# PILS test case: a delay limit that is not positive.
delay_limit ss_125C_1v60_lv1v20 -1.0
