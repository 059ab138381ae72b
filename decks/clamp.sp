* pils bench clamp: @CELL@ at @CORNER@ (plain netlist)
* ==================================================================================================
* clamp.sp: isolation outputs with the source domain off
* ==================================================================================================
* Filled by pils audit (lib/pils/audit.tcl) from decks/clamp.sp and decks/audit_clamp_case.sp.
* @ENABLE@ is driven to its isolating level @ACTIVE@ and @OUTPUTS@ must then sit at the clamp of
* the function. The data input @DATA@ sits behind a switch: its driver's domain goes off, so the
* driver takes it to mid-rail (@MID@ V, half of @DATA_RAIL@) and then either stays there or lets go,
* leaving @DATA@ floating on its own gate capacitance (switch off: @ROFF@ ohm). Each case watches the
* outputs for clamp_window (@WATCH@ s, spec/limits.tcl) and gives the time they hold within
* settle_share (@PCT_SETTLE@%) of their clamp level.
.lib "@MODELS@" @PROCESS@
.include "@NETLIST@"
.temp @TEMPERATURE@
.option noinit method=gear reltol=1e-3 trtol=0.15 chgtol=1e-16 klu
.option gmin=1e-15
.model pils_release sw vt=0.5 vh=0.2 ron=1 roff=@ROFF@

* rails (V)
@RAILS@

xdut @NODES@ @CELL@

* inputs, set by alter; the data input through its switch
@INPUTS@

.control
set wr_singlescale
save @SAVES@
echo "bench = clamp" > @RESULTS@
@CASES@
echo "pils_done = 1" >> @RESULTS@
quit
.endc
.end
