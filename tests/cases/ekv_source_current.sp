* ekv_source_current.sp: source and drain current of one off nfet_01v8 at ss, -40 C
* The second route to the off curve's first point of decks/device_iv.sp: its own session at .temp
* -40 (no option temp) and an .op. Gate on the source node, body on a source of its own.
.lib "@MODELS@" ss
.option noinit klu
.option gmin=1e-18
.temp -40
xn d s s b sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
vd d 0 0.1
vs s 0 0
vb b 0 0
.control
op
let source = i(vs)
let drain = -i(vd)
echo "bench = source_current" > results.txt
echo "source = $&source" >> results.txt
echo "drain = $&drain" >> results.txt
echo "pils_done = 1" >> results.txt
quit
.endc
.end
