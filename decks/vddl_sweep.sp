* pils bench vddl_sweep: @CELL@ @RELATED@ to @PIN@, process @PROCESS@ (@FLAVOUR@ netlist), @TEMPERATURES@ C
* ==================================================================================================
* vddl_sweep.sp: level shifter delay over input rail and load
* ==================================================================================================
* Filled by pils (lib/pils/ekv.tcl) from decks/vddl_sweep.sp. One session per cell and process: the
* models load once, the temperature changes with `option temp`, the input rail @IN_RAIL@ (VDDL) and the
* load change with alter, and `destroy all` follows every point.
*
* @RELATED@ swings 0 to VDDL (@IN_RAIL@); @PIN@ swings @OUT_LOW@ to @OUT_HIGH@ V (@OUT_RAIL@, fixed in this session).
* The input is a straight ramp whose slew_lower..slew_upper share of VDDL lasts input_net_transition x
* slew_derate_from_library (@RAMP_PER_SLEW@ x the slew, end to end). A rising input makes @PIN@ rise.
* Delay: @RELATED@ at input_threshold_pct_rise @PCT_IN_RISE@% (or _fall @PCT_IN_FALL@%) of VDDL to @PIN@ at
*   @TH_OUT_RISE@ V (output_threshold_pct_rise @PCT_OUT_RISE@% of @OUT_RAIL@) or @TH_OUT_FALL@ V (output_threshold_pct_fall
*   @PCT_OUT_FALL@% of @OUT_RAIL@).
* Switched: @PIN@ starts below @OUT_10@ V and ends its window above @OUT_90@ V (within settle_share
*   @PCT_SETTLE@% of @OUT_RAIL@'s swing of each rail), and the reverse for the fall. A point past the cliff
*   prints switched = 0 and its final level, and no delay: it is a result, never an error.
* Window after each edge start: the full ramp plus 1.5 x the study corner's delay limit (@WINDOW@ s).
* The largest step is @MAX_STEP@ s, 1/@STEPS_PER_RAMP@ of the input ramp. A step of 1/800 of the two windows
*   (38 ps) read the slow latch fall at VDDL 1.0 V, tt, 25 C 0.22% short of a converged run. The ramp
*   sets the cap because it is shorter than every delay the sweep measures. A delay under the ramp
*   would need a finer cap, so the deck prints delay_under_ramp for it and pils fails the run.
* Times in s, loads in F, voltages in V. Results go to @RESULTS@; the last line is "pils_done = 1".
.lib "@MODELS@" @PROCESS@
.include "@NETLIST@"
.option noinit method=gear reltol=1e-3 trtol=0.15 chgtol=1e-16 klu
.option gmin=1e-15

* ---- rails (V) -----------------------------------------------------------------------------------
@RAILS@

* ---- the cell, its input and its load ------------------------------------------------------------
xdut @NODES@ @CELL@
@RELSRC@ @RELNODE@ 0 pwl(0 0 1 0)
cload_@PINNODE@ @PINNODE@ 0 1f

.control
set wr_singlescale
save v(@RELNODE@) v(@PINNODE@)
echo "bench = vddl_sweep" > @RESULTS@
echo "related_pin = @RELATED@" >> @RESULTS@
echo "pin = @PIN@" >> @RESULTS@
echo "input_net_transition = @SLEW@" >> @RESULTS@
echo "vpwr = @OUT_HIGH@" >> @RESULTS@
foreach t @TEMPERATURES@
  option temp=$t
  foreach vl @VDDLS@
    alter @@INSRC@[dc] = $vl
    let th_in_r = $vl * @SHARE_IN_RISE@
    let th_in_f = $vl * @SHARE_IN_FALL@
    set th_in_r = "$&th_in_r"
    set th_in_f = "$&th_in_f"
    foreach cl @CAPS@
      alter cload_@PINNODE@ = $cl
      let ramp = @SLEW@ * @RAMP_PER_SLEW@
      let t1 = @T_START@
      let t1e = t1 + ramp
      let t2 = t1e + @WINDOW@
      let t2e = t2 + ramp
      let t3 = t2e + @WINDOW@
      let tend = t3 + (t3 - t1) / 1000
      let tstep = @MAX_STEP@
      set ramp = "$&ramp"
      set t1 = "$&t1"
      set t2 = "$&t2"
      set t3 = "$&t3"
      alter @@RELSRC@[pwl] = [ 0 0 $&t1 0 $&t1e $vl $&t2 $vl $&t2e 0 ]
      tran $&tstep $&tend
      echo "temperature = $t" >> @RESULTS@
      echo "vddl = $vl" >> @RESULTS@
      echo "total_output_net_capacitance = $cl" >> @RESULTS@

* ---- rise of the output --------------------------------------------------------------------------
      meas tran x_start_r find v(@PINNODE@) at=$t1
      meas tran x_final_r find v(@PINNODE@) at=$t2
      let sw_r = (x_start_r lt @OUT_10@) and (x_final_r gt @OUT_90@)
      echo "edge = rise" >> @RESULTS@
      echo "start = $&x_start_r" >> @RESULTS@
      echo "switched = $&sw_r" >> @RESULTS@
      echo "final = $&x_final_r" >> @RESULTS@
      if sw_r
        meas tran d_r trig v(@RELNODE@) val=$th_in_r td=$t1 rise=1 targ v(@PINNODE@) val=@TH_OUT_RISE@ td=$t1 rise=1
        echo "cell_rise = $&d_r" >> @RESULTS@
        if d_r lt $ramp
          echo "delay_under_ramp = $&d_r" >> @RESULTS@
        end
      end

* ---- fall of the output --------------------------------------------------------------------------
      meas tran x_final_f find v(@PINNODE@) at=$t3
      let sw_f = (x_final_r gt @OUT_90@) and (x_final_f lt @OUT_10@)
      echo "edge = fall" >> @RESULTS@
      echo "start = $&x_final_r" >> @RESULTS@
      echo "switched = $&sw_f" >> @RESULTS@
      echo "final = $&x_final_f" >> @RESULTS@
      if sw_f
        meas tran d_f trig v(@RELNODE@) val=$th_in_f td=$t2 fall=1 targ v(@PINNODE@) val=@TH_OUT_FALL@ td=$t2 fall=1
        echo "cell_fall = $&d_f" >> @RESULTS@
        if d_f lt $ramp
          echo "delay_under_ramp = $&d_f" >> @RESULTS@
        end
      end
      destroy all
    end
  end
end
echo "pils_done = 1" >> @RESULTS@
quit
.endc
.end
