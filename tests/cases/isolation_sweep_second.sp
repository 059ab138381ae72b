* PILS test case (isolation_sweep_second.sp): isobufsrc_8 with SLEEP at 1, A set by its own .op per step
* ==================================================================================================
* isolation_sweep_second.sp: the data sweep's peak by a separate .op at every step
* ==================================================================================================
* The second simulation of tests/sim/leakage.test (leakage-sim-6.1): kit SPICE, tt, 25 C, every rail
* at 1.8 V, SLEEP at 1.8 V. A is not swept by DC continuation: each level is set by alter and solved
* by an .op of its own from gmin stepping, and the current that VPWR delivers is printed per level.
.lib "@MODELS@" tt
.include "netlist.spice"
.temp 25
.option noinit klu gmin=1e-15 abstol=1e-15

vvgnd vgnd 0 0
vvnb vnb 0 0
vvpb vpb 0 1.8
vvpwr vpwr 0 1.8
vsleep sleep 0 1.8
va a 0 0
xdut a sleep vgnd vnb vpb vpwr x sky130_fd_sc_hd__lpflow_isobufsrc_8

.control
option noopiter
echo "bench = isolation_sweep_second" > @RESULTS@
let k = 0
foreach level 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1 1.05 1.1 1.15 1.2 1.25 1.3 1.35 1.4 1.45 1.5 1.55 1.6 1.65 1.7 1.75 1.8
  alter va = $level
  op
  let delivered = -i(vvpwr)
  let out = v(x)
  echo "level_$&k = $level" >> @RESULTS@
  echo "vpwr_$&k = $&delivered" >> @RESULTS@
  echo "x_$&k = $&out" >> @RESULTS@
  destroy all
  let k = k + 1
end
echo "pils_done = 1" >> @RESULTS@
quit
.endc
.end
