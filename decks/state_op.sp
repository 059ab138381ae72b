* ==================================================================================================
* state_op.sp: one DC state of the inputs
* ==================================================================================================
* DC state @STATE@: @WHEN@ (inputs at their rails), gmin 1e-15 S
@ALTERS@
op
echo "state = @STATE@" >> @RESULTS@
@PRINTS@
destroy all
