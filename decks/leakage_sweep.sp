* ==================================================================================================
* leakage_sweep.sp: a data input swept with the isolation enable active
* ==================================================================================================
* ---- @INPUT@ from @BOTTOM@ V to @TOP@ V in @STEP@ V steps, @ENABLE@ active ----
* A dead driver in the source domain may leave @INPUT@ anywhere. An input stage ahead of the gating
* then draws its crowbar current, whose peak need not lie at mid-rail. The sweep runs at the deck's
* gmin and abstol, from the state's own rails and enable.
dc @INPUT_SOURCE@ @BOTTOM@ @TOP@ @STEP@
@SWEEP_VECTORS@
let sk = 0
let sn = length(sw_in)
while sk < sn
@SWEEP_PRINTS@
  let sk = sk + 1
end
destroy all
