* ==================================================================================================
* constraint_loop.sp: one constraint over the slew grid, by bisection
* ==================================================================================================
* @TIMING_TYPE@ @TABLE@: @DATA@ @DATA_EDGE@ against @ENABLE@ falling, @PIN@ loaded as the deck states.
* Offset: @OFFSET_TEXT@, threshold to threshold. @DATA@ at @TH_DATA@ V (@PCT_DATA@% of @DATA_RAIL@),
*   @ENABLE@ at @TH_ENABLE@ V (@PCT_ENABLE@% of @ENABLE_RAIL@), @PIN@ at @TH_PIN@ V (@PCT_PIN@% of @PIN_RAIL@).
* Pass: @RULE_TEXT@
* Run 0 is the bracket's passing end (+reach), run 1 its failing end (-reach); each later run halves
* the bracket, @STEPS@ steps in all. The value is the passing end of the last bracket. The enable's
* edge sits at tc; the bracket's half width is both half ramps plus @REACH@ s, and @PIN@ is read
* @WATCH@ s after the last ramp ends.
foreach sr @SLEWS_RELATED@
  foreach sc @SLEWS_CONSTRAINED@
    let ramp_e = $sr * @RAMP_PER_SLEW@
    let ramp_d = $sc * @RAMP_PER_SLEW@
    let reach = (ramp_e + ramp_d) / 2 + @REACH@
    let tc = @T_START@ + 2 * reach + ramp_e + ramp_d
    let ce = tc - @SHARE_ENABLE@ * ramp_e
    let cee = ce + ramp_e
    let tend = tc + reach + ramp_d + @WATCH@
    let tstep = (tend - @T_START@) / 800
    let tstop = tend + (tend - @T_START@) / 1000
    let c_f = -reach
    set tc_s = "$&tc"
    set rd_s = "$&ramp_d"
    set tend_s = "$&tend"
    set tstep_s = "$&tstep"
    set tstop_s = "$&tstop"
    set c_pass = "$&reach"
    set c_fail = "$&c_f"
    set c_ref = 0
    alter @@ENABLE_SRC@[pwl] = [ 0 @ENABLE_HIGH@ $&ce @ENABLE_HIGH@ $&cee @ENABLE_LOW@ ]
    echo "kind = @KIND@" >> @RESULTS@
    echo "pin = @DATA@" >> @RESULTS@
    echo "related_pin = @ENABLE@" >> @RESULTS@
    echo "edge = @DATA_EDGE@" >> @RESULTS@
    echo "related_pin_transition = $sr" >> @RESULTS@
    echo "constrained_pin_transition = $sc" >> @RESULTS@
    echo "reach = $&reach" >> @RESULTS@
    foreach c_k @RUNS@
      if $c_k eq 0
        let c_x = $c_pass
      else
        if $c_k eq 1
          let c_x = $c_fail
        else
          let c_x = ($c_pass + $c_fail) / 2
        end
      end
      set c_xs = "$&c_x"
      let td = $tc_s @SIGN@ c_x
      let ds = td - @SHARE_DATA@ * $rd_s
      let dse = ds + $rd_s
      set ds_s = "$&ds"
      alter @@DATA_SRC@[pwl] = [ 0 @DATA_FROM@ $&ds @DATA_FROM@ $&dse @DATA_TO@ ]
      tran $tstep_s $tstop_s
      meas tran c_end find v(@PIN_NODE@) at=$tend_s
      meas tran c_ext @EXTREME@ v(@PIN_NODE@) from=@T_START@ to=$tend_s
      echo "run = $c_k" >> @RESULTS@
      echo "offset = $c_xs" >> @RESULTS@
      echo "q_end = $&c_end" >> @RESULTS@
      echo "q_extreme = $&c_ext" >> @RESULTS@
@RULE@
      echo "pass = $&c_ok" >> @RESULTS@
      if $c_k gt 1
        if c_ok
          set c_pass = "$c_xs"
        else
          set c_fail = "$c_xs"
        end
      end
      destroy all
    end
    echo "value = $c_pass" >> @RESULTS@
    echo "fail_offset = $c_fail" >> @RESULTS@
  end
end
