* PILS test case (kapwr_off_second.sp): clkinvkapwr_2 with VPWR at 0 V, KAPWR's current at A = 0 and 1
* ==================================================================================================
* kapwr_off_second.sp: KAPWR leakage with VPWR off, a second route
* ==================================================================================================
* The second simulation of tests/sim/leakage.test (leakage-sim-6.2): kit SPICE, tt, 125 C, KAPWR and
* VPB at 1.8 V, VPWR at 0 V. One .op per level of A at gmin 1e-17 S; the current that KAPWR delivers
* and the level of Y are printed. At 125 C the gmin current is under 0.1% of KAPWR's.
.lib "@MODELS@" tt
.include "netlist.spice"
.temp 125
.option noinit klu gmin=1e-17 abstol=1e-17

vkapwr kapwr 0 1.8
vvpwr vpwr 0 0
vvpb vpb 0 1.8
vvgnd vgnd 0 0
vvnb vnb 0 0
va a 0 0
xdut a kapwr vgnd vnb vpb vpwr y sky130_fd_sc_hd__lpflow_clkinvkapwr_2

.control
option noopiter
echo "bench = kapwr_off_second" > @RESULTS@
op
let k0 = -i(vkapwr)
let y0 = v(y)
echo "kapwr_0 = $&k0" >> @RESULTS@
echo "y_0 = $&y0" >> @RESULTS@
destroy all
alter va = 1.8
op
let k1 = -i(vkapwr)
let y1 = v(y)
echo "kapwr_1 = $&k1" >> @RESULTS@
echo "y_1 = $&y1" >> @RESULTS@
echo "pils_done = 1" >> @RESULTS@
quit
.endc
.end
