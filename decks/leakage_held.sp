* ==================================================================================================
* leakage_held.sp: time-domain test, input sweep and settling of one held state
* ==================================================================================================
* ---- time-domain test: @KICK_CURRENT@ A for @KICK_TIME@ s into the latch node set low ----
* The transient starts from the state's .op (same .nodeset, the deck's gmin). The node must come back
* toward its .op value while the other latch node stays put. The tests of this file run at abstol
* 1e-15 A: they read volts and µA, and at 1e-17 A the transients take ten times the steps.
option abstol=1e-15
if $lowside = 0
@KICK_0@
else
@KICK_1@
end
echo "kick_node = $lowside" >> @RESULTS@
@KICK_PRINTS@
destroy all

@SWEEP@

* ---- settling: from the set latch with the source domain going off, to @SETTLE_STOP@ s ----
* gmin 1e-17 S and gear: the low latch node can take seconds to find its DC level. The run stops
* after @SETTLE_POINTS@ points in any case, and only the reads up to where it got are printed.
@SET_ALTERS@
option gmin=1e-17
option method=gear
stop after @SETTLE_POINTS@
tran @SETTLE_STEP@ @SETTLE_STOP@ 0 @SETTLE_STEP@
delete all
let st_n = length(time)
let st_end = time[st_n - 1]
echo "settle_points = $&st_n" >> @RESULTS@
echo "settle_end = $&st_end" >> @RESULTS@
@SETTLE_PRINTS@
destroy all
option abstol=@ABSTOL@
option method=trap
option gmin=$state_gmin
