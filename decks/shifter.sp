* pils bench shifter: @CELL@ at @CORNER@ (@FLAVOUR@ netlist)
* ==================================================================================================
* shifter.sp: level shifter direction and input-rail floor
* ==================================================================================================
* @RELATED@ swings 0 V to its own rail @IN_RAIL@, which each point sets; @PIN@ swings on @OUT_RAIL@ (@OUT_HIGH@ V).
* Input ramp: slew_lower..slew_upper of @RELATED@'s swing lasts @SLEW@ s x slew_derate_from_library.
* Delay: @RELATED@ at input_threshold_pct_rise/fall (@PCT_IN@% of @IN_RAIL@) to @PIN@ at output_threshold_pct_rise/fall
*   (@TH_OUT_RISE@ V and @TH_OUT_FALL@ V, @PCT_OUT@% of @OUT_RAIL@).
* Switched: @PIN@ within settle_share @PCT_SETTLE@% of one rail at the edge and of the other at the end of its
*   window (ramp + 1.5 x delay_limit, @WINDOW@ s). A point works when both edges switched and both
*   delays are within delay_limit (@LIMIT@ s).
* Points: 0 and 1 run @IN_RAIL@ at the floor's bracket ends (@BRACKET_LOW@ V and @OUT_RAIL@), then the bisection's
*   midpoints, then LH halfway between the floor and @OUT_RAIL@, last HL at @RAIL_HL@ V. A bracket that the
*   ends do not decide stops the session after point 1, where @OUT_RAIL@ at or below the floor is the usual cause.
.lib "@MODELS@" @PROCESS@
.include "@NETLIST@"
.temp @TEMPERATURE@
.option noinit method=gear reltol=1e-3 trtol=0.15 chgtol=1e-16 klu
.option gmin=1e-15

* rails (V)
@RAILS@

xdut @NODES@ @CELL@
@INPUTS@
cload_@PINNODE@ @PINNODE@ 0 @LOAD@

.control
set wr_singlescale
save v(@RELNODE@) v(@PINNODE@)
echo "bench = shifter" > @RESULTS@
set vlo = "@BRACKET_LOW@"
set vhi = "@BRACKET_HIGH@"
let n = @POINTS@
let low_works = 0
let k = 0
while k < n
  if k = 0
    set v = "$vlo"
  end
  if k = 1
    set v = "$vhi"
  end
  if k > 1
    let mid = ($vlo + $vhi) / 2
    set v = "$&mid"
  end
  if k = (n - 2)
    let mid = ($vhi + @OUT_HIGH@) / 2
    set v = "$&mid"
  end
  if k = (n - 1)
    set v = "@RAIL_HL@"
  end

  * rail, ramp and thresholds of this point
  alter @INSRC@ = $v
  let ramp = @SLEW@ * @RAMP_PER_SLEW@
  let th_in = $v * @SHARE_IN@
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
  set th_in = "$&th_in"
  alter @@RELSRC@[pwl] = [ 0 0 $&t1 0 $&t1e $v $&t2 $v $&t2e 0 ]
  tran $&tstep $&tend

  meas tran x_start find v(@PINNODE@) at=$t1
  meas tran x_mid find v(@PINNODE@) at=$t2
  meas tran x_end find v(@PINNODE@) at=$t3
  let sw_r = (x_start lt @OUT_10@) and (x_mid gt @OUT_90@)
  let sw_f = (x_mid gt @OUT_90@) and (x_end lt @OUT_10@)
  let works = sw_r and sw_f
  echo "point = $&k" >> @RESULTS@
  echo "rail = $v" >> @RESULTS@
  echo "start = $&x_start" >> @RESULTS@
  echo "mid = $&x_mid" >> @RESULTS@
  echo "final = $&x_end" >> @RESULTS@
  echo "switched_rise = $&sw_r" >> @RESULTS@
  echo "switched_fall = $&sw_f" >> @RESULTS@
  if sw_r
    meas tran d_r trig v(@RELNODE@) val=$th_in td=$t1 rise=1 targ v(@PINNODE@) val=@TH_OUT_RISE@ td=$t1 rise=1
    echo "cell_rise = $&d_r" >> @RESULTS@
    if d_r gt @LIMIT@
      let works = 0
    end
  end
  if sw_f
    meas tran d_f trig v(@RELNODE@) val=$th_in td=$t2 fall=1 targ v(@PINNODE@) val=@TH_OUT_FALL@ td=$t2 fall=1
    echo "cell_fall = $&d_f" >> @RESULTS@
    if d_f gt @LIMIT@
      let works = 0
    end
  end
  echo "works = $&works" >> @RESULTS@

  * bracket ends, then the bisection, which closes on the working side
  if k = 0
    let low_works = works
  end
  if k = 1
    if low_works or (not works)
      let n = 2
    end
  end
  if k > 1
    if k < (n - 2)
      if works
        set vhi = "$v"
      else
        set vlo = "$v"
      end
    end
  end
  destroy all
  let k = k + 1
end
echo "pils_done = 1" >> @RESULTS@
quit
.endc
.end
