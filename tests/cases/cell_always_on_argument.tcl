# PILS test case: a cell description that gives always_on an argument.
function Y {!A}
source_domain KAPWR
pg_type KAPWR backup_power
always_on true
