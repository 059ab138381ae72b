* ==================================================================================================
* path_case.sp: one path, each input event in a slot of its own
* ==================================================================================================
* path @NAME@: @FROM@ to @TO@ through @THROUGH@
* @FROM@ swings @IN_LOW@ to @IN_HIGH@ V (@IN_RAIL@), @TO@ @OUT_LOW@ to @OUT_HIGH@ V (@OUT_RAIL@).
* Delay: @FROM@ at @TH_IN_RISE@ V rising or @TH_IN_FALL@ V falling (input_threshold_pct_rise @PCT_IN_RISE@%,
*   input_threshold_pct_fall @PCT_IN_FALL@% of @IN_RAIL@) to @TO@ at @TH_OUT_RISE@ V or @TH_OUT_FALL@ V
*   (output_threshold_pct_rise @PCT_OUT_RISE@%, output_threshold_pct_fall @PCT_OUT_FALL@% of @OUT_RAIL@).
* Switched: @TO@ within settle_share @PCT_SETTLE@% of one rail at the slot's start and of the other
*   (@OUT_10@ V or @OUT_90@ V) at its end. A slot is the ramp plus 1.5 x delay_limit for each
*   instance of the block: @SLOT@ s.
@ALTERS@
tran @TSTEP@ @TSTOP@
echo "path = @NAME@" >> @RESULTS@
@MEASURES@
destroy all
