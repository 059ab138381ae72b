* ==================================================================================================
* state_held.sp: one DC state that a closed latch holds
* ==================================================================================================
* DC state @STATE@: @WHEN@. A transient opens the latch with @SET_TEXT@, closes it and takes the inputs
* to the state's levels; its end values become the .nodeset of the .op, which reset puts in force
* (reset also drops every alter, so the inputs are set again). The .op is solved at the deck's gmin,
* 1e-16 and 1e-17 S, each from the last one's nodes, at abstol 1e-17 A; the deck's own gmin and
* abstol are restored after them.
if $?abstol
  set state_abstol = "$abstol"
else
  set state_abstol = "1e-12"
end
set state_gmin = "$gmin"
@SET_ALTERS@
tran @SET_STEP@ @SET_STOP@
@SET_NODESET@
destroy all
reset
option abstol=1e-17
@ALTERS@
op
echo "state = @STATE@" >> @RESULTS@
echo "held = 1" >> @RESULTS@
echo "solve = $state_gmin" >> @RESULTS@
@PRINTS@
@FROM_LAST@
destroy all
reset
option abstol=1e-17
option gmin=1e-16
@ALTERS@
op
echo "solve = 1e-16" >> @RESULTS@
@PRINTS@
@FROM_LAST@
destroy all
reset
option abstol=1e-17
option gmin=1e-17
@ALTERS@
op
echo "solve = 1e-17" >> @RESULTS@
@PRINTS@
destroy all
option gmin=$state_gmin
option abstol=$state_abstol
