* PILS test case: charge of inputiso1p_1's A per edge, a second route to its pin capacitance
* ==================================================================================================
* pincap_second.sp: one input's charge over each edge
* ==================================================================================================
* Filled by tests/sim/arc.test (arc-7.1): kit SPICE, tt, 25 C, VPWR 1.8 V, SLEEP at 0 V, X loaded with
* 0.5 fF. A rises over @RAMP@ s at 10 ps and falls 5 ns later; each edge's charge is integrated over
* the 5 ns after it starts.
.lib "@MODELS@" tt
.include "@NETLIST@"
.temp 25
.option noinit method=gear reltol=1e-4 chgtol=1e-17 klu gmin=1e-15
vvpwr vpwr 0 1.8
vvpb vpb 0 1.8
vvgnd vgnd 0 0
vvnb vnb 0 0
vsleep sleep 0 0
va a 0 pwl(0 0 1e-11 0 @T1E@ 1.8 5.01e-9 1.8 @T2E@ 0)
cx x 0 0.5f
xdut a sleep vgnd vnb vpb vpwr x sky130_fd_sc_hd__lpflow_inputiso1p_1
.control
tran 1p 10.02e-9
meas tran q_rise integ i(va) from=1e-11 to=5.01e-9
meas tran q_fall integ i(va) from=5.01e-9 to=10.01e-9
echo "q_rise = $&q_rise" > @RESULTS@
echo "q_fall = $&q_fall" >> @RESULTS@
quit
.endc
.end
