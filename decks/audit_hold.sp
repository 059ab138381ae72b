* ==================================================================================================
* audit_hold.sp: one hold run of the latch
* ==================================================================================================
* hold run @RUN@: the latch opens with @DATA@ at @PRESET@ and closes at @T1@ s; @PIN@ goes to @LEVEL@ at @T2@ s,
* then the other inputs take every level, one step each @STEP_TIME@ s. @OUT@ is sampled at the end of
* every step: @SAMPLES@ s.
@WAVES@
tran @TSTEP@ @TEND@
echo "hold = @RUN@" >> @RESULTS@
@MEASURES@
destroy all
