* ==================================================================================================
* path_event.sp: one timed event of a path
* ==================================================================================================
meas tran e@K@_start find v(@TONODE@) at=@T_START@
meas tran e@K@_final find v(@TONODE@) at=@T_END@
let e@K@_sw = ((e@K@_start lt @OUT_10@) and (e@K@_final gt @OUT_90@)) or ((e@K@_start gt @OUT_90@) and (e@K@_final lt @OUT_10@))
echo "event = @K@" >> @RESULTS@
echo "from_edge = @FROM_EDGE@" >> @RESULTS@
echo "start = $&e@K@_start" >> @RESULTS@
echo "final = $&e@K@_final" >> @RESULTS@
echo "switched = $&e@K@_sw" >> @RESULTS@
if e@K@_sw
  if e@K@_start lt @OUT_10@
    meas tran e@K@_d trig v(@FROMNODE@) val=@TH_IN@ td=@T_START@ @FROM_EDGE@=1 targ v(@TONODE@) val=@TH_OUT_RISE@ td=@T_START@ rise=1
  else
    meas tran e@K@_d trig v(@FROMNODE@) val=@TH_IN@ td=@T_START@ @FROM_EDGE@=1 targ v(@TONODE@) val=@TH_OUT_FALL@ td=@T_START@ fall=1
  end
  echo "delay = $&e@K@_d" >> @RESULTS@
end
