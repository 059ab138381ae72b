* PILS test case: internal energy of clkinvkapwr_2's A to Y on KAPWR, a second route to rise_power and fall_power
* ==================================================================================================
* kapwr_energy_second.sp: both edges of the KAPWR inverter at one grid point
* ==================================================================================================
* Filled by tests/sim/arc.test (arc-8.1): kit SPICE, tt, 25 C, KAPWR and VPB 1.8 V, VPWR at 0 V since
* it reaches no device. A falls over @RAMP@ s (Y rises), then rises 5 ns later (Y falls); Y carries
* 0.5 fF through a 0 V source, so the load's charge is read as a current, not taken as C x dV. The
* DC current after each edge (under 0.1 pA at 25 C) times the 5 ns window is below 1e-21 C and left out.
.lib "@MODELS@" tt
.include "@NETLIST@"
.temp 25
.option noinit method=gear reltol=1e-4 chgtol=1e-17 klu gmin=1e-15
vkapwr kapwr 0 1.8
vvpwr vpwr 0 0
vvpb vpb 0 1.8
vvgnd vgnd 0 0
vvnb vnb 0 0
va a 0 pwl(0 1.8 1e-11 1.8 @T1E@ 0 5.01e-9 0 @T2E@ 1.8)
vload y yload 0
cload yload 0 0.5f
xdut a kapwr vgnd vnb vpb vpwr y sky130_fd_sc_hd__lpflow_clkinvkapwr_2
.control
tran 0.5p 10.01e-9
meas tran qk_rise integ i(vkapwr) from=1e-11 to=5.01e-9
meas tran qb_rise integ i(vvpb) from=1e-11 to=5.01e-9
meas tran qw_rise integ i(vvpwr) from=1e-11 to=5.01e-9
meas tran ql_rise integ i(vload) from=1e-11 to=5.01e-9
meas tran qk_fall integ i(vkapwr) from=5.01e-9 to=10.01e-9
meas tran qb_fall integ i(vvpb) from=5.01e-9 to=10.01e-9
meas tran qw_fall integ i(vvpwr) from=5.01e-9 to=10.01e-9
meas tran ql_fall integ i(vload) from=5.01e-9 to=10.01e-9
echo "qk_rise = $&qk_rise" > @RESULTS@
echo "qb_rise = $&qb_rise" >> @RESULTS@
echo "qw_rise = $&qw_rise" >> @RESULTS@
echo "ql_rise = $&ql_rise" >> @RESULTS@
echo "qk_fall = $&qk_fall" >> @RESULTS@
echo "qb_fall = $&qb_fall" >> @RESULTS@
echo "qw_fall = $&qw_fall" >> @RESULTS@
echo "ql_fall = $&ql_fall" >> @RESULTS@
quit
.endc
.end
