* ==================================================================================================
* leakage_held_sweep.sp: an input swept from a held state
* ==================================================================================================
* ---- @INPUT@ from 0 V to @TOP@ V in @STEP@ V steps: a dead driver may leave it anywhere ----
* A DC sweep continues from each point's solution, so the latch keeps its side until it flips.
dc @INPUT_SOURCE@ 0 @TOP@ @STEP@
@SWEEP_VECTORS@
let sk = 0
let sn = length(sw_in)
while sk < sn
@SWEEP_PRINTS@
  let sk = sk + 1
end
destroy all
