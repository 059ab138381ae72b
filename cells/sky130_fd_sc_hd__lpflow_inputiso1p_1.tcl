# What the netlist cannot say about lpflow_inputiso1p_1.

# X = A | SLEEP: while SLEEP is 1, X is clamped to 1 whatever A does.
function X {A | SLEEP}
source_domain VPWR
# isolation ENABLE ACTIVE_LEVEL CLAMP_LEVEL
isolation SLEEP 1 1
