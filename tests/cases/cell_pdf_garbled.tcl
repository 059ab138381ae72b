# PILS test case: a cell description whose power_down_function ends on an operator.
function Y {!A}
source_domain KAPWR
pg_type KAPWR backup_power
power_down_function {!KAPWR +}
