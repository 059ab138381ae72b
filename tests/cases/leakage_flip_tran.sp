* PILS test case (leakage_flip_tran.sp): tap_2 held at X = 0 with VPWRIN off, A ramped from 0 V
* ==================================================================================================
* leakage_flip_tran.sp: the flip level of a held state by a transient, for the sweep's test
* ==================================================================================================
* The second simulation of tests/sim/leakage.test: the held state's .op from the loop's own
* .nodeset, then A ramped from 0 to 1.8 V over 36 ms (50 mV a ms, slow beside the latch's edge).
* The level of A where X passes half of VPWR is printed, and VPWR's current as A passes 0.7 V.
.lib "@MODELS@" tt
.include "netlist.spice"
.temp 25
.option noinit klu gmin=1e-15 abstol=1e-15 method=gear

vvgnd_h vgnd_h 0 0
vvpb_h vpb_h 0 1.8
vvpwrin_h vpwrin_h 0 0
vvpwr_h vpwr_h 0 1.8
va_h a_h 0 pwl(0 0 1m 0 37m 1.8)
xheld a_h vgnd_h vpb_h vpwrin_h vpwr_h x_h sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2
.nodeset @NODESET@

.control
tran 50u 37m
meas tran x_start find v(x_h) at=0.5m
meas tran crossing find v(a_h) when v(x_h)=0.9 rise=1
meas tran at70 find i(vvpwr_h) when v(a_h)=0.7
echo "bench = leakage_flip" > @RESULTS@
echo "start = $&x_start" >> @RESULTS@
echo "crossing = $&crossing" >> @RESULTS@
echo "at70 = $&at70" >> @RESULTS@
echo "pils_done = 1" >> @RESULTS@
quit
.endc
.end
