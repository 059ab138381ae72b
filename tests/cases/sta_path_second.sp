* PILS test case (sta_path_second.sp): A_L to x_isosrc at tt_025C_1v80_lv1v10, extracted netlists
* ==================================================================================================
* sta_path_second.sp: path.sp's delay by a second simulation, written apart from path.sp
* ==================================================================================================
* The second simulation of tests/sim/sta.test. Nodes, rails, ramp and thresholds are typed here
* from the corner (VPWR 1.8 V, VPWRIN 1.1 V, 25 C) and the kit header (50% thresholds, 20 to 80%
* slews, derate 1), with no use of lib/pils/sta.tcl; the run is converged (reltol 1e-4, 2 ps step).
* A_L ramps 0 to 1.1 V in 0.1 ns / 0.6; delay from A_L at 0.55 V rising to x_isosrc at 0.9 V rising.
.lib "@MODELS@" tt
.include "@NETLIST@"
.temp 25
.option noinit method=gear reltol=1e-4 chgtol=1e-16 klu
.option gmin=1e-15

vvpwr   vpwr   0 1.8
vvpwrin vpwrin 0 1.1
vvpb    vpb    0 1.8
vvgnd   vgnd   0 0
vvnb    vnb    0 0

va     a     0 pwl(0 0 1n 0 1.1666667n 1.1)
vsleep sleep 0 0

xshift a  vgnd  vpb  vpwrin vpwr xs sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2
xiso   xs sleep vgnd vnb    vpb  vpwr xi sky130_fd_sc_hd__lpflow_inputiso1p_1
xsrc   xi sleep vgnd vnb    vpb  vpwr xo sky130_fd_sc_hd__lpflow_isobufsrc_8

cxs xs 0 5f
cxi xi 0 5f
cxo xo 0 5f

.control
save v(a) v(xo)
tran 2p 6n
meas tran x_start find v(xo) at=0.9n
meas tran x_final find v(xo) at=6n
meas tran d trig v(a) val=0.55 rise=1 targ v(xo) val=0.9 rise=1
echo "bench = path" > results.txt
echo "path = second" >> results.txt
echo "event = 0" >> results.txt
echo "from_edge = rise" >> results.txt
echo "start = $&x_start" >> results.txt
echo "final = $&x_final" >> results.txt
echo "switched = 1" >> results.txt
echo "delay = $&d" >> results.txt
echo "pils_done = 1" >> results.txt
quit
.endc
.end
