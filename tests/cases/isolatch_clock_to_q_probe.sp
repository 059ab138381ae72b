* PILS test case: the second review's case 1 (setup of lpflow_inputisolatch_1), the shortest run
* that shows it. tt, 25 C, VPWR 1.8 V, kit SPICE (netlist.spice: its .subckt), 5 fF on Q, 50 ps
* ramps. SLEEP_B falls (closes the latch) at 3 ns; D rises 1.0 ns and 0.5 ns before it, in two runs.
* "Clock to Q" is Q at 50% of VPWR less SLEEP_B at 50% of VPWR: negative while the latch is still
* transparent, so a push-out criterion on it measures D's offset, not capture.
* Run beside netlist.spice, with the kit's model library filled in from $PDK_ROOT as pils fills its decks:
*   sed "s|@MODELS@|$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice|" isolatch_clock_to_q_probe.sp > probe.sp
*   ngspice -b probe.sp
.lib "@MODELS@" tt
.include "netlist.spice"
.temp 25
.option noinit method=gear reltol=1e-3 gmin=1e-15
vvpwr vpwr 0 1.8
vvpb vpb 0 1.8
vvgnd vgnd 0 0
vvnb vnb 0 0
xdut d sleep_b vgnd vnb vpb vpwr q sky130_fd_sc_hd__lpflow_inputisolatch_1
vd d 0 pwl(0 0 1 0)
vsleep_b sleep_b 0 pwl(0 1.8 2.958e-9 1.8 3.042e-9 0)
cq q 0 5f
.control
foreach lead 1.0e-9 0.5e-9
  let t0 = 3e-9 - $lead - 0.042e-9
  let t1 = t0 + 0.083e-9
  alter @vd[pwl] = [ 0 0 $&t0 0 $&t1 1.8 ]
  tran 2p 6n
  meas tran d_to_q trig v(d) val=0.9 rise=1 targ v(q) val=0.9 rise=1
  meas tran clock_to_q trig v(sleep_b) val=0.9 fall=1 targ v(q) val=0.9 rise=1
  echo "lead = $lead d_to_q = $&d_to_q clock_to_q = $&clock_to_q"
  destroy all
end
quit
.endc
.end
