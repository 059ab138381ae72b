* ==================================================================================================
* arc_loop.sp: one arc and side state over the grid
* ==================================================================================================
* arc @ARC@: @RELATED@ to @PIN@, @SENSE@; side state @STATE@ (@WHEN@)
* @RELATED@ swings @IN_LOW@ to @IN_HIGH@ V (@IN_RAIL@); @PIN@ swings @OUT_LOW@ to @OUT_HIGH@ V (@OUT_RAIL@).
* Delay: @RELATED@ at @TH_IN_FIRST@ V or @TH_IN_SECOND@ V (input_threshold_pct_@IN_FIRST@ @PCT_IN_FIRST@%,
*   input_threshold_pct_@IN_SECOND@ @PCT_IN_SECOND@% of @IN_RAIL@) to @PIN@ at @TH_OUT_RISE@ V or @TH_OUT_FALL@ V
*   (output_threshold_pct_rise @PCT_OUT_RISE@%, output_threshold_pct_fall @PCT_OUT_FALL@% of @OUT_RAIL@).
* Slew: @PIN@ between @SL_RISE_LO@ V and @SL_RISE_HI@ V rising, @SL_FALL_HI@ V and @SL_FALL_LO@ V falling (slew
*   thresholds of @OUT_RAIL@), printed as measured; pils divides by slew_derate_from_library.
* Switched: @PIN@ within settle_share @PCT_SETTLE@% of one rail at the edge and of the other at @OUT_10@ V or
*   @OUT_90@ V by the window's end (ramp + 1.5 x delay_limit, @WINDOW@ s).
* The largest step is 1/800 of the two windows, so that the shortest ramp is still resolved; the
* run goes 1/1000 of that span past t3 so that the final level lies inside the analysis.
@SIDE@
foreach sl @SLEWS@
  foreach cl @CAPS@
    alter cload_@PINNODE@ = $cl
    let ramp = $sl * @RAMP_PER_SLEW@
    let t1 = @T_START@
    let t1e = t1 + ramp
    let t2 = t1e + @WINDOW@
    let t2e = t2 + ramp
    let t3 = t2e + @WINDOW@
    let tend = t3 + (t3 - t1) / 1000
    let tstep = (t3 - t1) / 800
    set t1 = "$&t1"
    set t2 = "$&t2"
    set t3 = "$&t3"
    alter @@RELSRC@[pwl] = [ 0 @V_FIRST0@ $&t1 @V_FIRST0@ $&t1e @V_FIRST1@ $&t2 @V_FIRST1@ $&t2e @V_FIRST0@ ]
    tran $&tstep $&tend
    echo "related_pin = @RELATED@" >> @RESULTS@
    echo "pin = @PIN@" >> @RESULTS@
    echo "state = @STATE@" >> @RESULTS@
    echo "input_net_transition = $sl" >> @RESULTS@
    echo "total_output_net_capacitance = $cl" >> @RESULTS@
    meas tran x_start_r find v(@PINNODE@) at=$t1
    meas tran x_final_r find v(@PINNODE@) at=$t2
    let sw_r = (x_start_r lt @OUT_10@) and (x_final_r gt @OUT_90@)
    let dt_r = t2 - t1
    echo "edge = rise" >> @RESULTS@
    echo "window = $&dt_r" >> @RESULTS@
    echo "start = $&x_start_r" >> @RESULTS@
    echo "switched = $&sw_r" >> @RESULTS@
    echo "final = $&x_final_r" >> @RESULTS@
    if sw_r
      meas tran d_r trig v(@RELNODE@) val=@TH_IN_FIRST@ td=$t1 @IN_FIRST@=1 targ v(@PINNODE@) val=@TH_OUT_RISE@ td=$t1 rise=1
      meas tran s_r trig v(@PINNODE@) val=@SL_RISE_LO@ td=$t1 rise=1 targ v(@PINNODE@) val=@SL_RISE_HI@ td=$t1 rise=1
      echo "cell_rise = $&d_r" >> @RESULTS@
      echo "rise_slew = $&s_r" >> @RESULTS@
    end
@CHARGES_R@
    meas tran x_final_f find v(@PINNODE@) at=$t3
    let sw_f = (x_final_r gt @OUT_90@) and (x_final_f lt @OUT_10@)
    let dt_f = t3 - t2
    echo "edge = fall" >> @RESULTS@
    echo "window = $&dt_f" >> @RESULTS@
    echo "start = $&x_final_r" >> @RESULTS@
    echo "switched = $&sw_f" >> @RESULTS@
    echo "final = $&x_final_f" >> @RESULTS@
    if sw_f
      meas tran d_f trig v(@RELNODE@) val=@TH_IN_SECOND@ td=$t2 @IN_SECOND@=1 targ v(@PINNODE@) val=@TH_OUT_FALL@ td=$t2 fall=1
      meas tran s_f trig v(@PINNODE@) val=@SL_FALL_HI@ td=$t2 fall=1 targ v(@PINNODE@) val=@SL_FALL_LO@ td=$t2 fall=1
      echo "cell_fall = $&d_f" >> @RESULTS@
      echo "fall_slew = $&s_f" >> @RESULTS@
    end
@CHARGES_F@
    destroy all
  end
end
