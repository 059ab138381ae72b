# PILS specification: the bounds that measurement and refinement work to.
# Times are in the time_unit of the corner's Liberty header (ns in sky130_fd_sc_hd); pils scales them
# by the unit it reads from that header.

# delay_limit CORNER T: the longest delay of any arc of a characterised cell at that corner, at the
# grid's largest slew and load. A point's window after each input edge is the full input ramp plus
# 1.5 x this limit; an output that has not passed 90% of its rail by then has not switched.
delay_limit tt_025C_1v80         4.0
delay_limit tt_025C_1v80_lv1v10  5.0
delay_limit ss_125C_1v60_lv1v20 10.0

# settle_share S: an output has switched once it has gone from within S of its swing of one rail
# to within S of the other by the end of its window; a DC output level is 0 or 1 within S of the
# swing (and otherwise neither).
settle_share 0.1

# Grid refinement (pils refine): an index point is added where the direct ngspice value at a
# midpoint differs from the table's bilinear interpolation by more than refine_margin of the direct
# value and by more than refine_floor (time_unit); at most refine_max_points index values per axis.
# The margin is 3/5 of signoff's between-points bound (5% or 2 ps).
refine_margin     0.03
refine_floor      0.0012
refine_max_points 12
