* ==================================================================================================
* leakage_nodeset.sp: one held state by .nodeset
* ==================================================================================================
* state @STATE@: @WHAT@
* Reached by @ROUTE@.
* The end value of each node of @INSTANCE@ becomes its .nodeset. Reset reloads the circuit with it,
* which also undoes every alter, the temperature and noopiter; the first two are set again before the
* .op, noopiter after it.
@SET_ALTERS@
@SET_ANALYSIS@
@SET_VALUES@
destroy all
reset
option temp=@TEMPERATURE@
@ALTERS@
op
echo "state = @STATE@" >> @RESULTS@
@NODESET_PRINTS@
@PRINTS@
destroy all
option noopiter
