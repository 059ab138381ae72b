* ==================================================================================================
* leakage_op.sp: one leakage state by plain .op
* ==================================================================================================
* state @STATE@: @WHAT@, plain .op at the deck's gmin, 1e-16 and 1e-17 S
set state_gmin = "$gmin"
@ALTERS@
op
echo "state = @STATE@" >> @RESULTS@
echo "solve = $state_gmin" >> @RESULTS@
@PRINTS@
destroy all
option gmin=1e-16
op
echo "solve = 1e-16" >> @RESULTS@
@PRINTS@
destroy all
option gmin=1e-17
op
echo "solve = 1e-17" >> @RESULTS@
@PRINTS@
destroy all
option gmin=$state_gmin
