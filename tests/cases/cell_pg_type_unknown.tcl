# PILS test case: a cell description whose pg_type is no type the netlist cannot give.
function Y {!A}
source_domain KAPWR

pg_type KAPWR always_power
