* ekv_sweep_converged.sp: tap_2 A to X fall at VDDL 1.0 V, 5 fF, tt, 25 C, converged
* The second route to one point of decks/vddl_sweep.sp: reltol 1e-4 and a 0.25 ps largest step. The
* sweep's fall follows 15 ns of held high input, so here the fall starts from the .op at A = 1.0 V.
* Ramp 0.1 ns x 1/0.6 end to end; delay from A at 0.5 V to X at 0.9 V, both falling.
.lib "@MODELS@" tt
.include "netlist.spice"
.temp 25
.option noinit method=gear reltol=1e-4 trtol=0.15 chgtol=1e-16 klu
.option gmin=1e-15
vvgnd vgnd 0 0
vvpb vpb 0 1.8
vvpwrin vpwrin 0 1.0
vvpwr vpwr 0 1.8
xdut a vgnd vpb vpwrin vpwr x sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2
va a 0 pwl(0 1.0 1e-10 1.0 2.6666667e-10 0)
cload_x x 0 5f
.control
save v(a) v(x)
tran 0.25p 3n
meas tran x_start find v(x) at=1e-10
meas tran d_f trig v(a) val=0.5 fall=1 targ v(x) val=0.9 fall=1
echo "bench = sweep_converged" > results.txt
echo "start = $&x_start" >> results.txt
echo "cell_fall = $&d_f" >> results.txt
echo "pils_done = 1" >> results.txt
quit
.endc
.end
