* pils bench @BENCH@: @CELL@ at @CORNER@ (@FLAVOUR@ netlist), @TEMPERATURES@ C
* ==================================================================================================
* leakage.sp: leakage per pg_pin and state, source domain off included
* ==================================================================================================
* Filled by pils (lib/pils/leakage.tcl) from decks/leakage.sp, decks/state_op.sp, decks/leakage_op.sp,
* decks/leakage_nodeset.sp, decks/leakage_held.sp, decks/leakage_held_sweep.sp and
* decks/leakage_sweep.sp. The models load once; each temperature is set by option temp, each state by
* alter of rails and inputs, then one .op.
* Results go to @RESULTS@ as "name = value" lines; the last is "pils_done = 1".
.lib "@MODELS@" @PROCESS@
.include "@NETLIST@"
.temp @TEMPERATURE@
.option noinit klu
* gmin of 1e-15 S: the default 1e-12 S would carry 1.8 pA per node at 1.8 V, more than the leakage.
.option gmin=@GMIN@
* abstol of 1e-17 A: at the default 1 pA Newton may stop at the size of the currents measured, and at
* -40 C these are fA.
.option abstol=@ABSTOL@
* reltol as ngspice's default, stated: pils checks each state's sources against it.
.option reltol=@RELTOL@

* ---- rails (V), each a source of its own ---------------------------------------------------------
@RAILS@

* ---- the cell and its inputs, set by alter per state ---------------------------------------------
@CELLS@

* ---- .nodeset of the states reached through one, filled per state by alterparam and reset --------
@NODESETS@

.control
* The direct Newton solve of a plain .op can stop once its steps are small while pA are left over at a
* node held by an on device (inputiso1p_1, tt, 25 C: 8 pA on VGND), so plain .ops start from gmin
* stepping. A .nodeset needs the direct solve, and reset drops this option for it.
option noopiter
echo "bench = @BENCH@" > @RESULTS@
@BLOCKS@
echo "pils_done = 1" >> @RESULTS@
quit
.endc
.end
