* PILS test case: when lsbuf_lh_hl_isowell_tap_2's X falls to settle_share of VPWR, at VPWRIN @VDDL@ V
* ==================================================================================================
* window_crossing.sp: a second route to the time an output settles
* ==================================================================================================
* Filled by tests/sim/arc.test (arc-6.1): A rises at 10 ps and falls 10 ns later over @RAMP@ s ramps;
* X is loaded with @LOAD@ F. Prints the time from the end of A's falling ramp to X at @LEVEL@ V.
.lib "@MODELS@" tt
.include "@NETLIST@"
.temp 25
.option noinit method=gear reltol=1e-3 trtol=0.15 chgtol=1e-16 klu gmin=1e-15
vvpwr vpwr 0 1.8
vvpb vpb 0 1.8
vvgnd vgnd 0 0
vvpwrin vpwrin 0 @VDDL@
va a 0 pwl(0 0 1e-11 0 @T1E@ @VDDL@ @T2@ @VDDL@ @T2E@ 0)
cload x 0 @LOAD@
xdut a vgnd vpb vpwrin vpwr x sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2
.control
tran 2p @TEND@
meas tran tc when v(x)=@LEVEL@ fall=1 td=@T2@
let settle = tc - @T2E@
echo "settle = $&settle" > @RESULTS@
quit
.endc
.end
