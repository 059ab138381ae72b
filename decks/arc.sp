* pils bench arc: @CELL@ at @CORNER@ (@FLAVOUR@ netlist)
* ==================================================================================================
* arc.sp: DC states, then every arc over the grid
* ==================================================================================================
* Filled by pils (lib/pils/deck.tcl) with decks/state_op.sp and decks/arc_loop.sp.
* Results go to @RESULTS@ as "name = value" lines; the last is "pils_done = 1".
.lib "@MODELS@" @PROCESS@
.include "@NETLIST@"
.temp @TEMPERATURE@
.option noinit method=gear reltol=1e-3 trtol=0.15 chgtol=1e-16 klu
* The default gmin of 1e-12 S would carry 1.8 pA per node at 1.8 V, more than the leakage itself.
.option gmin=1e-15

* rails (V), each its own source
@RAILS@

xdut @NODES@ @CELL@

* inputs: ramps of the kit's driver_waveform "ramp", set by alter
@INPUTS@

* output loads (F), set per point by alter
@LOADS@

@NODESETS@

.control
set wr_singlescale
save @SAVES@
echo "bench = arc" > @RESULTS@
@STATES@
@LOOPS@
echo "pils_done = 1" >> @RESULTS@
quit
.endc
.end
