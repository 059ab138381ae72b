* state @STATE@: @WHAT@, plain .op
@ALTERS@
op
echo "state = @STATE@" >> @RESULTS@
@PRINTS@
destroy all
