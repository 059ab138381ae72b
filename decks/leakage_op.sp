* ==================================================================================================
* leakage_op.sp: one leakage state by plain .op
* ==================================================================================================
* state @STATE@: @WHAT@, plain .op
@ALTERS@
op
echo "state = @STATE@" >> @RESULTS@
@PRINTS@
destroy all
