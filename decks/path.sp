* pils bench path: @DESIGN@ at @CORNER@ (@FLAVOUR@ netlists)
* ==================================================================================================
* path.sp: the two-domain block at transistor level, every timed path
* ==================================================================================================
* Filled by pils (lib/pils/sta.tcl) with decks/path_case.sp, one transient a path.
* Results go to @RESULTS@ as "name = value" lines; the last is "pils_done = 1".
.lib "@MODELS@" @PROCESS@
.include "@NETLIST@"
.temp @TEMPERATURE@
.option noinit method=gear reltol=1e-3 trtol=0.15 chgtol=1e-16 klu
* The default gmin of 1e-12 S would carry 1.8 pA per node at 1.8 V, more than the leakage itself.
.option gmin=1e-15

* rails (V), each its own source
@RAILS@

* instances of @DESIGN@, each cell's @FLAVOUR@ netlist
@INSTANCES@

* inputs: ramps of the kit's driver_waveform "ramp", set per path by alter
@INPUTS@

* lumped loads (F), the constraints' set_load
@LOADS@

.control
set wr_singlescale
save @SAVES@
echo "bench = path" > @RESULTS@
@CASES@
echo "pils_done = 1" >> @RESULTS@
quit
.endc
.end
