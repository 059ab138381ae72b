* ==================================================================================================
* leakage_nodeset.sp: one state by .nodeset
* ==================================================================================================
* state @STATE@: @WHAT@
* Reached by @ROUTE@.
* The end value of each node of @INSTANCE@ becomes its .nodeset. Reset reloads the circuit with it,
* which also undoes every alter, the temperature and noopiter; the first two are set again before the
* .op, noopiter after the state. The .op is solved at the deck's gmin, 1e-16 and 1e-17 S; a held
* latch starts each solve from the last one's nodes, since from its first .nodeset a low gmin can
* land Newton on the latch's metastable point. A transient from the other input levels runs at
* abstol 1e-15 A: it gives node voltages only, and at 1e-17 A isobufsrc_8 (c, ss, -40 C) failed its
* first time step with A rising and SLEEP falling.
@SET_ALTERS@
@SET_ANALYSIS@
@SET_VALUES@
destroy all
reset
option temp=@TEMPERATURE@
option abstol=@ABSTOL@
set state_gmin = "$gmin"
@ALTERS@
op
echo "state = @STATE@" >> @RESULTS@
@NODESET_PRINTS@
echo "solve = $state_gmin" >> @RESULTS@
@PRINTS@
@FROM_LAST@
option gmin=1e-16
op
echo "solve = 1e-16" >> @RESULTS@
@PRINTS@
@FROM_LAST@
option gmin=1e-17
op
echo "solve = 1e-17" >> @RESULTS@
@PRINTS@
destroy all
option gmin=$state_gmin
@HELD_TESTS@
option noopiter
