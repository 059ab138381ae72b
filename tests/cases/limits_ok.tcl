# PILS test case: limits for the corners test cases (times in the header's time_unit).
delay_limit ss_125C_1v60_lv1v20 10.0
delay_limit tt_025C_1v80_lv1v10 5.0
settle_share 0.1
refine_margin 0.03
refine_floor 0.0012
refine_max_points 12
