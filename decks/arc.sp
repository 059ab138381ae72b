* pils bench arc: @CELL@ at @CORNER@ (@FLAVOUR@ netlist)
* Filled by pils (lib/pils/deck.tcl) from decks/arc.sp, decks/state_op.sp and decks/arc_loop.sp.
* One session: the models load once; the DC states come first (truth table and leakage per `when`),
* then each arc loops over input_net_transition and total_output_net_capacitance with alter.
* Each rail is a voltage source of its own, so its current is read on its own. Every input is a PWL
* source: a straight ramp (the kit's driver_waveform "ramp") whose slew_lower..slew_upper share of
* its pin's own swing lasts input_net_transition x slew_derate_from_library.
* Results go to @RESULTS@ as "name = value" lines; the last is "pils_done = 1".
.lib "@MODELS@" @PROCESS@
.include "@NETLIST@"
.temp @TEMPERATURE@
.option noinit method=gear reltol=1e-3 trtol=0.15 chgtol=1e-16 klu
* gmin of 1e-15 S: the default 1e-12 S would carry 1.8 pA per node at 1.8 V, more than the leakage.
.option gmin=1e-15
* rails (V)
@RAILS@
* the cell
xdut @NODES@ @CELL@
* inputs
@INPUTS@
* output loads (F), changed per point by alter
@LOADS@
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
