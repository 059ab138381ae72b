* PILS test case (latch_held_second.sp): inputisolatch_1 holding Q at 0 with D at 1, rail currents
* ==================================================================================================
* latch_held_second.sp: a closed latch's leakage by a long transient
* ==================================================================================================
* The second simulation of tests/sim/leakage.test (leakage-sim-7.1): kit SPICE, ss, 125 C, VPWR and
* VPB at 1.6 V. The latch opens with D at 0 (Q at 0), SLEEP_B falls at 1 ns and D rises at 6 ns; the
* transient runs to 20 ms, ten times the loop's settling time for this state, and the current that
* VPWR, VPB, VNB and VGND deliver (current_0 to current_3) and Q (level_0) are read at its end.
* There is no .op of the closed latch and no .nodeset.
.lib "@MODELS@" ss
.include "netlist.spice"
.temp 125
.option noinit klu gmin=1e-15 abstol=1e-17 method=gear

vvpwr vpwr 0 1.6
vvpb vpb 0 1.6
vvgnd vgnd 0 0
vvnb vnb 0 0
vd d 0 pwl(0 0 6n 0 6.2n 1.6)
vsleep_b sleep_b 0 pwl(0 1.6 1n 1.6 1.2n 0)
xdut d sleep_b vgnd vnb vpb vpwr q sky130_fd_sc_hd__lpflow_inputisolatch_1

.control
echo "bench = latch_held_second" > @RESULTS@
tran 0.1n 20m 0 1m
meas tran p_vpwr find i(vvpwr) at=20m
meas tran p_vpb find i(vvpb) at=20m
meas tran p_vnb find i(vvnb) at=20m
meas tran p_vgnd find i(vvgnd) at=20m
meas tran p_q find v(q) at=20m
* vectors by index: echo drops the spaces around = after a name with "gnd"
let c_0 = -p_vpwr
let c_1 = -p_vpb
let c_2 = -p_vnb
let c_3 = -p_vgnd
echo "current_0 = $&c_0" >> @RESULTS@
echo "current_1 = $&c_1" >> @RESULTS@
echo "current_2 = $&c_2" >> @RESULTS@
echo "current_3 = $&c_3" >> @RESULTS@
echo "level_0 = $&p_q" >> @RESULTS@
echo "pils_done = 1" >> @RESULTS@
quit
.endc
.end
