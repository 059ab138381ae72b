* pils test bench audit_clamp_op: inputiso1p_1 at @CORNER@, SLEEP at VPWR, A held at mid-rail
* ==================================================================================================
* audit_clamp_midrail.sp: one .op, the second route to the clamp level of tests/sim/audit.test
* ==================================================================================================
.lib "@MODELS@" @PROCESS@
.include "netlist.spice"
.temp @TEMPERATURE@
.option gmin=1e-15
vvpwr vpwr 0 @VPWR@
vvpb vpb 0 @VPWR@
vvgnd vgnd 0 0
vvnb vnb 0 0
vsleep sleep 0 @VPWR@
va a 0 @MID@
xdut @NODES@ sky130_fd_sc_hd__lpflow_inputiso1p_1
.control
op
echo "bench = audit_clamp_op" > results.txt
let lx = v(x)
echo "level = $&lx" >> results.txt
echo "pils_done = 1" >> results.txt
quit
.endc
.end
