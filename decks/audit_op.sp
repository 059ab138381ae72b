* ==================================================================================================
* audit_op.sp: one DC state with a rail lowered
* ==================================================================================================
* state @STATE@ (@WHEN@), @MOVED_TEXT@
@ALTERS@
op
echo "state = @STATE@" >> @RESULTS@
echo "moved = @MOVED@" >> @RESULTS@
@PRINTS@
destroy all
@RESTORE@
