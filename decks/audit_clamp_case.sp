* ==================================================================================================
* audit_clamp_case.sp: one clamp case of clamp.sp
* ==================================================================================================
* case @CASE@: @TEXT@
* @ENABLE@ reaches @ACTIVE@ at @T1@ s; @DATA@ leaves for @MID@ V at @T2@ s@RELEASE_TEXT@; watched to @TEND@ s.
@WAVES@
tran @TSTEP@ @TEND@
echo "case = @CASE@" >> @RESULTS@
echo "pin = @OUT@" >> @RESULTS@
meas tran c_start find v(@OUTNODE@) at=@T2@
meas tran c_final find v(@OUTNODE@) at=@TEND@
meas tran c_low min v(@OUTNODE@) from=@T2@ to=@TEND@
meas tran c_high max v(@OUTNODE@) from=@T2@ to=@TEND@
echo "start = $&c_start" >> @RESULTS@
echo "final = $&c_final" >> @RESULTS@
echo "low = $&c_low" >> @RESULTS@
echo "high = $&c_high" >> @RESULTS@
* held: the whole watch inside the band @BAND_LOW@..@BAND_HIGH@ V, none if it starts outside, else
* until the first crossing of @EDGE@ V
let c_in = (c_low gt @BAND_LOW@) and (c_high lt @BAND_HIGH@)
let c_at = (c_start gt @BAND_LOW@) and (c_start lt @BAND_HIGH@)
if c_in
  echo "held = @WATCH@" >> @RESULTS@
else
  if c_at
    meas tran c_leave when v(@OUTNODE@)=@EDGE@ cross=1 from=@T2@
    let c_held = c_leave - @T2@
    echo "held = $&c_held" >> @RESULTS@
  else
    echo "held = 0" >> @RESULTS@
  end
end
destroy all
