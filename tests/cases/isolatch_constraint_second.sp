* PILS test case: a second simulation of lpflow_inputisolatch_1's setup and hold (tests/sim/constraint.test)
* Written apart from decks/constraint.sp, with the same simulator options. tt, 25 C, VPWR 1.8 V, the
* netlist in netlist.spice, 0.5 fF on Q, D and SLEEP_B ramps of 10 ps slew (16.67 ps rail to rail).
* SLEEP_B falls with its 50% point at 4 ns. Case k moves D from @FROM@ to the other rail with its 50%
* point at the k-th time of tds (s); each case prints Q at 12 ns, Q's highest and lowest level, and the
* delay from D at 0.9 V to Q at 0.9 V where Q ends on D's new level. The test fills the placeholders.
.lib "@MODELS@" tt
.include "netlist.spice"
.temp 25
.option noinit method=gear reltol=1e-3 trtol=0.15 chgtol=1e-16 klu gmin=1e-15
vvpwr vpwr 0 1.8
vvpb vpb 0 1.8
vvgnd vgnd 0 0
vvnb vnb 0 0
xdut d sleep_b vgnd vnb vpb vpwr q sky130_fd_sc_hd__lpflow_inputisolatch_1
vd d 0 pwl(0 @FROM@ 1 @FROM@)
vsleep_b sleep_b 0 pwl(0 1.8 3.99166667e-9 1.8 4.00833333e-9 0)
cq q 0 0.5f
.control
save v(d) v(q)
compose tds values @TIMES@
let n = length(tds)
let k = 0
while k < n
  let t0 = tds[k] - 8.33333e-12
  let t1 = tds[k] + 8.33333e-12
  alter @vd[pwl] = [ 0 @FROM@ $&t0 @FROM@ $&t1 @TO@ ]
  tran 1.5e-11 12.012e-9
  meas tran q_end find v(q) at=12e-9
  meas tran q_hi max v(q) from=1e-10 to=12e-9
  meas tran q_lo min v(q) from=1e-10 to=12e-9
  echo "case = $&k q_end = $&q_end q_hi = $&q_hi q_lo = $&q_lo"
  if @NEW_TEST@
    meas tran d_to_q trig v(d) val=0.9 @EDGE@=1 targ v(q) val=0.9 @EDGE@=1
    echo "case = $&k delay = $&d_to_q"
  end
  destroy all
  let k = k + 1
end
quit
.endc
.end
