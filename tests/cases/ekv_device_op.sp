* ekv_device_op.sp: channel currents by .op at a fresh 125 C, for tests/sim/ekv.test
* The second route to three points of decks/device_iv.sp: its own session with .temp (no option temp),
* an .op per point, and the pfet at positive voltages (source and body at 1.0 V, gate and drain at 0).
* Each channel current is read at the source, with the body on a source of its own.
.lib "@MODELS@" tt
.option noinit klu
.option gmin=1e-18
.temp 125
xnon d1 d1 s1 b1 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
vnon d1 0 1.0
vs1 s1 0 0
vb1 b1 0 0
xnoff d2 s2 s2 b2 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
vnoff d2 0 1.0
vs2 s2 0 0
vb2 b2 0 0
xpon 0 0 s3 b3 sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
vpon s3 0 1.0
vb3 b3 0 1.0
.control
op
let a = i(vs1)
let b = i(vs2)
let c = -i(vpon)
echo "bench = device_op" > results.txt
echo "nfet_on = $&a" >> results.txt
echo "nfet_off = $&b" >> results.txt
echo "pfet_on = $&c" >> results.txt
echo "pils_done = 1" >> results.txt
quit
.endc
.end
