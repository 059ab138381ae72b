* pils bench audit_dc: @CELL@ at @CORNER@ (plain netlist)
* ==================================================================================================
* audit_dc.sp: DC states of a cell, each rail lowered in turn
* ==================================================================================================
* Filled by pils audit (lib/pils/audit.tcl) from decks/audit_dc.sp, decks/audit_op.sp and
* decks/audit_hold.sp. One session: every input assignment gets one .op at the corner's rails
* (moved = none) and one more for each power and ground rail lowered by @STEP@ V, the other rails
* as they are. A node that a rail sources follows it down. Inputs sit at 0 V or at the rail each is
* driven from: @DRIVES@.
* Probes (V), printed as probe_K:
@PROBES@
* Latches then get hold runs (audit_hold.sp). Results go to @RESULTS@ as "name = value" lines; the
* last is "pils_done = 1".
.lib "@MODELS@" @PROCESS@
.include "@NETLIST@"
.temp @TEMPERATURE@
.option noinit method=gear reltol=1e-3 trtol=0.15 chgtol=1e-16 klu
* gmin of 1e-15 S: the default 1e-12 S would tie every node to ground harder than its leakage.
.option gmin=1e-15

* rails (V)
@RAILS@

xdut @NODES@ @CELL@

* inputs, set by alter
@INPUTS@

.control
set wr_singlescale
echo "bench = audit_dc" > @RESULTS@
@STATES@
@HOLDS@
echo "pils_done = 1" >> @RESULTS@
quit
.endc
.end
