# PILS test case: a limit the specification does not know.
slew_limit ss_125C_1v60_lv1v20 1.5
