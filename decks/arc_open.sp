* ==================================================================================================
* arc_open.sp: a latch's opening edge over the grid
* ==================================================================================================
* arc @ARC@: @RELATED@ to @PIN@, @TIMING_TYPE@ (@SENSE@); @PIN@ rises with @DATA@ at @DATA_RISE@ and falls with
*   it at @DATA_FALL@. Both swing @OUT_LOW@ to @OUT_HIGH@ V (@OUT_RAIL@), as does @RELATED@ (@IN_RAIL@).
* Each point closes the latch with @PIN@ at the level it leaves, moves @DATA@ while closed and opens it
*   (measured), then does the same towards the other level. @GAP@ s pass after each closing and each
*   data edge, which move at the point's slew.
* Delay: @RELATED@ at @TH_IN_RISE@ V (input_threshold_pct_rise @PCT_IN_RISE@% of @IN_RAIL@) to @PIN@ at
*   @TH_OUT_RISE@ V or @TH_OUT_FALL@ V (output_threshold_pct_rise @PCT_OUT_RISE@%, output_threshold_pct_fall @PCT_OUT_FALL@%).
* Slew and switched as in arc_loop.sp. The charge of @RELATED@ over each closing edge and its gap gives
*   its falling capacitance. The largest step is that of arc_loop.sp: 1/800 of two edge windows.
foreach sl @SLEWS@
  foreach cl @CAPS@
    alter cload_@PINNODE@ = $cl
    let ramp = $sl * @RAMP_PER_SLEW@
    let c1 = @T_START@
    let d1 = c1 + ramp + @GAP@
    let t1 = d1 + ramp + @GAP@
    let t1e = t1 + ramp
    let c2 = t1e + @WINDOW@
    let c1e = c1 + ramp
    let d1e = d1 + ramp
    let c2e = c2 + ramp
    let d2 = c2 + ramp + @GAP@
    let t2 = d2 + ramp + @GAP@
    let t2e = t2 + ramp
    let d2e = d2 + ramp
    let t3 = t2e + @WINDOW@
    let tend = t3 + (t3 - c1) / 1000
    let tstep = (ramp + @WINDOW@) / 400
    set c1 = "$&c1"
    set d1 = "$&d1"
    set t1 = "$&t1"
    set c2 = "$&c2"
    set d2 = "$&d2"
    set t2 = "$&t2"
    set t3 = "$&t3"
    alter @@RELSRC@[pwl] = [ 0 @IN_HIGH@ $&c1 @IN_HIGH@ $&c1e @IN_LOW@ $&t1 @IN_LOW@ $&t1e @IN_HIGH@ $&c2 @IN_HIGH@ $&c2e @IN_LOW@ $&t2 @IN_LOW@ $&t2e @IN_HIGH@ ]
    alter @@DATASRC@[pwl] = [ 0 @DATA_FIRST0@ $&d1 @DATA_FIRST0@ $&d1e @DATA_FIRST1@ $&d2 @DATA_FIRST1@ $&d2e @DATA_FIRST0@ ]
    tran $&tstep $&tend
    echo "related_pin = @RELATED@" >> @RESULTS@
    echo "pin = @PIN@" >> @RESULTS@
    echo "state = @STATE@" >> @RESULTS@
    echo "input_net_transition = $sl" >> @RESULTS@
    echo "total_output_net_capacitance = $cl" >> @RESULTS@
@CLOSE_1@
    meas tran x_start_r find v(@PINNODE@) at=$t1
    meas tran x_final_r find v(@PINNODE@) at=$c2
    let sw_r = (x_start_r lt @OUT_10@) and (x_final_r gt @OUT_90@)
    let dt_r = c2 - t1
    echo "edge = rise" >> @RESULTS@
    echo "window = $&dt_r" >> @RESULTS@
    echo "start = $&x_start_r" >> @RESULTS@
    echo "switched = $&sw_r" >> @RESULTS@
    echo "final = $&x_final_r" >> @RESULTS@
    if sw_r
      meas tran d_r trig v(@RELNODE@) val=@TH_IN_RISE@ td=$t1 rise=1 targ v(@PINNODE@) val=@TH_OUT_RISE@ td=$t1 rise=1
      meas tran s_r trig v(@PINNODE@) val=@SL_RISE_LO@ td=$t1 rise=1 targ v(@PINNODE@) val=@SL_RISE_HI@ td=$t1 rise=1
      echo "cell_rise = $&d_r" >> @RESULTS@
      echo "rise_slew = $&s_r" >> @RESULTS@
    end
@CHARGES_R@
@CLOSE_2@
    meas tran x_start_f find v(@PINNODE@) at=$t2
    meas tran x_final_f find v(@PINNODE@) at=$t3
    let sw_f = (x_start_f gt @OUT_90@) and (x_final_f lt @OUT_10@)
    let dt_f = t3 - t2
    echo "edge = fall" >> @RESULTS@
    echo "window = $&dt_f" >> @RESULTS@
    echo "start = $&x_start_f" >> @RESULTS@
    echo "switched = $&sw_f" >> @RESULTS@
    echo "final = $&x_final_f" >> @RESULTS@
    if sw_f
      meas tran d_f trig v(@RELNODE@) val=@TH_IN_RISE@ td=$t2 rise=1 targ v(@PINNODE@) val=@TH_OUT_FALL@ td=$t2 fall=1
      meas tran s_f trig v(@PINNODE@) val=@SL_FALL_HI@ td=$t2 fall=1 targ v(@PINNODE@) val=@SL_FALL_LO@ td=$t2 fall=1
      echo "cell_fall = $&d_f" >> @RESULTS@
      echo "fall_slew = $&s_f" >> @RESULTS@
    end
@CHARGES_F@
    destroy all
  end
end
