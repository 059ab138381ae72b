* pils bench constraint: @CELL@ at @CORNER@ (@FLAVOUR@ netlist)
* ==================================================================================================
* constraint.sp: setup and hold of a latch's data input to its closing enable edge
* ==================================================================================================
* Filled by pils (lib/pils/deck.tcl) with decks/constraint_loop.sp, one per kind and data edge.
* Results go to @RESULTS@ as "name = value" lines; the last is "pils_done = 1".
.lib "@MODELS@" @PROCESS@
.include "@NETLIST@"
.temp @TEMPERATURE@
.option noinit method=gear reltol=1e-3 trtol=0.15 chgtol=1e-16 klu
.option gmin=1e-15

* rails (V), each its own source
@RAILS@

xdut @NODES@ @CELL@

* inputs: ramps of the kit's driver_waveform "ramp", set by alter
@INPUTS@

* the output's load: the lightest of the delay grid (F)
@LOADS@

.control
set wr_singlescale
save @SAVES@
echo "bench = constraint" > @RESULTS@
@LOOPS@
echo "pils_done = 1" >> @RESULTS@
quit
.endc
.end
