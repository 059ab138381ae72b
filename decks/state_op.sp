* ==================================================================================================
* state_op.sp: one DC state of the inputs
* ==================================================================================================
* DC state @STATE@: @WHEN@ (inputs at their rails), solved at the deck's gmin, 1e-16 and 1e-17 S
* The three solves let each current be taken to gmin = 0. They run at abstol 1e-17 A, since at -40 C
* the currents are fA. The deck's own gmin and abstol are restored after them (ngspice's default
* abstol of 1e-12 A where the deck sets none).
if $?abstol
  set state_abstol = "$abstol"
else
  set state_abstol = "1e-12"
end
set state_gmin = "$gmin"
option abstol=1e-17
@ALTERS@
op
echo "state = @STATE@" >> @RESULTS@
echo "solve = $state_gmin" >> @RESULTS@
@PRINTS@
destroy all
option gmin=1e-16
op
echo "solve = 1e-16" >> @RESULTS@
@PRINTS@
destroy all
option gmin=1e-17
op
echo "solve = 1e-17" >> @RESULTS@
@PRINTS@
destroy all
option gmin=$state_gmin
option abstol=$state_abstol
